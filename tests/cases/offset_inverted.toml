about = "a comparator with its output sense reversed, so the search runs away"
bench = "benches/offset.sp"
stand_in = ["comparator_inverted.spice"]
circuit = ".param comparator_offset=0.5m"
missing = ["offset_mv"]
printed = ["energy_fj"]
