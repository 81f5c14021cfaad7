about = "residue errors +0.37, -0.11, +0.23, +0.05, -0.29, +0.16, -0.08, +0.31 lsb in level order, attenuation 0.85, vrefp 0.84 V, hold 7 mV above vcm"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice", "convert_analog.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first=1 convert_valids=11
.param convert_code1=0 convert_code2=255 convert_code3=255 convert_code4=219 convert_code5=182 convert_code6=146
.param convert_code7=128 convert_code8=127 convert_code9=109 convert_code10=73 convert_code11=36
.param convert_vrefp=0.84 convert_attenuation=0.85 convert_hold=0.427
.param convert_error1=0.37 convert_error2=-0.11 convert_error3=0.23 convert_error4=0.05
.param convert_error5=-0.29 convert_error6=0.16 convert_error7=-0.08 convert_error8=0.31
.subckt convert_events top vrefp vss
vtop top vss 0
vvrefp vrefp vss 0
.ends convert_events
"""

[expect]
residue_error_0 = [0.37, 1e-4]
residue_error_36 = [-0.11, 1e-4]
residue_error_73 = [0.23, 1e-4]
residue_error_109 = [0.05, 1e-4]
residue_error_146 = [-0.29, 1e-4]
residue_error_182 = [0.16, 1e-4]
residue_error_219 = [-0.08, 1e-4]
residue_error_255 = [0.31, 1e-4]
max_residue_error_lsb = [0.37, 1e-4]
