about = "kicks -4.6 mV at the end of the lsb evaluation of code 255 and +5.3 mV at the start of the msb evaluation of code 128, each after or before a smaller one of the other sign, with larger bumps of the other sign just outside both windows"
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
vtop top vss pwl(0 0 66.45u 0 66.5u 9m 66.55u 0 322.45u 0 322.5u 7m 322.55u 0 359.9u 0 359.95u 6m 359.97u 0
+ 360.05u 0 360.1u 2.2m 360.15u 0 360.85u 0 360.9u -4.6m 360.95u 0 360.99u 0 361.03u 8m 361.07u 0
+ 398.45u 0 398.5u -9m 398.55u 0 407.9u 0 407.95u -7m 407.97u 0
+ 408u 0 408.05u 5.3m 408.1u 0 408.45u 0 408.5u -3.1m 408.55u 0 408.99u 0 409.03u 8m 409.07u 0)
vvrefp vrefp vss 0
.ends convert_events
"""

[expect]
kick_255_mv = [-4.6, 1e-3]
kick_128_mv = [5.3, 1e-3]
max_residue_error_lsb = [0, 1e-4]
