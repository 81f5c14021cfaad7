about = "carry 1 at -0.43 LSB, carry 6 at +0.31 LSB, the larger one negative and first"
bench = "benches/dac_dnl.sp"
stand_in = ["dac_array.spice"]
circuit = """
.param dac_c0=10f dac_c1=15f dac_c2=35f dac_c3=70f dac_c4=140f dac_c5=280f dac_c6=561.5f dac_c7=1121.5f
.param dac_cd=10f dac_ring=50f
"""

[expect]
major_carry_dnl_lsb = [0.429, 0.0002]
top_pf = [2.323, 0.0001]
