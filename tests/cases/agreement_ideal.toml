about = "the eight levels, each at its own slot"
bench = "benches/agreement.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first_valid=96u convert_valids=8
.param convert_code1=0 convert_code2=36 convert_code3=73 convert_code4=109 convert_code5=146 convert_code6=182
.param convert_code7=219 convert_code8=255 convert_code9=127 convert_code10=128
"""

[expect]
transistor_slot_0 = [0, 0]
transistor_slot_1 = [36, 0]
transistor_slot_2 = [73, 0]
transistor_slot_3 = [109, 0]
transistor_slot_4 = [146, 0]
transistor_slot_5 = [182, 0]
transistor_slot_6 = [219, 0]
transistor_slot_7 = [255, 0]
conversions = [8, 0]
