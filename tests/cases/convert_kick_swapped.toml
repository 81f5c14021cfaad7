about = "kicks -4.6 mV at the end of the lsb evaluation of code 255 and +5.3 mV at the start of the msb evaluation of code 128, each after or before a smaller one of the other sign, with larger bumps of the other sign just outside both windows"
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
vtop top vss pwl(0 0 222.45u 0 222.5u 7m 222.55u 0 245.9u 0 245.95u 6m 245.97u 0
+ 246.05u 0 246.1u 2.2m 246.15u 0 246.85u 0 246.9u -4.6m 246.95u 0 246.99u 0 247.03u 8m 247.07u 0
+ 270.45u 0 270.5u -9m 270.55u 0 279.9u 0 279.95u -7m 279.97u 0
+ 280u 0 280.05u 5.3m 280.1u 0 280.45u 0 280.5u -3.1m 280.55u 0 280.99u 0 281.03u 8m 281.07u 0
+ 304.45u 0 304.5u 9m 304.55u 0)
vvrefp vrefp vss 0
.ends convert_events
"""

[expect]
kick_255_mv = [-4.6, 1e-3]
kick_128_mv = [5.3, 1e-3]
max_residue_error_lsb = [0, 1e-4]
