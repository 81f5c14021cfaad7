* linear stand-ins for the reference loop: a two-pole transconductance amplifier whose
* inverting input is a capacitor, a low-value divider, and no wire loads
.subckt bias_ref ibias pd vdd vss
rtop ibias vn 1k
rbottom vn vss 1k
.ends bias_ref

.subckt ref_buffer vref_in fb vrefp ibias pd cm vdd vss
cin fb vss {loop_cin}
g1 vss n1 vref_in fb {loop_gm1}
r1 n1 vss {loop_r1}
c1 n1 vss {loop_c1}
g2 vss n2 n1 vss {loop_gm2}
r2 n2 vss {loop_r2}
c2 n2 vss {loop_c2}
eout vrefp vss n2 vss 1
.ends ref_buffer

.subckt ref_divider vrefp fb vcm vss
r1 vrefp d1 {loop_unit}
r2 d1 d2 {loop_unit}
r3 d2 fb {loop_unit}
r4 fb vcm {loop_unit}
r5 vcm d5 {loop_unit}
r6 d5 d6 {loop_unit}
r7 d6 d7 {loop_unit}
r8 d7 vss {loop_unit}
.ends ref_divider

.subckt wire_loads top hold vrefp vcm vin b7 b6 b5 b4 b3 b2 b1 b0 bd vss
.ends wire_loads
