about = "code errors +8, -1, +2, -3, +4, -5, +6, -7 for the levels in conversion order (0, 255 down to 36), mid-scale -1 at 128 then +2 at 127"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first=1 convert_valids=11
.param convert_code1=8 convert_code2=255 convert_code3=254 convert_code4=221 convert_code5=179 convert_code6=150
.param convert_code7=127 convert_code8=129 convert_code9=104 convert_code10=79 convert_code11=29
"""

[expect]
code_0 = [8, 0]
code_219 = [221, 0]
code_182 = [179, 0]
code_146 = [150, 0]
code_128 = [127, 0]
code_127 = [129, 0]
code_109 = [104, 0]
code_73 = [79, 0]
code_36 = [29, 0]
code_255 = [254, 0]
max_error_lsb = [8, 0]
midscale_error_lsb = [2, 0]
step_error_lsb = [0, 0]
