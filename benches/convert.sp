pavoc convert: eight dc levels at code centres, the two mid-scale codes and a full-scale step, one conversion each
.include levels.spice

.save v(vdd) v(code) v(valid) v(ready) i(vdd) v(vin) v(start_src) v(xadc.xanalog.vrefp)
+ v(xadc.xanalog.vcm) v(xadc.xanalog.top) v(xadc.xanalog.hold)

.control
* A 50 ns step let the time step collapse on vref_in at tt once the array was extracted.
* The run ends 100 us after the last start, which levels.spice places at 452 us.
tran 10n 552u 0 20n
let run_end = 552u

let supply = v(vdd)
let half = vecmax(supply) / 2
let residue = v(xadc.xanalog.top) - v(xadc.xanalog.hold)

* conversions in the order of their starts: code 0, the step to code 255, then the levels
* downwards with the mid-scale codes; role 0 is a level, 1 the step, 2 a mid-scale code
compose ideal values 0 255 255 219 182 146 128 127 109 73 36
compose role values 0 1 0 0 0 0 2 2 0 0 0
let count = 11

* the starts, read from the stimulus; a failed measure keeps its old value, so each
* start must come later than the one before it
let starts = vector(11) * 0
let starts_found = 1
let j = 0
while j lt count
  let edge = j + 1
  meas tran start_at when v(start_src)=$&half rise=$&edge
  let starts[j] = start_at
  if j gt 0
    if start_at le starts[j - 1]
      let starts_found = 0
    end
  end
  let j = j + 1
end
if starts_found eq 0
  echo "convert: the stimulus does not give eleven starts"
  let count = 0
end

* valid pulses, each one clock period long
meas tran valid_area integ v(valid) from=0 to=$&run_end
let conversions = floor(valid_area / (2 * half * 2u) + 0.5)
if conversions gt count
  let conversions = count
end

let codes = vector(11) * 0
let errors = vector(11) * 0
let converted = vector(11) * 0
let stepped = 1
let excursion = 0
let k = 1
while k le conversions
  meas tran valid_at when v(valid)=$&half rise=$&k
  let last_edge = floor((valid_at - 1u) / 2u) * 2u + 1u
  let e0 = last_edge - 34u

  * Each valid goes to the start sampled at its sampling edge e0, 34 us before the edge
  * that raises valid, so a lost conversion leaves only its own figures out.
  let slot = -1
  let j = 0
  while j lt count
    if abs(e0 - starts[j] - 1u) lt 0.5u
      let slot = j
    end
    let j = j + 1
  end
  if slot ge 0
    let converted[slot] = 1
    meas tran code_at find v(code) when v(valid)=$&half fall=$&k
    let codes[slot] = floor(code_at + 0.5)
  end

  * vrefp after the conversion against its tracking value before it. The window stops
  * 20 ns short of 5 us, where the gates of the next conversion open onto the msb trial.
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

  * Residue before the lsb decision, in lsb of the measured step. The top plate's jump
  * when the input gates hand the plates to the msb trial gives the attenuation, and with
  * vrefp the lsb step on the top plate.
  if slot ge 0
    if role[slot] eq 0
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
        let level = ideal[slot]
        let expected = 0.5 - (level - 2 * floor(level / 2))
        let errors[slot] = lsb_trial / step - expected
      else
        let stepped = 0
      end
    end
  end

  * differential kick of the msb decision at code 128 and of the lsb decision at code 255:
  * the largest departure of the residue from its value before the evaluation, with its
  * sign, while the comparator evaluates
  if (slot eq 6) or (slot eq 2)
    let eval_start = e0 + 5u
    if slot eq 2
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
    if slot eq 6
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
let j = 0
while j lt count
  if role[j] eq 0
    if converted[j] eq 0
      let every_level = 0
    end
    if abs(codes[j] - ideal[j]) gt max_error_lsb
      let max_error_lsb = abs(codes[j] - ideal[j])
    end
    if abs(errors[j]) gt max_residue_error_lsb
      let max_residue_error_lsb = abs(errors[j])
    end
  end
  let j = j + 1
end
if count eq 0
  let every_level = 0
end
let midscale_error_lsb = abs(codes[7] - 127)
if abs(codes[6] - 128) gt midscale_error_lsb
  let midscale_error_lsb = abs(codes[6] - 128)
end
let step_error_lsb = abs(codes[1] - 255)

* one whole frame of the 10 ks/s rate, opened by the last start
let frame_start = starts[10]
let frame_end = frame_start + 100u
meas tran ready_at when v(ready)=$&half rise=1
meas tran top_min_v min v(xadc.xanalog.top) from=$&ready_at to=$&run_end
let ready_us = ready_at * 1e6
* the start is read at its edge's mid-point, a few ns after the start itself
let frame_whole = (count gt 0) and (frame_end le run_end + 10n)
if frame_whole
  if frame_end gt run_end
    let frame_end = run_end
  end
  meas tran idd_avg avg i(vdd) from=$&frame_start to=$&frame_end
  meas tran vrefp_v find v(xadc.xanalog.vrefp) at=$&frame_start
  meas tran vcm_v find v(xadc.xanalog.vcm) at=$&frame_start
  let power_uw = -idd_avg * 2 * half * 1e6
else
  echo "convert: the run ends before the 10 ks/s frame does, so no power figure"
end
let vrefp_excursion_mv = excursion * 1e3

* a figure is printed only when every conversion it needs gave a valid
echo "conversions = $&conversions"
let j = 0
while j lt count
  if (converted[j] gt 0) and (role[j] ne 1)
    let level_code = codes[j]
    let level = ideal[j]
    echo "code_$&level = $&level_code"
    if (role[j] eq 0) and stepped
      let error = errors[j]
      echo "residue_error_$&level = $&error"
    end
  end
  let j = j + 1
end
if every_level
  echo "max_error_lsb = $&max_error_lsb"
  if stepped
    echo "max_residue_error_lsb = $&max_residue_error_lsb"
  else
    echo "convert: the top plate did not step at an msb trial, so no residue figure"
  end
end
if (count gt 0) and converted[0] and converted[1]
  let step_code = codes[1]
  echo "step_code = $&step_code"
  echo "step_error_lsb = $&step_error_lsb"
end
if (count gt 0) and converted[2]
  echo "kick_255_mv = $&kick_255_mv"
end
if (count gt 0) and converted[6] and converted[7]
  echo "midscale_error_lsb = $&midscale_error_lsb"
end
if (count gt 0) and converted[6]
  echo "kick_128_mv = $&kick_128_mv"
end
if conversions ge 1
  echo "vrefp_excursion_mv = $&vrefp_excursion_mv"
end
echo "top_min_v = $&top_min_v"
echo "ready_us = $&ready_us"
if frame_whole
  echo "vrefp_v = $&vrefp_v"
  echo "vcm_v = $&vcm_v"
  echo "power_uw = $&power_uw"
end
.endc
.end
