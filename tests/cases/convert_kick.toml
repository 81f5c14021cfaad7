about = "kicks +3.7 mV in the lsb evaluation of code 255 and -2.9 mV in the msb evaluation of code 128, each with a smaller one of the other sign, and larger bumps just outside both windows and in the other conversions' windows"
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
* code 255 evaluates its lsb from 360 us to 361 us, code 128 its msb from 408 us to 409 us
.subckt convert_events top vrefp vss
vtop top vss pwl(0 0 66.45u 0 66.5u -8m 66.55u 0 322.45u 0 322.5u -6m 322.55u 0 332.45u 0 332.5u 8m 332.55u 0
+ 359.45u 0 359.5u -5m 359.55u 0 360.35u 0 360.4u 3.7m 360.45u 0 360.65u 0 360.7u -1.2m 360.75u 0
+ 360.99u 0 361.03u -7m 361.07u 0 370.45u 0 370.5u 9m 370.55u 0 407.45u 0 407.5u 6m 407.55u 0
+ 408.25u 0 408.3u -2.9m 408.35u 0 408.55u 0 408.6u 1.1m 408.65u 0 408.99u 0 409.03u -5m 409.07u 0
+ 436.45u 0 436.5u 6m 436.55u 0)
vvrefp vrefp vss 0
.ends convert_events
"""

[expect]
kick_255_mv = [3.7, 1e-3]
kick_128_mv = [-2.9, 1e-3]
max_residue_error_lsb = [0, 1e-4]
