about = "vrefp rises 3.3 mV just after the first conversion ends and steps 8.7 mV down just before the end of the last one's window, with larger bumps just before and after a window"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice", "convert_analog.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first=1 convert_valids=11
.param convert_code1=0 convert_code2=255 convert_code3=255 convert_code4=219 convert_code5=182 convert_code6=146
.param convert_code7=128 convert_code8=127 convert_code9=109 convert_code10=73 convert_code11=36
.param convert_vrefp=0.8 convert_attenuation=0.9 convert_hold=0.4
.param convert_error1=0 convert_error2=0 convert_error3=0 convert_error4=0
.param convert_error5=0 convert_error6=0 convert_error7=0 convert_error8=0
* each conversion ends 34 us after its sample, and the window after it is 5 us long
.subckt convert_events top vrefp vss
vtop top vss 0
vvrefp vrefp vss pwl(0 0 {convert_e1+34.05u} 0 {convert_e1+34.1u} 3.3m {convert_e1+34.15u} 0 {convert_e3+39.2u} 0 {convert_e3+39.5u} 14m {convert_e3+39.8u} 0
+ {convert_e4+33.85u} 0 {convert_e4+33.9u} 11m {convert_e4+33.95u} 0 {convert_e11+38.8u} 0 {convert_e11+38.9u} -8.7m)
.ends convert_events
"""

[expect]
vrefp_excursion_mv = [8.7, 1e-3]
vrefp_v = [0.8, 1e-6]
