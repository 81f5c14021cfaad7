about = "offset of -0.7 mV, the falling decision the slower"
bench = "benches/offset.sp"
stand_in = ["comparator.spice"]
circuit = """
.param comparator_offset=-0.7m comparator_rise=60n comparator_fall=90n comparator_supply=2.4meg
"""

[expect]
offset_mv = [-0.7, 0.01]
decision_ns = [90.5, 0.5]
repeat_ok = [1, 0]
kickback_mv = [0, 0.01]
overdrive_mv = [1.56, 0.01]
energy_fj = [600, 3]
leakage_na = [500, 1]
