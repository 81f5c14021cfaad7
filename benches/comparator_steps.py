import sys

import numpy

PERIOD_US = 2.0

if len(sys.argv) != 3 or not all(argument.isdigit() for argument in sys.argv[1:]):
    sys.exit("usage: comparator_steps.py SEED DECISIONS")
SEED, DECISIONS = map(int, sys.argv[1:])

# overdrive log-uniform from 0.2 to 60 mV with a random sign, a new value each reset
rng = numpy.random.default_rng(SEED)
magnitude = 10 ** rng.uniform(numpy.log10(0.2e-3), numpy.log10(60e-3), DECISIONS)
overdrive = magnitude * rng.choice([-1, 1], DECISIONS)

points = ["0 0.4"]
for k in range(DECISIONS):
    move_at = k * PERIOD_US + 0.3
    before = 0.4 + (overdrive[k - 1] if k else 0.0)
    points.append("%.3fu %.6f %.3fu %.6f" % (move_at, before, move_at + 0.02, 0.4 + overdrive[k]))
pwl = "\n+ ".join(" ".join(points[i:i + 4]) for i in range(0, len(points), 4))
stop_us = DECISIONS * PERIOD_US + 2

deck = f"""comparator steps: the comparator alone through {DECISIONS} decisions at random overdrives
* overdrives drawn by benches/comparator_steps.py with numpy.random.default_rng({SEED})

vdd vdd 0 pwl(0 0 1u {{vdd}})
vdig vdig 0 pwl(0 0 1u {{vdd}})

* inp steps in each reset, inm holds 0.4 V, both through 2 kohm onto 3 pf
vinp inp_src 0 pwl({pwl})
rinp inp_src inp 2k
cinp inp 0 3p
vinm inm_src 0 0.4
rinm inm_src inm 2k
cinm inm 0 3p

* clock as in the macro: 500 khz, high for 1 us, through a kit buffer
vclock clock_source 0 pulse(0 {{vdd}} 2u 5n 5n 995n 2u)
xclock clk clock_source vdig 0 sg13g2_buf_1
xcomparator clk inp inm out vdd 0 comparator
xout comp out vdd 0 sg13g2_buf_1
ccomp comp 0 5f

.save v(comp) v(clk)

.control
* the step setting of convert
tran 10n {stop_us:g}u 0 20n
let stop_time = time[length(time) - 1]
let stop_us = stop_time * 1e6
echo "stop_us = $&stop_us"
if stop_time lt {stop_us - 0.01:g}u
  echo "comparator_steps: the transient stopped at $&stop_us us"
  quit 1
end
.endc
.end
"""
sys.stdout.write(deck)
