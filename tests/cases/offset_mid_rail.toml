about = "a comparator whose output sits just above mid-rail, left metastable"
bench = "benches/offset.sp"
stand_in = ["comparator_stuck.spice"]
circuit = ".param comparator_level=0.62"
missing = ["offset_mv"]
printed = ["energy_fj"]
