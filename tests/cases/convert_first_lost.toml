about = "the first conversion gives no valid, so no figure of code 0, of the step, or that needs all eight levels, while the other levels keep their own"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice", "convert_analog.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first=2 convert_valids=10
.param convert_code1=0 convert_code2=255 convert_code3=255 convert_code4=219 convert_code5=182 convert_code6=146
.param convert_code7=128 convert_code8=127 convert_code9=109 convert_code10=73 convert_code11=36
.param convert_vrefp=0.84 convert_attenuation=0.85 convert_hold=0.427
.param convert_error1=0.37 convert_error2=-0.11 convert_error3=0.23 convert_error4=0.05
.param convert_error5=-0.29 convert_error6=0.16 convert_error7=-0.08 convert_error8=0.31
.subckt convert_events top vrefp vss
vtop top vss pwl(0 0 {convert_e3+33.35u} 0 {convert_e3+33.4u} 3.7m {convert_e3+33.45u} 0
+ {convert_e7+5.25u} 0 {convert_e7+5.3u} -2.9m {convert_e7+5.35u} 0)
vvrefp vrefp vss 0
.ends convert_events
"""
missing = ["code_0", "residue_error_0", "max_error_lsb", "max_residue_error_lsb", "step_error_lsb"]

[expect]
conversions = [10, 0]
code_36 = [36, 0]
code_128 = [128, 0]
residue_error_36 = [-0.11, 1e-4]
residue_error_73 = [0.23, 1e-4]
residue_error_255 = [0.31, 1e-4]
midscale_error_lsb = [0, 0]
kick_255_mv = [3.7, 1e-3]
kick_128_mv = [-2.9, 1e-3]
