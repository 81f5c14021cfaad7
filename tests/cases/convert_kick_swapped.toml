about = "kicks -4.6 mV at the end of the lsb evaluation of code 255 and +5.3 mV at the start of the msb evaluation of code 128, each after or before a smaller one of the other sign, with larger bumps of the other sign just outside both windows"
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
* code 255 evaluates its lsb from 33 us to 34 us after its sample, code 128 its msb from 5 us to 6 us
.subckt convert_events top vrefp vss
vtop top vss pwl(0 0 {convert_e1+5.45u} 0 {convert_e1+5.5u} 9m {convert_e1+5.55u} 0
+ {convert_e3+32.9u} 0 {convert_e3+32.95u} 6m {convert_e3+32.97u} 0 {convert_e3+33.05u} 0 {convert_e3+33.1u} 2.2m {convert_e3+33.15u} 0
+ {convert_e3+33.85u} 0 {convert_e3+33.9u} -4.6m {convert_e3+33.95u} 0 {convert_e3+33.99u} 0 {convert_e3+34.03u} 8m {convert_e3+34.07u} 0
+ {convert_e4+33.45u} 0 {convert_e4+33.5u} 7m {convert_e4+33.55u} 0
+ {convert_e7+4.9u} 0 {convert_e7+4.95u} -7m {convert_e7+4.97u} 0 {convert_e7+5u} 0 {convert_e7+5.05u} 5.3m {convert_e7+5.1u} 0
+ {convert_e7+5.45u} 0 {convert_e7+5.5u} -3.1m {convert_e7+5.55u} 0 {convert_e7+5.99u} 0 {convert_e7+6.03u} 8m {convert_e7+6.07u} 0
+ {convert_e8+33.45u} 0 {convert_e8+33.5u} -9m {convert_e8+33.55u} 0)
vvrefp vrefp vss 0
.ends convert_events
"""

[expect]
kick_255_mv = [-4.6, 1e-3]
kick_128_mv = [5.3, 1e-3]
max_residue_error_lsb = [0, 1e-4]
