about = "the top plate never leaves hold, so no residue figure"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice", "convert_analog.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first_valid=96u convert_valids=10
.param convert_code1=0 convert_code2=36 convert_code3=73 convert_code4=109 convert_code5=146 convert_code6=182
.param convert_code7=219 convert_code8=255 convert_code9=127 convert_code10=128
.param convert_vrefp=0.8 convert_attenuation=0 convert_hold=0.4
.param convert_error1=0.37 convert_error2=-0.11 convert_error3=0.23 convert_error4=0.05
.param convert_error5=-0.29 convert_error6=0.16 convert_error7=-0.08 convert_error8=0.31
.subckt convert_events top vrefp vss
vtop top vss 0
vvrefp vrefp vss 0
.ends convert_events
"""
missing = ["max_residue_error_lsb", "residue_error_0", "residue_error_36", "residue_error_255"]
printed = ["max_error_lsb", "kick_255_mv", "kick_128_mv", "top_min_v"]
