about = "the first two conversions give no valid, so neither code 0 nor the step has a figure"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first=3 convert_valids=9
.param convert_code1=0 convert_code2=255 convert_code3=255 convert_code4=219 convert_code5=182 convert_code6=146
.param convert_code7=128 convert_code8=127 convert_code9=109 convert_code10=73 convert_code11=36
"""
missing = ["code_0", "step_code", "step_error_lsb", "max_error_lsb"]

[expect]
conversions = [9, 0]
code_255 = [255, 0]
code_36 = [36, 0]
