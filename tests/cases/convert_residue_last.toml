about = "residue errors +0.12, -0.21, +0.05, +0.33, -0.18, +0.09, +0.27, -0.41 lsb in level order, attenuation 0.93, vrefp 0.76 V, hold 11 mV below vcm, the residue 5 mV lower in the first 3 us of every msb trial, and 1.5 mV higher in every lsb evaluation"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice", "convert_analog.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first_valid=96u convert_valids=10
.param convert_code1=0 convert_code2=36 convert_code3=73 convert_code4=109 convert_code5=146 convert_code6=182
.param convert_code7=219 convert_code8=255 convert_code9=127 convert_code10=128
.param convert_vrefp=0.76 convert_attenuation=0.93 convert_hold=0.369
.param convert_error1=0.12 convert_error2=-0.21 convert_error3=0.05 convert_error4=0.33
.param convert_error5=-0.18 convert_error6=0.09 convert_error7=0.27 convert_error8=-0.41
* the msb trial of conversion k starts at 24 us + 38 us k and is decided 5 us later,
* and its lsb evaluates from 56 us + 38 us k for 1 us
.subckt convert_events top vrefp vss
vtop top settle pulse(0 1.5m 94u 1n 1n 0.99u 38u)
vsettle settle vss pulse(0 -5m 62u 1n 1n 2.998u 38u)
vvrefp vrefp vss 0
.ends convert_events
"""

[expect]
residue_error_0 = [0.12, 1e-4]
residue_error_36 = [-0.21, 1e-4]
residue_error_73 = [0.05, 1e-4]
residue_error_109 = [0.33, 1e-4]
residue_error_146 = [-0.18, 1e-4]
residue_error_182 = [0.09, 1e-4]
residue_error_219 = [0.27, 1e-4]
residue_error_255 = [-0.41, 1e-4]
max_residue_error_lsb = [0.41, 1e-4]
kick_255_mv = [1.5, 1e-3]
kick_128_mv = [0, 1e-6]
vrefp_excursion_mv = [0, 1e-6]
vrefp_v = [0.76, 1e-6]
vcm_v = [0.38, 1e-6]
