model blocks: gate leakage of the comparator inputs and the open cm_switch during a conversion

.param vcm={0.8*vref}

vdd vdd 0 {vdd}
vcmsw cm 0 0
vcommon vcm 0 {vcm}

* The comparator is clocked as sar_control clocks it in a conversion, 1 us of evaluation in
* every 4 us. After a first period to settle, the top plate steps through 0 to 0.8 V, one
* step a period, and the hold node sits on vcm. Each sense source carries the current that
* leaves its node.
vtop top_source 0 pwl(0 0 8u 0 8.001u 0.1 12u 0.1 12.001u 0.2 16u 0.2 16.001u 0.3 20u 0.3 20.001u 0.4
+ 24u 0.4 24.001u 0.5 28u 0.5 28.001u 0.6 32u 0.6 32.001u 0.7 36u 0.7 36.001u 0.8)
vtop_sense top_source top 0
vhold hold_source 0 {vcm}
vhold_sense hold_source hold 0
vclk clk 0 pulse(0 {vdd} 2u 5n 5n 995n 4u)

xcm top hold vcm cm vdd 0 cm_switch
xcomparator clk top hold out vdd 0 comparator
xout out 0 cparasitic c=5f

* the output latch has no defined state with both inputs idle
.nodeset v(xcomparator.q)=0 v(xcomparator.qb)={vdd}

* the extracted comparator at ss_cold needs more than the default 100 DC iterations
.option itl1=1000

.control
save v(vdd) i(vtop_sense) i(vhold_sense)
tran 2n 40u

* Each average spans one period but its first 0.2 us, so the step's own charge is left
* out, while the charge that the clock edges move in and out of the inputs cancels.
let points = 9
echo "leak_points = $&points"
let k = 0
while k lt points
  let from = (k + 1) * 4u + 0.2u
  let to = (k + 2) * 4u - 1n
  meas tran top_current avg i(vtop_sense) from=$&from to=$&to
  meas tran hold_current avg i(vhold_sense) from=$&from to=$&to
  echo "leak_top_a_$&k = $&top_current"
  echo "leak_hold_a_$&k = $&hold_current"
  let k = k + 1
end
.endc

.end
