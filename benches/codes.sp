pavoc codes: sixteen codes drawn with a fixed seed, one conversion each, from reset
.include ../spice/pavoc.spice
.param lsb=3.125m

* codes 121 131 193 243 8 36 210 242 63 79 222 108 69 211 65 104
* drawn by benches/codes.py: numpy.random.default_rng(1).integers(0, 256, 16)

* supplies ramp up, so the operating point at t = 0 has every node at 0 V
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
vref vref_src 0 {vref}
rref vref_src vref_in 10k

* each level is set while the conversion before it is cycling
vin vin_src 0 pwl(0 {121.5*lsb} 64u {121.5*lsb} 65u {131.5*lsb}
+ 108u {131.5*lsb} 109u {193.5*lsb} 152u {193.5*lsb} 153u {243.5*lsb}
+ 196u {243.5*lsb} 197u {8.5*lsb} 240u {8.5*lsb} 241u {36.5*lsb}
+ 284u {36.5*lsb} 285u {210.5*lsb} 328u {210.5*lsb} 329u {242.5*lsb}
+ 372u {242.5*lsb} 373u {63.5*lsb} 416u {63.5*lsb} 417u {79.5*lsb}
+ 460u {79.5*lsb} 461u {222.5*lsb} 504u {222.5*lsb} 505u {108.5*lsb}
+ 548u {108.5*lsb} 549u {69.5*lsb} 592u {69.5*lsb} 593u {211.5*lsb}
+ 636u {211.5*lsb} 637u {65.5*lsb} 680u {65.5*lsb} 681u {104.5*lsb})
rin vin_src vin 1k

* clock 500 khz, reset released with pd low, a start every 44 us from 60 us
vclk clk_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clk_src clk 100
vstarts start_train 0 pulse(0 1 60u 5n 5n 1.99u 44u)
vlast start_gate 0 pwl(0 1 722u 1 722.005u 0)
bstart start_src 0 v={vdd}*v(start_train)*v(start_gate)
rstart start_src start 1k
vrst rst_src 0 pwl(0 0 4u 0 4.005u {vdd})
rrst rst_src rst_n 1k
vpd pd_src 0 0
rpd pd_src pd 1k

xadc vin vref_in clk rst_n start pd data7 data6 data5 data4 data3 data2 data1 data0 valid ready
+ vdd 0 vddd 0 pavoc
.include readout.spice

.save v(vdd) v(code) v(valid) v(xadc.xanalog.top)

.control
* convert's own step
tran 10n 762u 0 20n

* a transient that stopped short fails the run
let stop_time = time[length(time) - 1]
if stop_time lt 761.99u
  echo "codes: the transient stopped at $&stop_time s"
  quit 1
end

let half = vecmax(v(vdd)) / 2
let expected = vector(16)
let expected[0] = 121
let expected[1] = 131
let expected[2] = 193
let expected[3] = 243
let expected[4] = 8
let expected[5] = 36
let expected[6] = 210
let expected[7] = 242
let expected[8] = 63
let expected[9] = 79
let expected[10] = 222
let expected[11] = 108
let expected[12] = 69
let expected[13] = 211
let expected[14] = 65
let expected[15] = 104
let codes = vector(16) * 0
let converted = vector(16) * 0

* valid pulses, each one clock period long
meas tran valid_area integ v(valid) from=0 to=762u
let conversions = floor(valid_area / (2 * half * 2u) + 0.5)

* a valid goes to the level whose start came just before its sampling edge,
* 34 us before the clock edge that raises valid
let k = 1
while k le conversions
  meas tran valid_at when v(valid)=$&half rise=$&k
  let sample_at = floor((valid_at - 1u) / 2u) * 2u + 1u - 34u
  let slot = floor((sample_at - 61u) / 44u + 0.5)
  if (slot ge 0) and (slot lt 16)
    meas tran code_at find v(code) when v(valid)=$&half fall=$&k
    let codes[slot] = floor(code_at + 0.5)
    let converted[slot] = converted[slot] + 1
  end
  let k = k + 1
end

* lowest top plate from the first sample on
meas tran top_min_v min v(xadc.xanalog.top) from=60u to=762u

echo "conversions = $&conversions"
let failures = 0
let max_error_lsb = 0
let k = 0
while k lt 16
  let level = expected[k]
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
    echo "codes: conversion $&k of level $&level gave no single valid"
    let failures = failures + 1
  end
  let k = k + 1
end
echo "max_error_lsb = $&max_error_lsb"
echo "top_min_v = $&top_min_v"
if failures gt 0
  echo "codes: $&failures of 16 conversions did not give their code"
  quit 1
end
.endc
.end
