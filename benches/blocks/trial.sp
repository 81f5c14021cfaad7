model blocks: vrefp settling error at the msb trial (code 128) and the trial after it (code 64)

.include ../../spice/pavoc.spice

vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref_in 10k

* input at the centre of code 0, so that the msb trial draws the most charge from vrefp
vin vin_source 0 {1.6*vref/256/2}
rin vin_source vin 1k

* 30 us of tracking from the operating point, cm open and msb trial set at 30 us, input
* gates open at 31 us, the msb rejected and code 64 set at 36 us, as sar_control steps them
vpd pd_a 0 0
vsmp smp 0 pwl(0 {vdd} 31u {vdd} 31.005u 0)
vcm cm 0 pwl(0 {vdd} 30u {vdd} 30.005u 0)
vd7 d7 0 pwl(0 0 30u 0 30.005u {vdd} 36u {vdd} 36.005u 0)
vclk comp_clk 0 0
vd6 d6 0 pwl(0 0 36u 0 36.005u {vdd})
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

xanalog vin vref_in smp cm comp_clk pd_a d7 d6 d5 d4 d3 d2 d1 d0 comp vdd 0 pavoc_analog

* The beta multiplier also has a solution with no current, and the comparator's output
* latch has no defined state with both inputs idle. At ss_cold and 1.32 V the reference's
* operating point converged, for some orders of the netlist, with fb 5 mV above vref_in,
* a point that the transient leaves within 2 us. With the extracted comparator at ss_cold and
* 1.32 V the DC solver finds no point at all, and the trial waits 30 us so that the reference
* settles from the transient fallback's. At ss_cold and 1.08 V more than the default 100 DC
* iterations are needed.
.nodeset v(xanalog.xbias.vn)=0.2 v(xanalog.ibias)={vdd-0.45}
.nodeset v(xanalog.xcomparator.q)=0 v(xanalog.xcomparator.qb)={vdd}
.option itl1=1000

.control
save v(vdd) v(smp) v(vin) v(xanalog.vrefp)
* the ringing of vrefp needs a fine step, and the error is read on a steep slope
tran 2n 39.2u
let supply = v(vdd)
let half = supply[0] / 2
* the drift is vrefp's move over the last microsecond of tracking
meas tran vrefp_start avg v(xanalog.vrefp) from=28.5u to=29u
meas tran vrefp_tracking avg v(xanalog.vrefp) from=29.5u to=30u
meas tran vin_sampled find v(vin) at=30u
meas tran gates_open when v(smp)=$&half fall=1
* sar_control clocks the comparator for the msb 4 us after the gates open, and for every
* later trial 3 us after the rising edge that sets it
let msb_decision = gates_open + 4u
let next_decision = gates_open + 8u
meas tran vrefp_msb find v(xanalog.vrefp) at=$&msb_decision
meas tran vrefp_next find v(xanalog.vrefp) at=$&next_decision
let error_128 = vrefp_msb - vrefp_tracking
let error_64 = vrefp_next - vrefp_tracking
let start_drift = abs(vrefp_start - vrefp_tracking)
echo "vrefp_tracking_v = $&vrefp_tracking"
echo "vrefp_start_drift_v = $&start_drift"
echo "vrefp_error_128_v = $&error_128"
echo "vrefp_error_64_v = $&error_64"
echo "vin_128_v = $&vin_sampled"
.endc

.end
