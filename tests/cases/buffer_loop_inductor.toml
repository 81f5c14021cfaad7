about = """
the loaded case broken with an inductor at the amplifier's input, as the reference loop once was: the
8 nF input hangs on the drive and the divider's tap drives nothing, so the third pole goes missing.
625/((1 + jf/f1)(1 + jf/f2)) crosses 1 at 0.58368 MHz with 69.96 deg, 24.7 deg above the loop's
own 45.28 deg.
"""
bench = "tests/cases/buffer_loop_inductor.sp"
replace = "../../spice/wire_loads.spice"
stand_in = ["buffer_loop.spice"]
circuit = """
.param loop_gm1=1m loop_r1=100k loop_c1=1.6n loop_gm2=1m loop_r2=10k loop_c2=10p loop_unit=10 loop_cin=8n
"""

[expect]
phase_margin_deg = [69.96, 0.1]
crossover_mhz_code128 = [0.5837, 0.005]
