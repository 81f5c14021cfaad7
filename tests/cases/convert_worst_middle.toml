about = "code errors +1, -1, +2, -3, +4, -9, +3, -2 for the levels in conversion order (0, 255 down to 36), the largest negative and in the middle"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first=1 convert_valids=11
.param convert_code1=1 convert_code2=255 convert_code3=254 convert_code4=221 convert_code5=179 convert_code6=150
.param convert_code7=128 convert_code8=127 convert_code9=100 convert_code10=76 convert_code11=34
"""

[expect]
code_0 = [1, 0]
code_219 = [221, 0]
code_182 = [179, 0]
code_146 = [150, 0]
code_128 = [128, 0]
code_127 = [127, 0]
code_109 = [100, 0]
code_73 = [76, 0]
code_36 = [34, 0]
code_255 = [254, 0]
max_error_lsb = [9, 0]
midscale_error_lsb = [0, 0]
step_error_lsb = [0, 0]
