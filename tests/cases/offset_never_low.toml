about = "a comparator whose output stays low, so it never decides"
bench = "benches/offset.sp"
stand_in = ["comparator_stuck.spice"]
circuit = ".param comparator_level=0"
missing = ["offset_mv"]
printed = ["energy_fj"]
