about = "every conversion gives its code, 0 and 255 for the inputs beyond the range, with the top plate on hold"
bench = "benches/steps.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "steps_script.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=1u
.param steps_first=1
.param steps_code1=0 steps_code2=255 steps_code3=0 steps_code4=255 steps_code5=0 steps_code6=255 steps_code7=127
.param steps_code8=128 steps_code9=255 steps_code10=8 steps_code11=243 steps_code12=36 steps_code13=0 steps_code14=219
"""

[expect]
conversions = [14, 0]
code_0 = [0, 0]
error_0 = [0, 0]
code_1 = [255, 0]
error_1 = [0, 0]
code_2 = [0, 0]
error_2 = [0, 0]
code_3 = [255, 0]
error_3 = [0, 0]
code_4 = [0, 0]
error_4 = [0, 0]
code_5 = [255, 0]
error_5 = [0, 0]
code_6 = [127, 0]
error_6 = [0, 0]
code_7 = [128, 0]
error_7 = [0, 0]
code_8 = [255, 0]
error_8 = [0, 0]
code_9 = [8, 0]
error_9 = [0, 0]
code_10 = [243, 0]
error_10 = [0, 0]
code_11 = [36, 0]
error_11 = [0, 0]
code_12 = [0, 0]
error_12 = [0, 0]
code_13 = [219, 0]
error_13 = [0, 0]
max_error_lsb = [0, 0]
top_min_v = [0.4, 1e-6]
