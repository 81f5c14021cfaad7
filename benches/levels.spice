* the macro converting dc levels at code centres, from reset
.include ../spice/pavoc.spice
.param lsb=3.125m

* supplies ramp up, so the operating point at t = 0 has every node at 0 V
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
vref vref_src 0 {vref}
rref vref_src vref_in 10k

* input levels: codes 0 36 73 109 146 182 219 255, then 127 and 128, one conversion each;
* each level is set while the conversion before it is cycling, so it has settled at its sample
vin vin_src 0 pwl(0 {0.5*lsb} 64u {0.5*lsb} 65u {36.5*lsb} 102u {36.5*lsb}
+ 103u {73.5*lsb} 140u {73.5*lsb} 141u {109.5*lsb} 178u {109.5*lsb}
+ 179u {146.5*lsb} 216u {146.5*lsb} 217u {182.5*lsb} 254u {182.5*lsb}
+ 255u {219.5*lsb} 292u {219.5*lsb} 293u {255.5*lsb} 330u {255.5*lsb}
+ 331u {127.5*lsb} 368u {127.5*lsb} 369u {128.5*lsb})
rin vin_src vin 1k

* clock 500 khz, reset released with pd low. The levels convert every 38 us after ready,
* and the tenth start (402 us) opens one frame of the 10 ks/s rate (402 to 502 us), which
* holds that conversion alone.
vclk clk_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clk_src clk 100
vstarts start_train 0 pulse(0 1 60u 5n 5n 1.99u 38u)
vframe start_gate 0 pwl(0 1 404u 1 404.005u 0)
bstart start_src 0 v={vdd}*v(start_train)*v(start_gate)
rstart start_src start 1k
vrst rst_src 0 pwl(0 0 4u 0 4.005u {vdd})
rrst rst_src rst_n 1k
vpd pd_src 0 0
rpd pd_src pd 1k

xadc vin vref_in clk rst_n start pd data7 data6 data5 data4 data3 data2 data1 data0 valid ready
+ vdd 0 vddd 0 pavoc
.include readout.spice
