about = "an amplifier gain of 1, so the loop never reaches 0 dB and no load state has a margin"
bench = "benches/buffer_loop.sp"
replace = "../spice/wire_loads.spice"
stand_in = ["buffer_loop.spice"]
circuit = """
.param loop_gm1=10u loop_r1=100k loop_c1=1.6n loop_gm2=1m loop_r2=1k loop_c2=10p loop_unit=10 loop_cin=8n
"""
missing = ["phase_margin_deg", "loop_gain_db", "margin_tracking", "margin_empty", "margin_full", "margin_code128"]

[expect]
load_states_measured = [0, 0]
