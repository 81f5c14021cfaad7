about = "vrefp rises 6.4 mV after the second conversion and falls 4.1 mV after the tenth, with larger bumps where no conversion ends"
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
vvrefp vrefp vss pwl(0 0 29.9u 0 30u -20m 30.1u 0 {convert_e2+35.4u} 0 {convert_e2+35.5u} 6.4m {convert_e2+35.6u} 0
+ {convert_e5+54.9u} 0 {convert_e5+55u} -12m {convert_e5+55.1u} 0 {convert_e6+39.2u} 0 {convert_e6+39.5u} 15m {convert_e6+39.8u} 0
+ {convert_e10+34.9u} 0 {convert_e10+35u} -4.1m {convert_e10+35.1u} 0)
.ends convert_events
"""

[expect]
vrefp_excursion_mv = [6.4, 1e-3]
vrefp_v = [0.8, 1e-6]
