about = "b7 and b6 swapped, 128 LSB at carry 7"
bench = "benches/dac_dnl.sp"
stand_in = ["dac_array.spice"]
circuit = """
.param dac_c0=10f dac_c1=20f dac_c2=40f dac_c3=80f dac_c4=160f dac_c5=320f dac_c6=1280f dac_c7=640f
.param dac_cd=10f dac_ring=50f
"""

[expect]
major_carry_dnl_lsb = [128, 0.0002]
top_pf = [2.64, 0.0001]
