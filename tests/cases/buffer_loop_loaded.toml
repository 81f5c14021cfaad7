about = """
two-pole amplifier (60 dB, poles at 994.7 Hz and 1.5915 MHz) and a divider of 10 ohm units whose fb tap
(source resistance 15/8 of a unit) drives the amplifier's 8 nF input, a third pole at 1.0610 MHz. With
beta = 5/8 the loop is 625/((1 + jf/f1)(1 + jf/f2)(1 + jf/f3)): |T| = 1 at 0.52821 MHz, where the phase
margin is 180 - atan(f/f1) - atan(f/f2) - atan(f/f3) = 45.28 deg. The phase reaches -180 deg at 1.3005 MHz,
where |T| is -12.615 dB, and the gain at 10 Hz is 55.917 dB.
"""
bench = "benches/buffer_loop.sp"
replace = "../spice/wire_loads.spice"
stand_in = ["buffer_loop.spice"]
circuit = """
.param loop_gm1=1m loop_r1=100k loop_c1=1.6n loop_gm2=1m loop_r2=10k loop_c2=10p loop_unit=10 loop_cin=8n
"""

[expect]
phase_margin_deg = [45.28, 0.1]
margin_tracking = [45.28, 0.1]
margin_code128 = [45.28, 0.1]
crossover_mhz_code128 = [0.5282, 0.005]
gain_margin_db_code128 = [12.615, 0.1]
loop_gain_db = [55.917, 0.02]
load_states_measured = [4, 0]
