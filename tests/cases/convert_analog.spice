* analog nodes of the convert bench, in place of the fixed ones of the macro stand-in. vrefp
* is convert_vrefp and vcm half of it, and hold sits at convert_hold. The top plate leaves hold
* by the residue of each conversion and by the top output of the case's own convert_events,
* whose vrefp output adds to vrefp. The residue errors convert_error1 to convert_error8 belong
* to the levels in ascending order, 0 to 255, and the step and the mid-scale codes have none.
.subckt pavoc_analog vss
bvrefp vrefp vss v={convert_vrefp} + v(vrefp_event, vss)
vvcm vcm vss {convert_vrefp/2}
vhold hold vss {convert_hold}
btop top vss v=v(hold, vss) + v(residue, vss) + v(top_event, vss)
xevents top_event vrefp_event vss convert_events
x1 residue r1 convert_conversion e0={convert_e1} code=0 error={convert_error1}
x2 r1 r2 convert_conversion e0={convert_e2} code=255 error=0
x3 r2 r3 convert_conversion e0={convert_e3} code=255 error={convert_error8}
x4 r3 r4 convert_conversion e0={convert_e4} code=219 error={convert_error7}
x5 r4 r5 convert_conversion e0={convert_e5} code=182 error={convert_error6}
x6 r5 r6 convert_conversion e0={convert_e6} code=146 error={convert_error5}
x7 r6 r7 convert_conversion e0={convert_e7} code=128 error=0
x8 r7 r8 convert_conversion e0={convert_e8} code=127 error=0
x9 r8 r9 convert_conversion e0={convert_e9} code=109 error={convert_error4}
x10 r9 r10 convert_conversion e0={convert_e10} code=73 error={convert_error3}
x11 r10 vss convert_conversion e0={convert_e11} code=36 error={convert_error2}
.ends pavoc_analog

* residue of a conversion that samples at e0. It is 0 while tracking,
* convert_attenuation*(vrefp/2 - vin) in the msb trial from e0 + 1 us, and the bit 6 trial's
* residue after the msb decision at e0 + 6 us. In the lsb trial from e0 + 30 us it is the ideal
* residue plus error, in lsb of the step convert_attenuation*vrefp/256, and once the conversion
* ends at e0 + 34 us the final residue. It is 0 again a clock period later.
.subckt convert_conversion plus minus e0=0 code=0 error=0
.param vin={(code + 0.5)*lsb} step={convert_attenuation*convert_vrefp/256}
.param msb={convert_attenuation*(convert_vrefp/2 - vin)}
.param bit6={step*(128*bitof(code, 7) + 64) - convert_attenuation*vin}
.param lsb_trial={step*(0.5 - bitof(code, 0) + error)} final={step*(error - 0.5)}
vresidue plus minus pwl(0 0 {e0 + 1u} 0 {e0 + 1.001u} {msb} {e0 + 6u} {msb} {e0 + 6.001u} {bit6}
+ {e0 + 30u} {bit6} {e0 + 30.001u} {lsb_trial} {e0 + 34u} {lsb_trial} {e0 + 34.001u} {final}
+ {e0 + 36u} {final} {e0 + 36.001u} 0)
.ends convert_conversion
