pavoc agreement: the eight levels of convert on the transistors, for the model to match
.include levels.spice

.save v(vdd) v(code) v(valid)

.control
* the eighth valid rises at about 361 us and falls a clock period later
tran 10n 366u 0 20n

let supply = v(vdd)
let half = vecmax(supply) / 2
meas tran valid_area integ v(valid) from=0 to=366u
let conversions = floor(valid_area / (2 * half * 2u) + 0.5)

* each valid goes to the level whose start came just before its sampling edge
let k = 1
while k le conversions
  meas tran valid_at when v(valid)=$&half rise=$&k
  let e0 = floor((valid_at - 1u) / 2u) * 2u + 1u - 34u
  let slot = floor((e0 - 61u) / 38u + 0.5)
  meas tran code_at find v(code) when v(valid)=$&half fall=$&k
  let level_code = floor(code_at + 0.5)
  echo "transistor_slot_$&slot = $&level_code"
  let k = k + 1
end
echo "conversions = $&conversions"
.endc
.end
