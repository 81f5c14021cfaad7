about = "a comparator that decides 600 ns after the clock, after the bench reads it"
bench = "benches/offset.sp"
stand_in = ["comparator.spice"]
circuit = """
.param comparator_offset=1.3m comparator_rise=600n comparator_fall=600n comparator_supply=1.2meg
"""
missing = ["offset_mv"]
printed = ["energy_fj"]
