about = "every level, the step and the mid-scale codes convert to their own codes, 3.9 uA drawn from vdd"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first=1 convert_valids=11
.param convert_code1=0 convert_code2=255 convert_code3=255 convert_code4=219 convert_code5=182 convert_code6=146
.param convert_code7=128 convert_code8=127 convert_code9=109 convert_code10=73 convert_code11=36
"""

[expect]
code_0 = [0, 0]
code_36 = [36, 0]
code_73 = [73, 0]
code_109 = [109, 0]
code_146 = [146, 0]
code_182 = [182, 0]
code_219 = [219, 0]
code_255 = [255, 0]
code_127 = [127, 0]
code_128 = [128, 0]
max_error_lsb = [0, 0]
midscale_error_lsb = [0, 0]
step_code = [255, 0]
step_error_lsb = [0, 0]
ready_us = [30.0005, 0.0005]
power_uw = [4.68, 0.005]
vrefp_v = [0.8, 1e-06]
vcm_v = [0.4, 1e-06]
conversions = [11, 0]
kick_255_mv = [0, 1e-6]
kick_128_mv = [0, 1e-6]
vrefp_excursion_mv = [0, 1e-6]
top_min_v = [0.4, 1e-6]
