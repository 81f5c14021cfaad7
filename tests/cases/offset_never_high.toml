about = "a comparator whose output stays high, so it never decides"
bench = "benches/offset.sp"
stand_in = ["comparator_stuck.spice"]
circuit = ".param comparator_level=1.2"
missing = ["offset_mv"]
printed = ["energy_fj"]
