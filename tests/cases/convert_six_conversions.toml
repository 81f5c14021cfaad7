about = "six conversions end, so the residue figures of codes 0, 255, 219, 182 and 146, the step and the kick of code 255, and no kick of code 128"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice", "convert_analog.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first=1 convert_valids=6
.param convert_code1=0 convert_code2=255 convert_code3=255 convert_code4=219 convert_code5=182 convert_code6=146
.param convert_code7=128 convert_code8=127 convert_code9=109 convert_code10=73 convert_code11=36
.param convert_vrefp=0.8 convert_attenuation=0.85 convert_hold=0.4
.param convert_error1=0.12 convert_error2=-0.21 convert_error3=0.05 convert_error4=0.33
.param convert_error5=-0.18 convert_error6=0.09 convert_error7=0.27 convert_error8=-0.41
.subckt convert_events top vrefp vss
vtop top vss pwl(0 0 {convert_e3+33.35u} 0 {convert_e3+33.4u} -3.7m {convert_e3+33.45u} 0
+ {convert_e7+5.25u} 0 {convert_e7+5.3u} -2.9m {convert_e7+5.35u} 0)
vvrefp vrefp vss 0
.ends convert_events
"""
missing = ["kick_128_mv", "midscale_error_lsb", "max_residue_error_lsb", "max_error_lsb", "code_109", "residue_error_109"]

[expect]
conversions = [6, 0]
residue_error_0 = [0.12, 1e-4]
residue_error_146 = [-0.18, 1e-4]
residue_error_255 = [-0.41, 1e-4]
kick_255_mv = [-3.7, 1e-3]
step_error_lsb = [0, 0]
