about = "vrefp rises 6.4 mV after the second conversion and falls 4.1 mV after the ninth, with larger bumps where no conversion ends"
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
* conversion k ends at 57 us + 38 us k and samples again 4 us later
.subckt convert_events top vrefp vss
vtop top vss 0
vvrefp vrefp vss pwl(0 0 29.9u 0 30u -20m 30.1u 0 134.4u 0 134.5u 6.4m 134.6u 0
+ 229.9u 0 230u -12m 230.1u 0 290.2u 0 290.5u 15m 290.8u 0 399.9u 0 400u -4.1m 400.1u 0)
.ends convert_events
"""

[expect]
vrefp_excursion_mv = [6.4, 1e-3]
vrefp_v = [0.8, 1e-6]
