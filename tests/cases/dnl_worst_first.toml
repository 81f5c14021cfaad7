about = "carry 1 at +0.30 LSB, carry 7 at +0.08 LSB, the larger one first"
bench = "benches/dac_dnl.sp"
stand_in = ["dac_array.spice"]
circuit = """
.param dac_c0=10f dac_c1=24.5f dac_c2=44.5f dac_c3=89f dac_c4=178f dac_c5=356f dac_c6=712f dac_c7=1426f
.param dac_cd=10f dac_ring=50f
"""

[expect]
major_carry_dnl_lsb = [0.3019, 0.0002]
top_pf = [2.93, 0.0001]
