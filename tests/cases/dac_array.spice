* dac array of ideal capacitors, one a group, with a ring capacitance from top to vss
.subckt dac_array top b7 b6 b5 b4 b3 b2 b1 b0 bd vss
c7 top b7 {dac_c7}
c6 top b6 {dac_c6}
c5 top b5 {dac_c5}
c4 top b4 {dac_c4}
c3 top b3 {dac_c3}
c2 top b2 {dac_c2}
c1 top b1 {dac_c1}
c0 top b0 {dac_c0}
cd top bd {dac_cd}
cring top vss {dac_ring}
.ends dac_array
