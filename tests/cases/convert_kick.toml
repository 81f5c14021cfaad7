about = "kicks +3.7 mV in the lsb evaluation of code 255 and -2.9 mV in the msb evaluation of code 128, each with a smaller one of the other sign, and larger bumps just outside both windows and in the other conversions' windows"
bench = "benches/convert.sp"
replace = "../spice/pavoc.spice"
stand_in = ["pavoc.spice", "convert_script.spice", "convert_analog.spice"]
circuit = """
.param pavoc_sleeps=1 pavoc_sleep_from=0 pavoc_stuck_bit=-1 pavoc_stuck_level=0 pavoc_supply=3.9u
.param convert_first_valid=80u convert_valids=11
.param convert_code1=0 convert_code2=36 convert_code3=73 convert_code4=109 convert_code5=146 convert_code6=182
.param convert_code7=219 convert_code8=255 convert_code9=127 convert_code10=128 convert_code11=150
.param convert_vrefp=0.8 convert_attenuation=0.9 convert_hold=0.4
.param convert_error1=0 convert_error2=0 convert_error3=0 convert_error4=0
.param convert_error5=0 convert_error6=0 convert_error7=0 convert_error8=0
* code 255 evaluates its lsb from 246 us to 247 us, code 128 its msb from 280 us to 281 us
.subckt convert_events top vrefp vss
vtop top vss pwl(0 0 222.45u 0 222.5u -6m 222.55u 0 232.45u 0 232.5u 8m 232.55u 0
+ 245.45u 0 245.5u -5m 245.55u 0 246.35u 0 246.4u 3.7m 246.45u 0 246.65u 0 246.7u -1.2m 246.75u 0
+ 246.99u 0 247.03u -7m 247.07u 0 256.45u 0 256.5u 9m 256.55u 0 279.45u 0 279.5u 6m 279.55u 0
+ 280.25u 0 280.3u -2.9m 280.35u 0 280.55u 0 280.6u 1.1m 280.65u 0 280.99u 0 281.03u -5m 281.07u 0
+ 294.45u 0 294.5u 6m 294.55u 0 304.45u 0 304.5u -8m 304.55u 0)
vvrefp vrefp vss 0
.ends convert_events
"""

[expect]
kick_255_mv = [3.7, 1e-3]
kick_128_mv = [-2.9, 1e-3]
max_residue_error_lsb = [0, 1e-4]
