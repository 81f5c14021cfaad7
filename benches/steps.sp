pavoc steps: full-scale and over-range steps between conversions at the start spacing of the datasheet
.include ../spice/pavoc.spice
.param lsb=3.125m

* inputs in LSB, with the codes they must give: 0.5:0 255.5:255 0.5:0 288:255 -32:0 255.5:255 127.5:127 128.5:128 288:255 8.5:8 243.5:243 36.5:36 -32:0 219.5:219
* written by benches/codes.py

* supplies ramp up, so the operating point at t = 0 has every node at 0 V
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
vref vref_src 0 {vref}
rref vref_src vref_in 10k

* each level is set while the conversion before it is cycling
vin vin_src 0 pwl(0 {0.5*lsb} 64u {0.5*lsb} 65u {255.5*lsb}
+ 112u {255.5*lsb} 113u {0.5*lsb} 160u {0.5*lsb} 161u {288.0*lsb}
+ 208u {288.0*lsb} 209u {-32.0*lsb} 256u {-32.0*lsb} 257u {255.5*lsb}
+ 304u {255.5*lsb} 305u {127.5*lsb} 352u {127.5*lsb} 353u {128.5*lsb}
+ 400u {128.5*lsb} 401u {288.0*lsb} 448u {288.0*lsb} 449u {8.5*lsb}
+ 496u {8.5*lsb} 497u {243.5*lsb} 544u {243.5*lsb} 545u {36.5*lsb}
+ 592u {36.5*lsb} 593u {-32.0*lsb} 640u {-32.0*lsb} 641u {219.5*lsb})
rin vin_src vin 1k

* clock 500 khz, reset released with pd low, a start every 48 us from 60 us
vclk clk_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clk_src clk 100
vstarts start_train 0 pulse(0 1 60u 5n 5n 1.99u 48u)
vlast start_gate 0 pwl(0 1 686u 1 686.005u 0)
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
tran 10n 726u 0 20n

* a transient that stopped short fails the run
let stop_time = time[length(time) - 1]
if stop_time lt 725.99u
  echo "steps: the transient stopped at $&stop_time s"
  quit 1
end

let half = vecmax(v(vdd)) / 2
let expected = vector(14)
let expected[0] = 0
let expected[1] = 255
let expected[2] = 0
let expected[3] = 255
let expected[4] = 0
let expected[5] = 255
let expected[6] = 127
let expected[7] = 128
let expected[8] = 255
let expected[9] = 8
let expected[10] = 243
let expected[11] = 36
let expected[12] = 0
let expected[13] = 219
let codes = vector(14) * 0
let converted = vector(14) * 0

* valid pulses, each one clock period long
meas tran valid_area integ v(valid) from=0 to=726u
let conversions = floor(valid_area / (2 * half * 2u) + 0.5)

* a valid goes to the level whose start came just before its sampling edge,
* 34 us before the clock edge that raises valid
let k = 1
while k le conversions
  meas tran valid_at when v(valid)=$&half rise=$&k
  let sample_at = floor((valid_at - 1u) / 2u) * 2u + 1u - 34u
  let slot = floor((sample_at - 61u) / 48u + 0.5)
  if (slot ge 0) and (slot lt 14)
    meas tran code_at find v(code) when v(valid)=$&half fall=$&k
    let codes[slot] = floor(code_at + 0.5)
    let converted[slot] = converted[slot] + 1
  end
  let k = k + 1
end

* lowest top plate from the first sample on
meas tran top_min_v min v(xadc.xanalog.top) from=60u to=726u

echo "conversions = $&conversions"
let failures = 0
let max_error_lsb = 0
let k = 0
while k lt 14
  let level = expected[k]
  if converted[k] eq 1
    let code = codes[k]
    let error = code - level
    echo "code_$&k = $&code"
    echo "error_$&k = $&error"
    if abs(error) gt max_error_lsb
      let max_error_lsb = abs(error)
    end
    if error ne 0
      let failures = failures + 1
    end
  else
    echo "steps: conversion $&k of level $&level gave no single valid"
    let failures = failures + 1
  end
  let k = k + 1
end
echo "max_error_lsb = $&max_error_lsb"
echo "top_min_v = $&top_min_v"
if failures gt 0
  echo "steps: $&failures of 14 conversions did not give their code"
  quit 1
end
.endc
.end
