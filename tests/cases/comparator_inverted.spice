* comparator with its output sense reversed: high when inp is below inm
.subckt comparator clk inp inm out vdd vss
bbelow below vss v=(v(inp, inm) < {comparator_offset}) ? 1 : 0
aread [clk below] [clk_d below_d] read
aflop below_d clk_d NULL NULL out_d NULL flop
awrite [out_d] [out] write
.model read adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1p rise_delay=70n fall_delay=70n ic=0)
.model write dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.ends comparator
