about = "the first conversion gives no valid, so no figure of code 0 and none that needs all eight levels, while the other levels keep their own"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice", "convert_analog.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first_valid=134u convert_valids=9
.param convert_code1=0 convert_code2=36 convert_code3=73 convert_code4=109 convert_code5=146 convert_code6=182
.param convert_code7=219 convert_code8=255 convert_code9=127 convert_code10=128
.param convert_vrefp=0.84 convert_attenuation=0.85 convert_hold=0.427
.param convert_error1=0.37 convert_error2=-0.11 convert_error3=0.23 convert_error4=0.05
.param convert_error5=-0.29 convert_error6=0.16 convert_error7=-0.08 convert_error8=0.31
.subckt convert_events top vrefp vss
vtop top vss pwl(0 0 360.35u 0 360.4u 3.7m 360.45u 0 408.25u 0 408.3u -2.9m 408.35u 0)
vvrefp vrefp vss 0
.ends convert_events
"""
missing = ["code_0", "residue_error_0", "max_error_lsb", "max_residue_error_lsb"]

[expect]
conversions = [9, 0]
code_36 = [36, 0]
code_128 = [128, 0]
residue_error_36 = [-0.11, 1e-4]
residue_error_73 = [0.23, 1e-4]
residue_error_255 = [0.31, 1e-4]
midscale_error_lsb = [0, 0]
kick_255_mv = [3.7, 1e-3]
kick_128_mv = [-2.9, 1e-3]
