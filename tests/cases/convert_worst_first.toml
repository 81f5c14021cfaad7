about = "code errors +8, -7, +6, -5, +4, -3, +2, -1 in level order, mid-scale +2 then -1"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first_valid=96u convert_valids=10
.param convert_code1=8 convert_code2=29 convert_code3=79 convert_code4=104 convert_code5=150 convert_code6=179
.param convert_code7=221 convert_code8=254 convert_code9=129 convert_code10=127
"""

[expect]
code_0 = [8, 0]
code_36 = [29, 0]
code_73 = [79, 0]
code_109 = [104, 0]
code_146 = [150, 0]
code_182 = [179, 0]
code_219 = [221, 0]
code_255 = [254, 0]
code_127 = [129, 0]
code_128 = [127, 0]
max_error_lsb = [8, 0]
midscale_error_lsb = [2, 0]
