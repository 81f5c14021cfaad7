about = "the top plate dips to -137 mV just after ready and to -90 mV in the idle frame, deeper to -300 mV just before ready"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice", "convert_analog.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first_valid=96u convert_valids=10
.param convert_code1=0 convert_code2=36 convert_code3=73 convert_code4=109 convert_code5=146 convert_code6=182
.param convert_code7=219 convert_code8=255 convert_code9=127 convert_code10=128
.param convert_vrefp=0.8 convert_attenuation=0.9 convert_hold=0.4
.param convert_error1=0 convert_error2=0 convert_error3=0 convert_error4=0
.param convert_error5=0 convert_error6=0 convert_error7=0 convert_error8=0
* ready rises at 56 us, and the top plate sits on hold between conversions
.subckt convert_events top vrefp vss
vtop top vss pwl(0 0 55.85u 0 55.9u -0.7 55.95u 0 56.25u 0 56.3u -0.537 56.35u 0 491.95u 0 492u -0.49 492.05u 0)
vvrefp vrefp vss 0
.ends convert_events
"""

[expect]
top_min_v = [-0.137, 1e-6]
