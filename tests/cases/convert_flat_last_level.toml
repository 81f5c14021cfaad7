about = "the top plate steps with attenuation 0.05 at code 255 alone, so no residue figure"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice", "convert_analog.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first=1 convert_valids=11
.param convert_code1=0 convert_code2=255 convert_code3=255 convert_code4=219 convert_code5=182 convert_code6=146
.param convert_code7=128 convert_code8=127 convert_code9=109 convert_code10=73 convert_code11=36
.param convert_vrefp=0.8 convert_attenuation=0.9 convert_hold=0.4
.param convert_error1=0.37 convert_error2=-0.11 convert_error3=0.23 convert_error4=0.05
.param convert_error5=-0.29 convert_error6=0.16 convert_error7=-0.08 convert_error8=0.31
* the msb trial of code 255 runs from 1 us to 6 us after its sample, 0.9*(0.4 - 0.7984375) V from hold
.subckt convert_events top vrefp vss
vtop top vss pwl(0 0 {convert_e3+1u} 0 {convert_e3+1.001u} 0.338671875 {convert_e3+6u} 0.338671875 {convert_e3+6.001u} 0)
vvrefp vrefp vss 0
.ends convert_events
"""
missing = ["max_residue_error_lsb", "residue_error_0", "residue_error_255"]
printed = ["max_error_lsb", "kick_255_mv", "kick_128_mv", "top_min_v", "step_error_lsb"]
