* comparator with a set offset and set decision times, output held between decisions
* by a flip-flop like the real SR latch. Takes comparator_offset, comparator_rise,
* comparator_fall and comparator_supply (a resistor from vdd) from the case.
.subckt comparator clk inp inm out vdd vss
babove above vss v=(v(inp, inm) > {comparator_offset}) ? 1 : 0
aread [clk above] [clk_d above_d] read
aflop above_d clk_d NULL NULL out_d NULL flop
awrite [out_d] [out] write
rsupply vdd vss {comparator_supply}
.model read adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1p rise_delay={comparator_rise} fall_delay={comparator_fall} ic=0)
.model write dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.ends comparator
