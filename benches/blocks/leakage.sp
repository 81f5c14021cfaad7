model blocks: gate leakage of the comparator inputs and the open cm_switch

.param vcm={0.8*vref}

vdd vdd 0 {vdd}
vcmsw cm 0 0
vcommon vcm 0 {vcm}

* One copy sits in reset (clk low) and one in evaluation (clk high), both on the swept
* nodes. Each sense source carries the current that leaves its node into its copy.
vtop top 0 {vcm}
vhold hold 0 {vcm}
vtop_reset top top_reset 0
vhold_reset hold hold_reset 0
vtop_eval top top_eval 0
vhold_eval hold hold_eval 0

vclk_reset clk_reset 0 0
xcm_reset top_reset hold_reset vcm cm vdd 0 cm_switch
xcomparator_reset clk_reset top_reset hold_reset out_reset vdd 0 comparator

vclk_eval clk_eval 0 {vdd}
xcm_eval top_eval hold_eval vcm cm vdd 0 cm_switch
xcomparator_eval clk_eval top_eval hold_eval out_eval vdd 0 comparator

* The evaluating copy has its latch held in precharge. Left free, the dc latch settles to
* one side and its stop devices cut the tail, which a 1 us evaluation never reaches, so
* the input pair would see a tail floating on leakage alone.
vlatch_x xcomparator_eval.x 0 {vdd}
vlatch_y xcomparator_eval.y 0 {vdd}

* the output latches have no defined state with both inputs idle
.nodeset v(xcomparator_reset.q)=0 v(xcomparator_reset.qb)={vdd}
.nodeset v(xcomparator_eval.q)=0 v(xcomparator_eval.qb)={vdd}

.control
dc vtop 0 0.8 0.1
let top = (i(vtop_reset) + i(vtop_eval)) / 2
let hold = (i(vhold_reset) + i(vhold_eval)) / 2
let points = length(top)
echo "leak_points = $&points"
let k = 0
while k lt points
  let value = top[k]
  echo "leak_top_a_$&k = $&value"
  let value = hold[k]
  echo "leak_hold_a_$&k = $&value"
  let k = k + 1
end
.endc

.end
