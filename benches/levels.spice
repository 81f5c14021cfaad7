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
vin vin_src 0 pwl(0 {0.5*lsb} 64u {0.5*lsb} 65u {36.5*lsb} 88u {36.5*lsb} 89u {73.5*lsb}
+ 112u {73.5*lsb} 113u {109.5*lsb} 136u {109.5*lsb} 137u {146.5*lsb} 160u {146.5*lsb} 161u {182.5*lsb}
+ 184u {182.5*lsb} 185u {219.5*lsb} 208u {219.5*lsb} 209u {255.5*lsb} 232u {255.5*lsb} 233u {127.5*lsb}
+ 256u {127.5*lsb} 257u {128.5*lsb})
rin vin_src vin 1k

* clock 500 khz, reset released with pd low. The ten levels convert every 24 us after ready,
* then one frame of the 10 ks/s rate (300 to 400 us) holds exactly one conversion.
vclk clk_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clk_src clk 100
vstarts start_train 0 pulse(0 1 60u 5n 5n 1.99u 24u)
vframe start_gate 0 pwl(0 1 302u 1 302.005u 0)
bstart start_src 0 v={vdd}*v(start_train)*v(start_gate)
rstart start_src start 1k
vrst rst_src 0 pwl(0 0 4u 0 4.005u {vdd})
rrst rst_src rst_n 1k
vpd pd_src 0 0
rpd pd_src pd 1k

xadc vin vref_in clk rst_n start pd data7 data6 data5 data4 data3 data2 data1 data0 valid ready
+ vdd 0 vddd 0 pavoc
.include readout.spice
