about = "an array with nothing on its groups, so there is no LSB to divide by"
bench = "benches/dac_dnl.sp"
stand_in = ["dac_array.spice"]
circuit = """
.param dac_c0=0 dac_c1=0 dac_c2=0 dac_c3=0 dac_c4=0 dac_c5=0 dac_c6=0 dac_c7=0
.param dac_cd=0 dac_ring=50f
"""
missing = ["major_carry_dnl_lsb"]
printed = ["top_pf"]
