about = "the codes of the full-scale step up and the step down come out in swapped order, which fails two conversions"
bench = "benches/steps.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "steps_script.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=1u
.param steps_first=1
.param steps_code1=0 steps_code2=0 steps_code3=255 steps_code4=255 steps_code5=0 steps_code6=255 steps_code7=127
.param steps_code8=128 steps_code9=255 steps_code10=8 steps_code11=243 steps_code12=36 steps_code13=0 steps_code14=219
"""
fails = "steps: 2 of 14 conversions did not give their code"
printed = ["error_1", "error_2", "max_error_lsb"]
