about = """
the loaded case with no input capacitance: every injected current goes into the divider, and the
double injection reads the two-pole loop, 69.96 deg at 0.58368 MHz, whose phase never reaches -180 deg
"""
bench = "benches/buffer_loop.sp"
replace = "../spice/wire_loads.spice"
stand_in = ["buffer_loop.spice"]
circuit = """
.param loop_gm1=1m loop_r1=100k loop_c1=1.6n loop_gm2=1m loop_r2=10k loop_c2=10p loop_unit=10 loop_cin=0
"""

missing = ["gain_margin_db_empty", "gain_margin_db_code128"]

[expect]
phase_margin_deg = [69.96, 0.1]
crossover_mhz_empty = [0.5837, 0.005]
load_states_measured = [4, 0]
