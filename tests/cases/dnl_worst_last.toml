about = "carry 3 at +0.18 LSB, carry 7 at +0.48 LSB, the larger one last"
bench = "benches/dac_dnl.sp"
stand_in = ["dac_array.spice"]
circuit = """
.param dac_c0=10f dac_c1=20f dac_c2=40f dac_c3=82f dac_c4=162f dac_c5=324f dac_c6=648f dac_c7=1301f
.param dac_cd=10f dac_ring=50f
"""

[expect]
major_carry_dnl_lsb = [0.4785, 0.0002]
top_pf = [2.677, 0.0001]
