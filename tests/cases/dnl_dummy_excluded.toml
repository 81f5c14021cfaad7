about = "binary groups with a dummy of 20 units, which no code switches"
bench = "benches/dac_dnl.sp"
stand_in = ["dac_array.spice"]
circuit = """
.param dac_c0=10f dac_c1=20f dac_c2=40f dac_c3=80f dac_c4=160f dac_c5=320f dac_c6=640f dac_c7=1280f
.param dac_cd=200f dac_ring=50f
"""

[expect]
major_carry_dnl_lsb = [0, 0.0002]
top_pf = [2.83, 0.0001]
