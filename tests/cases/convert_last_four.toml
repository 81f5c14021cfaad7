about = "only the last four conversions end, so the residue figures of codes 109, 73 and 36 alone, neither kick, and no step"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice", "convert_analog.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first=8 convert_valids=4
.param convert_code1=0 convert_code2=255 convert_code3=255 convert_code4=219 convert_code5=182 convert_code6=146
.param convert_code7=128 convert_code8=127 convert_code9=109 convert_code10=73 convert_code11=36
.param convert_vrefp=0.8 convert_attenuation=0.85 convert_hold=0.4
.param convert_error1=0.37 convert_error2=-0.11 convert_error3=0.23 convert_error4=0.05
.param convert_error5=-0.29 convert_error6=0.16 convert_error7=-0.08 convert_error8=0.31
.subckt convert_events top vrefp vss
vtop top vss pwl(0 0 {convert_e3+33.35u} 0 {convert_e3+33.4u} 3.7m {convert_e3+33.45u} 0)
vvrefp vrefp vss pwl(0 0 {convert_e9+35.4u} 0 {convert_e9+35.5u} 6.4m {convert_e9+35.6u} 0)
.ends convert_events
"""
missing = ["residue_error_255", "residue_error_0", "max_residue_error_lsb", "kick_255_mv", "kick_128_mv", "max_error_lsb", "step_error_lsb", "midscale_error_lsb"]

[expect]
conversions = [4, 0]
residue_error_36 = [-0.11, 1e-4]
residue_error_73 = [0.23, 1e-4]
residue_error_109 = [0.05, 1e-4]
code_127 = [127, 0]
vrefp_excursion_mv = [6.4, 1e-3]
