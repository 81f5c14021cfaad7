* steps: ready rises 30 us after reset, and conversion k (1 to 14) samples at
* 61 us + (k - 1) 48 us and raises valid 35 us later with code steps_codek. Conversions
* steps_first on raise valid.
.subckt pavoc_script ready valid bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 vss
vready ready vss pwl(0 0 30u 0 30.001u {vdd})
xv1 valid v1 steps_valid k=1
xv2 v1 v2 steps_valid k=2
xv3 v2 v3 steps_valid k=3
xv4 v3 v4 steps_valid k=4
xv5 v4 v5 steps_valid k=5
xv6 v5 v6 steps_valid k=6
xv7 v6 v7 steps_valid k=7
xv8 v7 v8 steps_valid k=8
xv9 v8 v9 steps_valid k=9
xv10 v9 v10 steps_valid k=10
xv11 v10 v11 steps_valid k=11
xv12 v11 v12 steps_valid k=12
xv13 v12 v13 steps_valid k=13
xv14 v13 vss steps_valid k=14
xbit7 bit7 vss steps_bit k=7
xbit6 bit6 vss steps_bit k=6
xbit5 bit5 vss steps_bit k=5
xbit4 bit4 vss steps_bit k=4
xbit3 bit3 vss steps_bit k=3
xbit2 bit2 vss steps_bit k=2
xbit1 bit1 vss steps_bit k=1
xbit0 bit0 vss steps_bit k=0
.ends pavoc_script

* valid of conversion k, one clock period from the edge 35 us after its sampling edge
.subckt steps_valid plus minus k=1
.param e0={61u + (k - 1)*48u} raised={k >= steps_first ? 1 : 0}
vvalid plus minus pwl(0 0 {e0+35u} 0 {e0+35.001u} {vdd*raised} {e0+37u} {vdd*raised} {e0+37.001u} 0)
.ends steps_valid

* data bit k takes the code of each conversion as its valid rises
.subckt steps_bit bit vss k=0
vbit bit vss pwl(0 0
+ 96u 0 96.001u {vdd*bitof(steps_code1, k)}
+ 144u {vdd*bitof(steps_code1, k)} 144.001u {vdd*bitof(steps_code2, k)}
+ 192u {vdd*bitof(steps_code2, k)} 192.001u {vdd*bitof(steps_code3, k)}
+ 240u {vdd*bitof(steps_code3, k)} 240.001u {vdd*bitof(steps_code4, k)}
+ 288u {vdd*bitof(steps_code4, k)} 288.001u {vdd*bitof(steps_code5, k)}
+ 336u {vdd*bitof(steps_code5, k)} 336.001u {vdd*bitof(steps_code6, k)}
+ 384u {vdd*bitof(steps_code6, k)} 384.001u {vdd*bitof(steps_code7, k)}
+ 432u {vdd*bitof(steps_code7, k)} 432.001u {vdd*bitof(steps_code8, k)}
+ 480u {vdd*bitof(steps_code8, k)} 480.001u {vdd*bitof(steps_code9, k)}
+ 528u {vdd*bitof(steps_code9, k)} 528.001u {vdd*bitof(steps_code10, k)}
+ 576u {vdd*bitof(steps_code10, k)} 576.001u {vdd*bitof(steps_code11, k)}
+ 624u {vdd*bitof(steps_code11, k)} 624.001u {vdd*bitof(steps_code12, k)}
+ 672u {vdd*bitof(steps_code12, k)} 672.001u {vdd*bitof(steps_code13, k)}
+ 720u {vdd*bitof(steps_code13, k)} 720.001u {vdd*bitof(steps_code14, k)})
.ends steps_bit
