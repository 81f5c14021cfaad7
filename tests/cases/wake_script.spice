* wake: ready rises 52 us after reset, falls to wake_ready_asleep at wake_ready_falls (pd
* rises at 70 us) and rises again 52 us after pd falls at 170 us. One conversion ends
* at 64 us with wake_code_before, two after the sleep at wake_valid_at and 36 us later.
.subckt pavoc_script ready valid bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 vss
vready ready vss pwl(0 0 56u 0 56.001u {vdd} {wake_ready_falls} {vdd} {wake_ready_falls+1n} {wake_ready_asleep}
+ 222u {wake_ready_asleep} 222.001u {vdd})
vvalid valid vss pwl(0 0 64u 0 64.001u {vdd} 66u {vdd} 66.001u 0
+ {wake_valid_at} 0 {wake_valid_at+1n} {vdd} {wake_valid_at+2u} {vdd} {wake_valid_at+2.001u} 0
+ {wake_valid_at+36u} 0 {wake_valid_at+36.001u} {vdd} {wake_valid_at+38u} {vdd} {wake_valid_at+38.001u} 0)
xbit7 bit7 vss wake_bit k=7
xbit6 bit6 vss wake_bit k=6
xbit5 bit5 vss wake_bit k=5
xbit4 bit4 vss wake_bit k=4
xbit3 bit3 vss wake_bit k=3
xbit2 bit2 vss wake_bit k=2
xbit1 bit1 vss wake_bit k=1
xbit0 bit0 vss wake_bit k=0
.ends pavoc_script

.subckt wake_bit bit vss k=0
vbit bit vss pwl(0 0 64u 0 64.001u {vdd*bitof(wake_code_before, k)}
+ {wake_valid_at} {vdd*bitof(wake_code_before, k)} {wake_valid_at+1n} {vdd*bitof(wake_code_first, k)}
+ {wake_valid_at+36u} {vdd*bitof(wake_code_first, k)} {wake_valid_at+36.001u} {vdd*bitof(wake_code_second, k)})
.ends wake_bit
