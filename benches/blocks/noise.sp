model blocks: comparator input-referred noise from its first stage

* ngspice has no periodic noise analysis, and its devices make no noise in a transient, so
* noise_v is an estimate. The first stage is held at an evaluation operating point, and its
* input-referred density is integrated from 1 Hz, below the lowest bin of the model's
* 4096-sample record, up to 1/(2 t_int), the bandwidth of its integration.

.param vcm={0.8*vref}

vdd vdd 0 {vdd}

* integration time: clock edge to the first latch node below vdd/2, at half an LSB
* At zero input the latch can hang at its metastable point for the whole pulse.
vclk clk 0 pulse(0 {vdd} 100n 5n 5n 595n 1.2u)
vinput input 0 {vcm}
vinput_p input_p 0 {vcm+1.5625m}
xfree clk input_p input out_free vdd 0 comparator
xout out_free 0 cparasitic c=5f

* The forced copy has its clock high and its latch held in precharge, so the tail stays on.
* Noiseless sources hold the cascode drains near the second stage's threshold (vdd/3), and
* a ccvs turns their difference current into the output.
vclk_on clk_on 0 {vdd}
vsignal inp 0 dc {vcm} ac 1
vreference inm 0 {vcm}
xforced clk_on inp inm out_forced vdd 0 comparator
vlatch_x xforced.x 0 {vdd}
vlatch_y xforced.y 0 {vdd}
vdrain_m xforced.dm 0 {vdd/3}
vdrain_p xforced.dp 0 {vdd/3}
hsense_m sense sense_p vdrain_m 1e6
hsense_p sense_p 0 vdrain_p -1e6

.nodeset v(xfree.q)=0 v(xfree.qb)={vdd}
.nodeset v(xforced.q)=0 v(xforced.qb)={vdd}

.control
save v(vdd) v(clk) v(xfree.x) v(xfree.y)
tran 0.2n 700n
let supply = v(vdd)
let half = supply[0] / 2
meas tran clock_edge when v(clk)=$&half rise=1
let lower = (v(xfree.x) + v(xfree.y) - abs(v(xfree.x) - v(xfree.y))) / 2
meas tran decision when lower=$&half fall=1
let t_int = decision - clock_edge
let t_int_ns = t_int * 1e9
let bandwidth = 1 / (2 * t_int)
set bandwidth = "$&bandwidth"
echo "t_int_ns = $&t_int_ns"

* A noise analysis after the transient fails to converge unless the circuit is reset.
* Each analysis leaves the plot of its last figures current.
reset
noise v(sense) vsignal lin 1 1meg 1meg
let density = inoise_spectrum
set density = "$&density"

noise v(sense) vsignal dec 50 1 $bandwidth
let total = inoise_total
set total = "$&total"
echo "noise_density_v_rthz = $density"
echo "noise_v = $total"
echo "noise_bandwidth_hz = $bandwidth"
.endc

.end
