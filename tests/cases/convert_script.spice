* convert: ready rises 52 us after reset, and a conversion ends every 38 us from 96 us,
* the tenth in the 10 kS/s frame, with codes convert_code1 to convert_code10. The valid
* pulses start at convert_first_valid, and there are convert_valids of them.
.subckt pavoc_script ready valid bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 vss
vready ready vss pwl(0 0 56u 0 56.001u {vdd})
vvalid valid vss pulse(0 {vdd} {convert_first_valid} 1n 1n 2u 38u {convert_valids})
xbit7 bit7 vss convert_bit k=7
xbit6 bit6 vss convert_bit k=6
xbit5 bit5 vss convert_bit k=5
xbit4 bit4 vss convert_bit k=4
xbit3 bit3 vss convert_bit k=3
xbit2 bit2 vss convert_bit k=2
xbit1 bit1 vss convert_bit k=1
xbit0 bit0 vss convert_bit k=0
.ends pavoc_script

.subckt convert_bit bit vss k=0
vbit bit vss pwl(0 0 96u 0 96.001u {vdd*bitof(convert_code1, k)}
+ 134u {vdd*bitof(convert_code1, k)} 134.001u {vdd*bitof(convert_code2, k)}
+ 172u {vdd*bitof(convert_code2, k)} 172.001u {vdd*bitof(convert_code3, k)}
+ 210u {vdd*bitof(convert_code3, k)} 210.001u {vdd*bitof(convert_code4, k)}
+ 248u {vdd*bitof(convert_code4, k)} 248.001u {vdd*bitof(convert_code5, k)}
+ 286u {vdd*bitof(convert_code5, k)} 286.001u {vdd*bitof(convert_code6, k)}
+ 324u {vdd*bitof(convert_code6, k)} 324.001u {vdd*bitof(convert_code7, k)}
+ 362u {vdd*bitof(convert_code7, k)} 362.001u {vdd*bitof(convert_code8, k)}
+ 400u {vdd*bitof(convert_code8, k)} 400.001u {vdd*bitof(convert_code9, k)}
+ 438u {vdd*bitof(convert_code9, k)} 438.001u {vdd*bitof(convert_code10, k)})
.ends convert_bit
