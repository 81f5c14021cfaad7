* convert: ready rises 30 us after reset, and conversion k (1 to 11) of the schedule in
* benches/levels.spice samples at convert_ek and ends 34 us later, the last in the 10 kS/s
* frame, with codes convert_code1 to convert_code11. Conversions convert_first to
* convert_first + convert_valids - 1 raise valid.
.param convert_e1={first_start+1u} convert_e2={step_start+1u} convert_e3={train_start+1u}
.param convert_e4={convert_e3+38u} convert_e5={convert_e3+76u} convert_e6={convert_e3+114u}
.param convert_e7={convert_e3+152u} convert_e8={convert_e3+190u} convert_e9={convert_e3+228u}
.param convert_e10={convert_e3+266u} convert_e11={convert_e3+304u}

.subckt pavoc_script ready valid bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 vss
vready ready vss pwl(0 0 30u 0 30.001u {vdd})
xv1 valid v1 convert_valid k=1 e0={convert_e1}
xv2 v1 v2 convert_valid k=2 e0={convert_e2}
xv3 v2 v3 convert_valid k=3 e0={convert_e3}
xv4 v3 v4 convert_valid k=4 e0={convert_e4}
xv5 v4 v5 convert_valid k=5 e0={convert_e5}
xv6 v5 v6 convert_valid k=6 e0={convert_e6}
xv7 v6 v7 convert_valid k=7 e0={convert_e7}
xv8 v7 v8 convert_valid k=8 e0={convert_e8}
xv9 v8 v9 convert_valid k=9 e0={convert_e9}
xv10 v9 v10 convert_valid k=10 e0={convert_e10}
xv11 v10 vss convert_valid k=11 e0={convert_e11}
xbit7 bit7 vss convert_bit k=7
xbit6 bit6 vss convert_bit k=6
xbit5 bit5 vss convert_bit k=5
xbit4 bit4 vss convert_bit k=4
xbit3 bit3 vss convert_bit k=3
xbit2 bit2 vss convert_bit k=2
xbit1 bit1 vss convert_bit k=1
xbit0 bit0 vss convert_bit k=0
.ends pavoc_script

* valid of conversion k, one clock period from the edge 35 us after its sampling edge
.subckt convert_valid plus minus k=1 e0=0
.param raised={k >= convert_first ? (k < convert_first + convert_valids ? 1 : 0) : 0}
vvalid plus minus pwl(0 0 {e0+35u} 0 {e0+35.001u} {vdd*raised} {e0+37u} {vdd*raised} {e0+37.001u} 0)
.ends convert_valid

* data bit k takes the code of each conversion as its valid rises
.subckt convert_bit bit vss k=0
vbit bit vss pwl(0 0 {convert_e1+35u} 0 {convert_e1+35.001u} {vdd*bitof(convert_code1, k)}
+ {convert_e2+35u} {vdd*bitof(convert_code1, k)} {convert_e2+35.001u} {vdd*bitof(convert_code2, k)}
+ {convert_e3+35u} {vdd*bitof(convert_code2, k)} {convert_e3+35.001u} {vdd*bitof(convert_code3, k)}
+ {convert_e4+35u} {vdd*bitof(convert_code3, k)} {convert_e4+35.001u} {vdd*bitof(convert_code4, k)}
+ {convert_e5+35u} {vdd*bitof(convert_code4, k)} {convert_e5+35.001u} {vdd*bitof(convert_code5, k)}
+ {convert_e6+35u} {vdd*bitof(convert_code5, k)} {convert_e6+35.001u} {vdd*bitof(convert_code6, k)}
+ {convert_e7+35u} {vdd*bitof(convert_code6, k)} {convert_e7+35.001u} {vdd*bitof(convert_code7, k)}
+ {convert_e8+35u} {vdd*bitof(convert_code7, k)} {convert_e8+35.001u} {vdd*bitof(convert_code8, k)}
+ {convert_e9+35u} {vdd*bitof(convert_code8, k)} {convert_e9+35.001u} {vdd*bitof(convert_code9, k)}
+ {convert_e10+35u} {vdd*bitof(convert_code9, k)} {convert_e10+35.001u} {vdd*bitof(convert_code10, k)}
+ {convert_e11+35u} {vdd*bitof(convert_code10, k)} {convert_e11+35.001u} {vdd*bitof(convert_code11, k)})
.ends convert_bit
