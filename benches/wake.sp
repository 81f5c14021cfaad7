pavoc wake: first conversion after power-down, with the clock stopped through the sleep
.include ../spice/pavoc.spice
.param lsb=3.125m
.param t_sleep=70u t_wake=170u

* supplies ramp up, so the operating point at t = 0 has every node at 0 V
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
vref vref_src 0 {vref}
rref vref_src vref_in 10k

* full-scale level: the centre of code 255 needs the whole reference. It rises with the
* supplies, since a live input into the unpowered input gates leaves the operating point
* without a solution.
vin vin_src 0 pwl(0 0 1u {255.5*lsb})
rin vin_src vin 1k

* the host stops clk, raises pd, lowers it and restarts clk, with start already high
vclk clk_free 0 pulse(0 1 1u 5n 5n 995n 2u)
ven clk_en 0 pwl(0 1 60u 1 60.005u 0 171u 0 171.005u 1)
bclk clk_src 0 v={vdd}*v(clk_free)*v(clk_en)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 4u 0 4.005u {vdd})
rrst rst_src rst_n 1k
vpd pd_src 0 pwl(0 0 {t_sleep} 0 {t_sleep+5n} {vdd} {t_wake} {vdd} {t_wake+5n} 0)
rpd pd_src pd 1k
vstart start_src 0 pwl(0 0 {t_wake} 0 {t_wake+5n} {vdd})
rstart start_src start 1k

xadc vin vref_in clk rst_n start pd data7 data6 data5 data4 data3 data2 data1 data0 valid ready
+ vdd 0 vddd 0 pavoc
.include readout.spice

.save v(code) v(valid) v(ready) v(pd) v(xadc.xanalog.vrefp) v(xadc.pd_a)

* the figure is printed only when the first code after power-down is within 1 lsb of 255,
* and ready stayed low and the analog part asleep from 75 us to the release at 170 us,
* all with the clock stopped
.control
* a 50 ns step, and then a 20 ns step, let the time step collapse at ss_cold in the first decisions.
* The run ends just after a first valid at the row's limit of 100 us would fall, so a late wake
* still prints its figure.
tran 10n 274u 0 10n

* the waveform for the datasheet
wrdata wake_waveform.txt v(pd) v(xadc.xanalog.vrefp) v(ready) v(valid)

meas tran ready_low max v(ready) from=75u to=170u
meas tran asleep min v(xadc.pd_a) from=75u to=170u
meas tran release when v(pd)=0.5 fall=1
meas tran first_valid when v(valid)=0.5 rise=1 td=170u
meas tran wake_code find v(code) when v(valid)=0.5 fall=1 td=170u
if (abs(wake_code - 255) le 1) and (ready_low lt 0.1) and (asleep gt 0.5)
  let first_valid_us = (first_valid - release) * 1e6
  print first_valid_us
else
  echo wake: the first code after power-down is wrong, or the macro never slept
end
.endc
.end
