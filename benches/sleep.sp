pavoc sleep: analog supply current in power-down, from a transient
.include ../spice/pavoc.spice
.param lsb=3.125m

* supplies ramp up, so the operating point at t = 0 has every node at 0 V
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
vref vref_src 0 {vref}
rref vref_src vref_in 10k
* vin rises with the supplies: a live input into the unpowered input gates leaves
* the operating point without a solution
vin vin_src 0 pwl(0 0 1u {128.5*lsb})
rin vin_src vin 1k

* clock running, pd high from the start
vclk clk_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 4u 0 4.005u {vdd})
rrst rst_src rst_n 1k
vpd pd_src 0 {vdd}
rpd pd_src pd 1k
vstart start_src 0 pulse(0 {vdd} 20u 5n 5n 1.99u 20u)
rstart start_src start 1k

xadc vin vref_in clk rst_n start pd data7 data6 data5 data4 data3 data2 data1 data0 valid ready
+ vdd 0 vddd 0 pavoc
cloadv valid 0 10f
cloadr ready 0 10f

.save i(vdd) v(ready) v(valid)
.tran 10n 100u 0 100n

* a start in sleep must not convert
.meas tran valid_max max v(valid) from=10u to=100u
.meas tran idd_avg avg i(vdd) from=60u to=100u
.meas tran idd_na param='-idd_avg*1e9'
.end
