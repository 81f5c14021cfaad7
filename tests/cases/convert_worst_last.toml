about = "code errors +1, -7, +6, -5, +4, -3, +2, -8 for the levels in conversion order (0, 255 down to 36), mid-scale +3 at 128 then -1 at 127"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first=1 convert_valids=11
.param convert_code1=1 convert_code2=255 convert_code3=248 convert_code4=225 convert_code5=177 convert_code6=150
.param convert_code7=131 convert_code8=126 convert_code9=106 convert_code10=75 convert_code11=28
"""

[expect]
code_0 = [1, 0]
code_219 = [225, 0]
code_182 = [177, 0]
code_146 = [150, 0]
code_128 = [131, 0]
code_127 = [126, 0]
code_109 = [106, 0]
code_73 = [75, 0]
code_36 = [28, 0]
code_255 = [248, 0]
max_error_lsb = [8, 0]
midscale_error_lsb = [3, 0]
step_error_lsb = [0, 0]
