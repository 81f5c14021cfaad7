* comparator whose output never moves from comparator_level
.subckt comparator clk inp inm out vdd vss
vout out vss {comparator_level}
.ends comparator
