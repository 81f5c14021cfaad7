about = "no conversion ever ends"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first=12 convert_valids=11
.param convert_code1=0 convert_code2=255 convert_code3=255 convert_code4=219 convert_code5=182 convert_code6=146
.param convert_code7=128 convert_code8=127 convert_code9=109 convert_code10=73 convert_code11=36
"""
missing = ["max_error_lsb", "midscale_error_lsb", "max_residue_error_lsb", "kick_255_mv", "kick_128_mv", "vrefp_excursion_mv", "step_error_lsb", "code_0"]
printed = ["power_uw"]
