about = "an offset of +20 mV, beyond the 16 mV that the search can reach"
bench = "benches/offset.sp"
stand_in = ["comparator.spice"]
circuit = """
.param comparator_offset=20m comparator_rise=80n comparator_fall=60n comparator_supply=1.2meg
"""
missing = ["offset_mv"]
printed = ["energy_fj"]
