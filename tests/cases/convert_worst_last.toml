about = "code errors +1, +2, -3, +4, -5, +6, -7, -8 in level order, mid-scale -1 then +3"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first_valid=96u convert_valids=10
.param convert_code1=1 convert_code2=38 convert_code3=70 convert_code4=113 convert_code5=141 convert_code6=188
.param convert_code7=212 convert_code8=247 convert_code9=126 convert_code10=131
"""

[expect]
code_0 = [1, 0]
code_36 = [38, 0]
code_73 = [70, 0]
code_109 = [113, 0]
code_146 = [141, 0]
code_182 = [188, 0]
code_219 = [212, 0]
code_255 = [247, 0]
code_127 = [126, 0]
code_128 = [131, 0]
max_error_lsb = [8, 0]
midscale_error_lsb = [3, 0]
