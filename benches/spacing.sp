pavoc spacing: full-scale steps between conversions at start spacings from 34 down to 18 cycles
.include ../spice/pavoc.spice
.param lsb=3.125m
.param low={0.5*lsb} high={255.5*lsb}

* supplies ramp up, so the operating point at t = 0 has every node at 0 V
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
vref vref_src 0 {vref}
rref vref_src vref_in 10k

* Conversions alternate between the centres of codes 0 and 255. The first (low) starts at
* 60 us, and each spacing of 34, 30, 27, 24, 22, 20 and 18 cycles then takes a step up and a step
* down. Starts fall between clock edges and are sampled 1 us later. The input moves 4 us
* after each start, while that conversion cycles, so the step reaches the plates when the
* conversion ends and cm closes.
.param t1=60u
.param t2={t1+68u}
.param t3={t2+68u}
.param t4={t3+60u}
.param t5={t4+60u}
.param t6={t5+54u}
.param t7={t6+54u}
.param t8={t7+48u}
.param t9={t8+48u}
.param t10={t9+44u}
.param t11={t10+44u}
.param t12={t11+40u}
.param t13={t12+40u}
.param t14={t13+36u}
.param t15={t14+36u}
vin vin_src 0 pwl(0 {low} {t1+4u} {low} {t1+5u} {high} {t2+4u} {high} {t2+5u} {low}
+ {t3+4u} {low} {t3+5u} {high} {t4+4u} {high} {t4+5u} {low}
+ {t5+4u} {low} {t5+5u} {high} {t6+4u} {high} {t6+5u} {low}
+ {t7+4u} {low} {t7+5u} {high} {t8+4u} {high} {t8+5u} {low}
+ {t9+4u} {low} {t9+5u} {high} {t10+4u} {high} {t10+5u} {low}
+ {t11+4u} {low} {t11+5u} {high} {t12+4u} {high} {t12+5u} {low}
+ {t13+4u} {low} {t13+5u} {high} {t14+4u} {high} {t14+5u} {low})
rin vin_src vin 1k

vclk clk_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clk_src clk 100
vstart start_src 0 pwl(0 0 {t1} 0 {t1+5n} {vdd} {t1+1.99u} {vdd} {t1+1.995u} 0
+ {t2} 0 {t2+5n} {vdd} {t2+1.99u} {vdd} {t2+1.995u} 0 {t3} 0 {t3+5n} {vdd} {t3+1.99u} {vdd} {t3+1.995u} 0
+ {t4} 0 {t4+5n} {vdd} {t4+1.99u} {vdd} {t4+1.995u} 0 {t5} 0 {t5+5n} {vdd} {t5+1.99u} {vdd} {t5+1.995u} 0
+ {t6} 0 {t6+5n} {vdd} {t6+1.99u} {vdd} {t6+1.995u} 0 {t7} 0 {t7+5n} {vdd} {t7+1.99u} {vdd} {t7+1.995u} 0
+ {t8} 0 {t8+5n} {vdd} {t8+1.99u} {vdd} {t8+1.995u} 0 {t9} 0 {t9+5n} {vdd} {t9+1.99u} {vdd} {t9+1.995u} 0
+ {t10} 0 {t10+5n} {vdd} {t10+1.99u} {vdd} {t10+1.995u} 0 {t11} 0 {t11+5n} {vdd} {t11+1.99u} {vdd} {t11+1.995u} 0
+ {t12} 0 {t12+5n} {vdd} {t12+1.99u} {vdd} {t12+1.995u} 0 {t13} 0 {t13+5n} {vdd} {t13+1.99u} {vdd} {t13+1.995u} 0
+ {t14} 0 {t14+5n} {vdd} {t14+1.99u} {vdd} {t14+1.995u} 0 {t15} 0 {t15+5n} {vdd} {t15+1.99u} {vdd} {t15+1.995u} 0)
rstart start_src start 1k
vrst rst_src 0 pwl(0 0 4u 0 4.005u {vdd})
rrst rst_src rst_n 1k
vpd pd_src 0 0
rpd pd_src pd 1k

xadc vin vref_in clk rst_n start pd data7 data6 data5 data4 data3 data2 data1 data0 valid ready
+ vdd 0 vddd 0 pavoc
.include readout.spice

.save v(vdd) v(code) v(valid) v(xadc.xanalog.vrefp) v(xadc.xanalog.vcm)
+ v(xadc.xanalog.top) v(xadc.xanalog.hold)

.control
tran 10n 805u 0 20n

let supply = v(vdd)
let half = vecmax(supply) / 2
compose starts values 60u 128u 196u 256u 316u 370u 424u 472u 520u 564u 608u 648u 688u 724u 760u
compose spacing values 0 34 34 30 30 27 27 24 24 22 22 20 20 18 18
compose ideal values 0 255 0 255 0 255 0 255 0 255 0 255 0 255 0
let errors = vector(15) * 0 - 1
let converted = vector(15) * 0

* each valid goes to the start that was sampled at its sampling edge, 34 us before valid
meas tran valid_area integ v(valid) from=0 to=805u
let conversions = floor(valid_area / (2 * half * 2u) + 0.5)
let k = 1
while k le conversions
  meas tran valid_at when v(valid)=$&half rise=$&k
  let e0 = floor((valid_at - 1u) / 2u) * 2u + 1u - 34u
  meas tran code_at find v(code) when v(valid)=$&half fall=$&k
  let j = 0
  while j lt 15
    if abs(e0 - starts[j] - 1u) lt 0.5u
      let converted[j] = 1
      let converted_code = floor(code_at + 0.5)
      let errors[j] = abs(converted_code - ideal[j])
      echo "conversion_$&j = $&converted_code"
    end
    let j = j + 1
  end
  let k = k + 1
end

* one figure a spacing and direction, and the shortest spacing from which every longer one
* also converts both steps within 1 lsb
let shortest = 0
let holding = 1
let j = 1
while j lt 15
  let cycles = spacing[j]
  if converted[j] eq 0
    echo "spacing: no valid for the conversion at $&cycles cycles"
    let holding = 0
  else
    let error = errors[j]
    if ideal[j] gt 0
      echo "step_up_$&cycles = $&error"
    else
      echo "step_down_$&cycles = $&error"
    end
    if error gt 1
      let holding = 0
    end
  end
  if holding and (ideal[j] eq 0)
    let shortest = cycles
  end
  let j = j + 1
end
if converted[0] eq 0
  echo "spacing: the first conversion gave no valid"
else
  if shortest gt 0
    echo "shortest_spacing_cycles = $&shortest"
  else
    echo "spacing: the longest spacing already misses 1 lsb"
  end
end
.endc
.end
