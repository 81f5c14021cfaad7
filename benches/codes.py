import sys

import numpy

SEED = 1
COUNT = 16
FIRST_START_US = 60
SPACING_US = 38
STOP_US = FIRST_START_US + (COUNT - 1) * SPACING_US + 42

codes = numpy.random.default_rng(SEED).integers(0, 256, COUNT).tolist()

# each level after the first is set 4 us into the conversion before it, as in convert
points = ["0 {%.1f*lsb}" % (codes[0] + 0.5)]
for k in range(1, COUNT):
    set_at = FIRST_START_US + 4 + (k - 1) * SPACING_US
    points.append("%du {%.1f*lsb} %du {%.1f*lsb}" % (set_at, codes[k - 1] + 0.5, set_at + 1, codes[k] + 0.5))
pwl = []
line = "vin vin_src 0 pwl("
for point in points:
    if len(line) + len(point) > 90:
        pwl.append(line.rstrip())
        line = "+ "
    line += point + " "
pwl.append(line.rstrip() + ")")

levels = "\n".join("let levels[%d] = %d" % (k, code) for k, code in enumerate(codes))
last_start = FIRST_START_US + (COUNT - 1) * SPACING_US

deck = f"""pavoc codes: sixteen codes drawn with a fixed seed, one conversion each, from reset
.include ../spice/pavoc.spice
.param lsb=3.125m

* codes {' '.join(map(str, codes))}
* drawn by benches/codes.py: numpy.random.default_rng({SEED}).integers(0, 256, {COUNT})

* supplies ramp up, so the operating point at t = 0 has every node at 0 V
vdd vdd 0 pwl(0 0 1u {{vdd}})
vddd vddd 0 pwl(0 0 1u {{vdd}})
vref vref_src 0 {{vref}}
rref vref_src vref_in 10k

* each level is set while the conversion before it is cycling, so it has settled at its sample
{chr(10).join(pwl)}
rin vin_src vin 1k

* clock 500 khz, reset released with pd low, a start every {SPACING_US} us from {FIRST_START_US} us
vclk clk_src 0 pulse(0 {{vdd}} 1u 5n 5n 995n 2u)
rclk clk_src clk 100
vstarts start_train 0 pulse(0 1 {FIRST_START_US}u 5n 5n 1.99u {SPACING_US}u)
vlast start_gate 0 pwl(0 1 {last_start + 2}u 1 {last_start + 2}.005u 0)
bstart start_src 0 v={{vdd}}*v(start_train)*v(start_gate)
rstart start_src start 1k
vrst rst_src 0 pwl(0 0 4u 0 4.005u {{vdd}})
rrst rst_src rst_n 1k
vpd pd_src 0 0
rpd pd_src pd 1k

xadc vin vref_in clk rst_n start pd data7 data6 data5 data4 data3 data2 data1 data0 valid ready
+ vdd 0 vddd 0 pavoc
.include readout.spice

.save v(vdd) v(code) v(valid)

.control
* convert's own step
tran 10n {STOP_US}u 0 20n

* a transient that stopped short fails the run
let stop_time = time[length(time) - 1]
if stop_time lt {STOP_US - 0.01}u
  echo "codes: the transient stopped at $&stop_time s"
  quit 1
end

let half = vecmax(v(vdd)) / 2
let levels = vector({COUNT})
{levels}
let codes = vector({COUNT}) * 0
let converted = vector({COUNT}) * 0

* valid pulses, each one clock period long
meas tran valid_area integ v(valid) from=0 to={STOP_US}u
let conversions = floor(valid_area / (2 * half * 2u) + 0.5)

* a valid goes to the level whose start came just before its sampling edge,
* 34 us before the clock edge that raises valid
let k = 1
while k le conversions
  meas tran valid_at when v(valid)=$&half rise=$&k
  let sample_at = floor((valid_at - 1u) / 2u) * 2u + 1u - 34u
  let slot = floor((sample_at - {FIRST_START_US + 1}u) / {SPACING_US}u + 0.5)
  if (slot ge 0) and (slot lt {COUNT})
    meas tran code_at find v(code) when v(valid)=$&half fall=$&k
    let codes[slot] = floor(code_at + 0.5)
    let converted[slot] = converted[slot] + 1
  end
  let k = k + 1
end

echo "conversions = $&conversions"
let failures = 0
let max_error_lsb = 0
let k = 0
while k lt {COUNT}
  let level = levels[k]
  if converted[k] eq 1
    let code = codes[k]
    let error = code - level
    echo "code_$&level = $&code"
    echo "error_$&level = $&error"
    if abs(error) gt max_error_lsb
      let max_error_lsb = abs(error)
    end
    if error ne 0
      let failures = failures + 1
    end
  else
    echo "codes: level $&level gave no single valid"
    let failures = failures + 1
  end
  let k = k + 1
end
echo "max_error_lsb = $&max_error_lsb"
if failures gt 0
  echo "codes: $&failures of {COUNT} levels did not convert exactly"
  quit 1
end
.endc
.end
"""

sys.stdout.write(deck)
