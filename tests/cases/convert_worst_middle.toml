about = "code errors +1, -2, +3, -9, +4, -3, +2, -1 in level order, the largest negative and in the middle"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first_valid=96u convert_valids=10
.param convert_code1=1 convert_code2=34 convert_code3=76 convert_code4=100 convert_code5=150 convert_code6=179
.param convert_code7=221 convert_code8=254 convert_code9=127 convert_code10=128
"""

[expect]
code_0 = [1, 0]
code_36 = [34, 0]
code_73 = [76, 0]
code_109 = [100, 0]
code_146 = [150, 0]
code_182 = [179, 0]
code_219 = [221, 0]
code_255 = [254, 0]
code_127 = [127, 0]
code_128 = [128, 0]
max_error_lsb = [9, 0]
midscale_error_lsb = [0, 0]
