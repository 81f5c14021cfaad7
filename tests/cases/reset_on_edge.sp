pavoc reset on a rising clock edge: the whole circuit resets on the edge that ends valid
.include ../../spice/pavoc.spice
.param lsb=3.125m

vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
vref vref_src 0 {vref}
rref vref_src vref_in 10k
vin vin_src 0 pwl(0 0 1u {36.5*lsb})
rin vin_src vin 1k

* starts at 60 and 98 us; the second conversion's valid falls on the edge at 135 us,
* where rst_n falls too
vclk clk_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clk_src clk 100
vstart start_src 0 pwl(0 0 60u 0 60.005u {vdd} 62u {vdd} 62.005u 0 98u 0 98.005u {vdd} 100u {vdd} 100.005u 0)
rstart start_src start 1k
vrst rst_src 0 pwl(0 0 4u 0 4.005u {vdd} 135u {vdd} 135.005u 0)
rrst rst_src rst_n 1k
vpd pd_src 0 0
rpd pd_src pd 1k

xadc vin vref_in clk rst_n start pd data7 data6 data5 data4 data3 data2 data1 data0 valid ready
+ vdd 0 vddd 0 pavoc
.include ../../benches/readout.spice

.save v(code) v(valid) v(ready) v(xadc.pd_a) v(xadc.cm)

.control
tran 10n 137u 0 20n
meas tran code_before find v(code) at=134u
meas tran pd_a_after find v(xadc.pd_a) at=136u
meas tran ready_after find v(ready) at=136u
meas tran code_after find v(code) at=136u
print code_before pd_a_after ready_after code_after
.endc
.end
