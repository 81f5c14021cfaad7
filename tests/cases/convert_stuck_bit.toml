about = "data0 held at 0.55 V, which read as 0 would put every odd level one code low"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=0 pavoc_stuck_level=0.55 pavoc_supply=3.9u
.param convert_first=1 convert_valids=11
.param convert_code1=0 convert_code2=255 convert_code3=255 convert_code4=219 convert_code5=182 convert_code6=146
.param convert_code7=128 convert_code8=127 convert_code9=109 convert_code10=73 convert_code11=36
"""

[expect]
code_0 = [-1000, 0]
code_36 = [-1000, 0]
code_73 = [-1000, 0]
code_109 = [-1000, 0]
code_146 = [-1000, 0]
code_182 = [-1000, 0]
code_219 = [-1000, 0]
code_255 = [-1000, 0]
code_127 = [-1000, 0]
code_128 = [-1000, 0]
max_error_lsb = [1255, 0]
midscale_error_lsb = [1128, 0]
step_error_lsb = [1255, 0]
