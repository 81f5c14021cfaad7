about = "carry 2 at +0.26 LSB, carry 5 at -0.61 LSB, the larger one negative"
bench = "benches/dac_dnl.sp"
stand_in = ["dac_array.spice"]
circuit = """
.param dac_c0=10f dac_c1=20f dac_c2=43f dac_c3=83f dac_c4=166f dac_c5=326f dac_c6=658f dac_c7=1316f
.param dac_cd=10f dac_ring=50f
"""

[expect]
major_carry_dnl_lsb = [0.611, 0.0002]
top_pf = [2.712, 0.0001]
