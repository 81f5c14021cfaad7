import sys

import numpy

FIRST_START_US = 60
SPACING_US = 48

# sixteen codes drawn with a fixed seed, each input at its code's centre
SEED = 1
COUNT = 16
DRAWN = numpy.random.default_rng(SEED).integers(0, 256, COUNT).tolist()

# input in LSB and the code it must give: full-scale steps both ways, and inputs 0.1 V
# beyond either end of the range, which must give 0 or 255
STEPS = [(0.5, 0), (255.5, 255), (0.5, 0), (288, 255), (-32, 0), (255.5, 255), (127.5, 127),
         (128.5, 128), (288, 255), (8.5, 8), (243.5, 243), (36.5, 36), (-32, 0), (219.5, 219)]

DECKS = {
    "codes": {
        "title": "pavoc codes: sixteen codes drawn with a fixed seed, one conversion each, from reset",
        "about": [f"* codes {' '.join(map(str, DRAWN))}",
                  f"* drawn by benches/codes.py: numpy.random.default_rng({SEED}).integers(0, 256, {COUNT})"],
        "inputs": [(code + 0.5, code) for code in DRAWN],
        "names": "level",
    },
    "steps": {
        "title": "pavoc steps: full-scale and over-range steps between conversions at the start spacing of the datasheet",
        "about": ["* inputs in LSB, with the codes they must give: "
                  + " ".join(f"{level:g}:{code}" for level, code in STEPS),
                  "* written by benches/codes.py"],
        "inputs": STEPS,
        "names": "index",
    },
}


def pwl_lines(levels):
    # each level after the first is set 4 us into the conversion before it, as in convert
    points = ["0 {%.1f*lsb}" % levels[0]]
    for k in range(1, len(levels)):
        set_at = FIRST_START_US + 4 + (k - 1) * SPACING_US
        points.append("%du {%.1f*lsb} %du {%.1f*lsb}" % (set_at, levels[k - 1], set_at + 1, levels[k]))
    lines = []
    line = "vin vin_src 0 pwl("
    for point in points:
        if len(line) + len(point) > 90:
            lines.append(line.rstrip())
            line = "+ "
        line += point + " "
    lines.append(line.rstrip() + ")")
    return lines


def deck(name):
    spec = DECKS[name]
    levels = [level for level, _ in spec["inputs"]]
    expected = [code for _, code in spec["inputs"]]
    count = len(levels)
    stop_us = FIRST_START_US + (count - 1) * SPACING_US + 42
    last_start = FIRST_START_US + (count - 1) * SPACING_US
    expected_lines = "\n".join("let expected[%d] = %d" % (k, code) for k, code in enumerate(expected))
    # a figure is named by its code where every code is drawn once, else by its conversion
    label = "$&level" if spec["names"] == "level" else "$&k"
    return f"""{spec['title']}
.include ../spice/pavoc.spice
.param lsb=3.125m

{chr(10).join(spec['about'])}

* supplies ramp up, so the operating point at t = 0 has every node at 0 V
vdd vdd 0 pwl(0 0 1u {{vdd}})
vddd vddd 0 pwl(0 0 1u {{vdd}})
vref vref_src 0 {{vref}}
rref vref_src vref_in 10k

* each level is set while the conversion before it is cycling
{chr(10).join(pwl_lines(levels))}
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

.save v(vdd) v(code) v(valid) v(xadc.xanalog.top)

.control
* convert's own step
tran 10n {stop_us}u 0 20n

* a transient that stopped short fails the run
let stop_time = time[length(time) - 1]
if stop_time lt {stop_us - 0.01}u
  echo "{name}: the transient stopped at $&stop_time s"
  quit 1
end

let half = vecmax(v(vdd)) / 2
let expected = vector({count})
{expected_lines}
let codes = vector({count}) * 0
let converted = vector({count}) * 0

* valid pulses, each one clock period long
meas tran valid_area integ v(valid) from=0 to={stop_us}u
let conversions = floor(valid_area / (2 * half * 2u) + 0.5)

* a valid goes to the level whose start came just before its sampling edge,
* 34 us before the clock edge that raises valid
let k = 1
while k le conversions
  meas tran valid_at when v(valid)=$&half rise=$&k
  let sample_at = floor((valid_at - 1u) / 2u) * 2u + 1u - 34u
  let slot = floor((sample_at - {FIRST_START_US + 1}u) / {SPACING_US}u + 0.5)
  if (slot ge 0) and (slot lt {count})
    meas tran code_at find v(code) when v(valid)=$&half fall=$&k
    let codes[slot] = floor(code_at + 0.5)
    let converted[slot] = converted[slot] + 1
  end
  let k = k + 1
end

* lowest top plate from the first sample on
meas tran top_min_v min v(xadc.xanalog.top) from={FIRST_START_US}u to={stop_us}u

echo "conversions = $&conversions"
let failures = 0
let max_error_lsb = 0
let k = 0
while k lt {count}
  let level = expected[k]
  if converted[k] eq 1
    let code = codes[k]
    let error = code - level
    echo "code_{label} = $&code"
    echo "error_{label} = $&error"
    if abs(error) gt max_error_lsb
      let max_error_lsb = abs(error)
    end
    if error ne 0
      let failures = failures + 1
    end
  else
    echo "{name}: conversion $&k of level $&level gave no single valid"
    let failures = failures + 1
  end
  let k = k + 1
end
echo "max_error_lsb = $&max_error_lsb"
echo "top_min_v = $&top_min_v"
if failures gt 0
  echo "{name}: $&failures of {count} conversions did not give their code"
  quit 1
end
.endc
.end
"""


if len(sys.argv) != 2 or sys.argv[1] not in DECKS:
    sys.exit(f"usage: codes.py {'|'.join(DECKS)}")
sys.stdout.write(deck(sys.argv[1]))
