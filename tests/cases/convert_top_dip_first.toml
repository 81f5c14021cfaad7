about = "the top plate dips to -137 mV just after ready and to -90 mV in the idle frame, deeper to -300 mV just before ready"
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
* ready rises at 30 us, and the top plate sits on hold between conversions
.subckt convert_events top vrefp vss
vtop top vss pwl(0 0 29.85u 0 29.9u -0.7 29.95u 0 30.25u 0 30.3u -0.537 30.35u 0 {convert_e11+88.95u} 0 {convert_e11+89u} -0.49 {convert_e11+89.05u} 0)
vvrefp vrefp vss 0
.ends convert_events
"""

[expect]
top_min_v = [-0.137, 1e-6]
