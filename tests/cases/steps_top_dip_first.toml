about = "the top plate dips to -0.20 V and then -0.10 V after the first sample, and deeper before it"
bench = "benches/steps.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "steps_script.spice", "steps_analog.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=1u
.param steps_first=1
.param steps_code1=0 steps_code2=255 steps_code3=0 steps_code4=255 steps_code5=0 steps_code6=255 steps_code7=127
.param steps_code8=128 steps_code9=255 steps_code10=8 steps_code11=243 steps_code12=36 steps_code13=0 steps_code14=219
.subckt steps_events top vss
* before the first sample, which the deck leaves out, then -0.20 V and -0.10 V
vtop top vss pwl(0 0 50u 0 50.05u -0.9 50.1u 0 200u 0 200.05u -0.6 200.1u 0 500u 0 500.05u -0.5 500.1u 0)
.ends steps_events
"""

[expect]
max_error_lsb = [0, 0]
top_min_v = [-0.2, 1e-6]
