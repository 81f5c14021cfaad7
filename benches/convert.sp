pavoc convert: eight dc levels at code centres and the two mid-scale codes, one conversion each
.include levels.spice

.save v(vdd) v(code) v(valid) v(ready) i(vdd) v(vin) v(xadc.xanalog.vrefp) v(xadc.xanalog.vcm)
+ v(xadc.xanalog.top) v(xadc.xanalog.hold)

.control
* A 50 ns step let the time step collapse on vref_in at tt once the array was extracted.
* The collapse in a latch's regeneration moves with the step: 20 ns stops at the crossing
* ss_cold_bcs, and 10 ns at ss_cold.
tran 10n 502u 0 20n

let supply = v(vdd)
let half = vecmax(supply) / 2
let residue = v(xadc.xanalog.top) - v(xadc.xanalog.hold)

* valid pulses, each one clock period long
meas tran valid_area integ v(valid) from=0 to=502u
let conversions = floor(valid_area / (2 * half * 2u) + 0.5)
if conversions gt 10
  let conversions = 10
end

* conversion k: its sampling edge e0 is 34 us before the edge that raises valid.
* The top plate's jump when the input gates hand the plates to the msb trial gives
* the attenuation, and with vrefp the lsb step on the top plate.
let levels = vector(10)
let levels[0] = 0
let levels[1] = 36
let levels[2] = 73
let levels[3] = 109
let levels[4] = 146
let levels[5] = 182
let levels[6] = 219
let levels[7] = 255
let levels[8] = 127
let levels[9] = 128
let codes = vector(10) * 0
let errors = vector(10) * 0
let converted = vector(10) * 0
let stepped = 1
let excursion = 0
let k = 1
while k le conversions
  meas tran valid_at when v(valid)=$&half rise=$&k
  let last_edge = floor((valid_at - 1u) / 2u) * 2u + 1u
  let e0 = last_edge - 34u

  * Each valid goes to the level whose start pulse (every 38 us from 60 us) came just
  * before its sampling edge, so a lost conversion leaves only its own level without figures.
  let slot = floor((e0 - 61u) / 38u + 0.5)
  if (slot ge 0) and (slot le 9)
    let converted[slot] = 1
  end

  * vrefp after the conversion against its tracking value before it. The window stops
  * 20 ns short of 5 us, where the gates of the next level's conversion open onto the msb trial.
  let track_time = e0 - 20n
  let window_end = last_edge + 5u - 20n
  meas tran vrefp_track find v(xadc.xanalog.vrefp) at=$&track_time
  meas tran vrefp_high max v(xadc.xanalog.vrefp) from=$&last_edge to=$&window_end
  meas tran vrefp_low min v(xadc.xanalog.vrefp) from=$&last_edge to=$&window_end
  if (vrefp_high - vrefp_track) gt excursion
    let excursion = vrefp_high - vrefp_track
  end
  if (vrefp_track - vrefp_low) gt excursion
    let excursion = vrefp_track - vrefp_low
  end

  if (slot ge 0) and (slot le 9)
    meas tran code_at find v(code) when v(valid)=$&half fall=$&k
    let codes[slot] = floor(code_at + 0.5)
  end

  * residue before the lsb decision, in lsb of the measured step
  if (slot ge 0) and (slot le 7)
    let before_gates = e0 + 1u - 20n
    let before_msb = e0 + 5u - 20n
    let before_lsb = last_edge - 1u - 20n
    meas tran vin_sampled find v(vin) at=$&e0
    meas tran tracking find residue at=$&before_gates
    meas tran msb_trial find residue at=$&before_msb
    meas tran vrefp_msb find v(xadc.xanalog.vrefp) at=$&before_msb
    meas tran lsb_trial find residue at=$&before_lsb
    let swing = vrefp_msb / 2 - vin_sampled
    let attenuation = 0
    if abs(swing) gt 10m
      let attenuation = (msb_trial - tracking) / swing
    end
    if attenuation gt 0.1
      let step = attenuation * vrefp_msb / 256
      let level = levels[slot]
      let ideal = 0.5 - (level - 2 * floor(level / 2))
      let errors[slot] = lsb_trial / step - ideal
    else
      let stepped = 0
    end
  end

  * differential kick of the msb decision at the mid-scale level and of the lsb
  * decision at full scale: the largest departure of the residue from its value
  * before the evaluation, with its sign, while the comparator evaluates
  if (slot eq 9) or (slot eq 7)
    let eval_start = e0 + 5u
    if slot eq 7
      let eval_start = last_edge - 1u
    end
    let before_eval = eval_start - 20n
    let eval_end = eval_start + 1u - 20n
    meas tran kick_start find residue at=$&before_eval
    meas tran kick_high max residue from=$&eval_start to=$&eval_end
    meas tran kick_low min residue from=$&eval_start to=$&eval_end
    let kick = kick_high - kick_start
    if (kick_start - kick_low) gt kick
      let kick = kick_low - kick_start
    end
    if slot eq 9
      let kick_128_mv = kick * 1e3
    else
      let kick_255_mv = kick * 1e3
    end
  end
  let k = k + 1
end

* the eight levels
let max_error_lsb = 0
let max_residue_error_lsb = 0
let every_level = 1
let k = 0
while k lt 8
  if converted[k] eq 0
    let every_level = 0
  end
  if abs(codes[k] - levels[k]) gt max_error_lsb
    let max_error_lsb = abs(codes[k] - levels[k])
  end
  if abs(errors[k]) gt max_residue_error_lsb
    let max_residue_error_lsb = abs(errors[k])
  end
  let k = k + 1
end
let midscale_error_lsb = abs(codes[8] - 127)
if abs(codes[9] - 128) gt midscale_error_lsb
  let midscale_error_lsb = abs(codes[9] - 128)
end

* one whole frame of the 10 ks/s rate
meas tran ready_at when v(ready)=$&half rise=1
meas tran idd_avg avg i(vdd) from=402u to=502u
meas tran top_min_v min v(xadc.xanalog.top) from=$&ready_at to=502u
meas tran vrefp_v find v(xadc.xanalog.vrefp) at=402u
meas tran vcm_v find v(xadc.xanalog.vcm) at=402u
let ready_us = ready_at * 1e6
let power_uw = -idd_avg * 2 * half * 1e6
let vrefp_excursion_mv = excursion * 1e3

* a figure is printed only when every conversion it needs gave a valid
echo "conversions = $&conversions"
let k = 0
while k lt 10
  if converted[k] gt 0
    let code = codes[k]
    let level = levels[k]
    echo "code_$&level = $&code"
    if (k lt 8) and stepped
      let error = errors[k]
      echo "residue_error_$&level = $&error"
    end
  end
  let k = k + 1
end
if every_level
  echo "max_error_lsb = $&max_error_lsb"
  if stepped
    echo "max_residue_error_lsb = $&max_residue_error_lsb"
  else
    echo "convert: the top plate did not step at an msb trial, so no residue figure"
  end
end
if converted[7] gt 0
  echo "kick_255_mv = $&kick_255_mv"
end
if (converted[8] gt 0) and (converted[9] gt 0)
  echo "midscale_error_lsb = $&midscale_error_lsb"
end
if converted[9] gt 0
  echo "kick_128_mv = $&kick_128_mv"
end
if conversions ge 1
  echo "vrefp_excursion_mv = $&vrefp_excursion_mv"
end
echo "top_min_v = $&top_min_v"
echo "vrefp_v = $&vrefp_v"
echo "vcm_v = $&vcm_v"
echo "ready_us = $&ready_us"
echo "power_uw = $&power_uw"
.endc
.end
