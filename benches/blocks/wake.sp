model blocks: reference settled values and wake time from pd_a release, dac in tracking

.include ../../spice/pavoc.spice

* Supplies and inputs ramp up with the macro asleep. At ss_cold the operating point of the
* powered sleep state fails over to ngspice's transient one, so the run starts from 0 V.
vdd vdd 0 pwl(0 0 1u {vdd})
vref vref_source 0 pwl(0 0 1u {vref})
rref vref_source vref_in 10k
vin vin_source 0 pwl(0 0 1u {1.6*vref/256/2})
rin vin_source vin 1k

* pd_a falls at 3 us and the input gates close half a cycle later
vpd pd_a 0 pwl(0 0 1u {vdd} 3u {vdd} 3.005u 0)
vsmp smp 0 pwl(0 0 4u 0 4.005u {vdd})
vcm cm 0 pwl(0 0 1u {vdd})
vclk comp_clk 0 0
vd7 d7 0 0
vd6 d6 0 0
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

xanalog vin vref_in smp cm comp_clk pd_a d7 d6 d5 d4 d3 d2 d1 d0 comp vdd 0 pavoc_analog

.control
save v(vdd) v(vref_source) v(pd_a) v(xanalog.vrefp) v(xanalog.vcm)
tran 200n 60u

* settled values over the last 5 us, and their drift from the 5 us before
meas tran vrefp_end avg v(xanalog.vrefp) from=55u to=60u
meas tran vrefp_before avg v(xanalog.vrefp) from=50u to=55u
meas tran vcm_end avg v(xanalog.vcm) from=55u to=60u
let supply = v(vdd)
let half = supply[length(supply) - 1] / 2
let reference = v(vref_source)
let band = 0.1 * 1.6 * reference[length(reference) - 1] / 256
let drift = abs(vrefp_end - vrefp_before)

* wake time: pd_a release to the last exit from 0.1 lsb about the settled vrefp
meas tran release when v(pd_a)=$&half fall=1 td=2u
let error = abs(v(xanalog.vrefp) - vrefp_end)
meas tran entered when error=$&band fall=last
meas tran late_error max error from=50u to=60u
let t_ready_us = (entered - release) * 1e6

echo "vrefp_drift_v = $&drift"
echo "vrefp_late_error_v = $&late_error"
echo "settle_band_v = $&band"
echo "vrefp_v = $&vrefp_end"
echo "vcm_v = $&vcm_end"
echo "t_ready_us = $&t_ready_us"
.endc

.end
