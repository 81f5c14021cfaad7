about = "residue errors +0.12, -0.21, +0.05, +0.33, -0.18, +0.09, +0.27, -0.41 lsb in level order, attenuation 0.93, vrefp 0.76 V, hold 11 mV below vcm, the residue 5 mV lower in the first 3 us of every msb trial, and 1.5 mV higher in every lsb evaluation"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice", "convert_analog.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first=1 convert_valids=11
.param convert_code1=0 convert_code2=255 convert_code3=255 convert_code4=219 convert_code5=182 convert_code6=146
.param convert_code7=128 convert_code8=127 convert_code9=109 convert_code10=73 convert_code11=36
.param convert_vrefp=0.76 convert_attenuation=0.93 convert_hold=0.369
.param convert_error1=0.12 convert_error2=-0.21 convert_error3=0.05 convert_error4=0.33
.param convert_error5=-0.18 convert_error6=0.09 convert_error7=0.27 convert_error8=-0.41
* every conversion's residue is 5 mV lower from 1 us to 4 us after its sample, in the first
* 3 us of its msb trial, and 1.5 mV higher from 33 us to 34 us, while its lsb evaluates
.subckt convert_events top vrefp vss
x1 top s1 convert_settle e0={convert_e1}
x2 s1 s2 convert_settle e0={convert_e2}
x3 s2 s3 convert_settle e0={convert_e3}
x4 s3 s4 convert_settle e0={convert_e4}
x5 s4 s5 convert_settle e0={convert_e5}
x6 s5 s6 convert_settle e0={convert_e6}
x7 s6 s7 convert_settle e0={convert_e7}
x8 s7 s8 convert_settle e0={convert_e8}
x9 s8 s9 convert_settle e0={convert_e9}
x10 s9 s10 convert_settle e0={convert_e10}
x11 s10 vss convert_settle e0={convert_e11}
vvrefp vrefp vss 0
.ends convert_events
.subckt convert_settle plus minus e0=0
vsettle plus minus pwl(0 0 {e0+1u} 0 {e0+1.001u} -5m {e0+3.999u} -5m {e0+4u} 0
+ {e0+33u} 0 {e0+33.001u} 1.5m {e0+33.991u} 1.5m {e0+33.992u} 0)
.ends convert_settle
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
