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
+ 112u {131.5*lsb} 113u {193.5*lsb} 160u {193.5*lsb} 161u {243.5*lsb}
+ 208u {243.5*lsb} 209u {8.5*lsb} 256u {8.5*lsb} 257u {36.5*lsb}
+ 304u {36.5*lsb} 305u {210.5*lsb} 352u {210.5*lsb} 353u {242.5*lsb}
+ 400u {242.5*lsb} 401u {63.5*lsb} 448u {63.5*lsb} 449u {79.5*lsb}
+ 496u {79.5*lsb} 497u {222.5*lsb} 544u {222.5*lsb} 545u {108.5*lsb}
+ 592u {108.5*lsb} 593u {69.5*lsb} 640u {69.5*lsb} 641u {211.5*lsb}
+ 688u {211.5*lsb} 689u {65.5*lsb} 736u {65.5*lsb} 737u {104.5*lsb})
rin vin_src vin 1k

* clock 500 khz, reset released with pd low, a start every 48 us from 60 us
vclk clk_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clk_src clk 100
vstarts start_train 0 pulse(0 1 60u 5n 5n 1.99u 48u)
vlast start_gate 0 pwl(0 1 782u 1 782.005u 0)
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
tran 10n 822u 0 20n

* a transient that stopped short fails the run
let stop_time = time[length(time) - 1]
if stop_time lt 821.99u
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
meas tran valid_area integ v(valid) from=0 to=822u
let conversions = floor(valid_area / (2 * half * 2u) + 0.5)

* a valid goes to the level whose start came just before its sampling edge,
* 34 us before the clock edge that raises valid
let k = 1
while k le conversions
  meas tran valid_at when v(valid)=$&half rise=$&k
  let sample_at = floor((valid_at - 1u) / 2u) * 2u + 1u - 34u
  let slot = floor((sample_at - 61u) / 48u + 0.5)
  if (slot ge 0) and (slot lt 16)
    meas tran code_at find v(code) when v(valid)=$&half fall=$&k
    let codes[slot] = floor(code_at + 0.5)
    let converted[slot] = converted[slot] + 1
  end
  let k = k + 1
end

* lowest top plate from the first sample on
meas tran top_min_v min v(xadc.xanalog.top) from=60u to=822u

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
