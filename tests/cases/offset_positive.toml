about = "offset of +1.3 mV, the rising decision the slower"
bench = "benches/offset.sp"
stand_in = ["comparator.spice"]
circuit = """
.param comparator_offset=1.3m comparator_rise=80n comparator_fall=60n comparator_supply=1.2meg
"""

[expect]
offset_mv = [1.3, 0.01]
decision_ns = [80.5, 0.5]
repeat_ok = [1, 0]
kickback_mv = [0, 0.01]
overdrive_mv = [1.56, 0.01]
energy_fj = [1200, 5]
leakage_na = [1000, 2]
