* the macro converting dc levels at code centres, from reset
.include ../spice/pavoc.spice
.param lsb=3.125m

* supplies ramp up, so the operating point at t = 0 has every node at 0 V
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
vref vref_src 0 {vref}
rref vref_src vref_in 10k

* Starts: code 0's centre at first_start, a full-scale step up to code 255's centre
* step_cycles later (the shortest start spacing of the datasheet), then every 38 us the
* levels downwards from code 255, with the mid-scale codes 128 and 127 among them. The last
* start (code 36) opens one 100 us frame of the 10 ks/s rate, which holds that conversion
* alone. Each start falls between clock edges and is sampled 1 us later. The first start
* must come after ready, 28 clock cycles after reset (59 us), or it waits and the starts
* no longer match their sampling edges.
.param first_start=62u step_cycles=24
.param step_start={first_start + 2u*step_cycles} train_start={step_start + 38u}
.param last_start={train_start + 8*38u}

* each level is set 4 us after the start before it, while that conversion cycles, so it has
* settled at its sample; a step between samples reaches the plates when cm closes
.param s3={train_start+4u}
vin vin_src 0 pwl(0 {0.5*lsb} {first_start+4u} {0.5*lsb} {first_start+5u} {255.5*lsb}
+ {s3} {255.5*lsb} {s3+1u} {219.5*lsb}
+ {s3+38u} {219.5*lsb} {s3+39u} {182.5*lsb} {s3+76u} {182.5*lsb} {s3+77u} {146.5*lsb}
+ {s3+114u} {146.5*lsb} {s3+115u} {128.5*lsb} {s3+152u} {128.5*lsb} {s3+153u} {127.5*lsb}
+ {s3+190u} {127.5*lsb} {s3+191u} {109.5*lsb} {s3+228u} {109.5*lsb} {s3+229u} {73.5*lsb}
+ {s3+266u} {73.5*lsb} {s3+267u} {36.5*lsb})
rin vin_src vin 1k

* clock 500 khz, reset released with pd low
vclk clk_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clk_src clk 100
vpair start_pair 0 pwl(0 0 {first_start} 0 {first_start+5n} 1 {first_start+1.99u} 1 {first_start+1.995u} 0
+ {step_start} 0 {step_start+5n} 1 {step_start+1.99u} 1 {step_start+1.995u} 0)
vtrain start_train 0 pulse(0 1 {train_start} 5n 5n 1.99u 38u)
vgate start_gate 0 pwl(0 1 {last_start+2u} 1 {last_start+2.005u} 0)
bstart start_src 0 v={vdd}*(v(start_pair) + v(start_train)*v(start_gate))
rstart start_src start 1k
vrst rst_src 0 pwl(0 0 4u 0 4.005u {vdd})
rrst rst_src rst_n 1k
vpd pd_src 0 0
rpd pd_src pd 1k

xadc vin vref_in clk rst_n start pd data7 data6 data5 data4 data3 data2 data1 data0 valid ready
+ vdd 0 vddd 0 pavoc
.include readout.spice
