about = "first code after the sleep is 200 and the second 255"
bench = "benches/wake.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "wake_script.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=1u
.param wake_ready_falls=70u wake_ready_asleep=0 wake_valid_at=257u wake_code_before=100 wake_code_first=200 wake_code_second=255
"""
missing = ["first_valid_us"]
printed = ["release"]
