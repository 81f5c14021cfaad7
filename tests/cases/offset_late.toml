about = "a comparator that decides 1.2 us after the clock, in the next cycle"
bench = "benches/offset.sp"
stand_in = ["comparator.spice"]
circuit = """
.param comparator_offset=1.3m comparator_rise=1.2u comparator_fall=1.2u comparator_supply=1.2meg
"""
missing = ["offset_mv"]
printed = ["energy_fj"]
