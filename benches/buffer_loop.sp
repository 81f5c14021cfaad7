reference buffer loop gain with divider and dac load, both sides of the break loaded
.include ../spice/wire_loads.spice

.param wvrefp=1u wvcm=1u cmon=1

vdd vdd 0 {vdd}
vpd pd 0 0
vref vref 0 {vref}
rref vref vref_in 10k

* the bias and the divider's foot on supplies of their own, for the current split
vddbias vddbias 0 {vdd}
vdivider divider_foot 0 0
xbias ibias pd vddbias 0 bias_ref
* cm is high while tracking and low during a conversion, when the output stage's
* pmos gate is held on its coupling capacitor
vcmctl cm 0 {cmon*vdd}
xbuffer vref_in fbx vrefp ibias pd cm vdd 0 ref_buffer
xdivider vrefp fb vcm divider_foot ref_divider
xwires 0 0 vrefp vcm 0 0 0 0 0 0 0 0 0 0 0 wire_loads

* dac seen from vrefp and vcm; 1 um squares stand in for no load
xdac vrefp 0 cap_cmim w={wvrefp} l={wvrefp} m=1
xtop vcm 0 cap_cmim w={wvcm} l={wvcm} m=1

* loop broken between the divider tap and the amplifier input, which stay joined at dc;
* the series source and the shunt current source are switched on in turn
vinject fbx fb dc 0 ac 0
iinject 0 fbx dc 0 ac 0

.nodeset v(xbias.vn)=0.2 v(ibias)={vdd-0.45}

.control
save v(fb) v(fbx) v(vrefp) i(vinject)
* series values: full 0.29 pF, code 128 0.56 pF; tracking puts top plate and hold (4.6 pF) on vcm
set dacw = ( 1u 1u 13.7u 19.1u )
set topw = ( 55u 1u 1u 1u )
set cmstate = ( 1 0 0 0 )
set split = 1
set worst = 1000
set lowgain = 1000
set complete = 1
set measured = 0
foreach name tracking empty full code128
  alterparam wvrefp = $dacw[1]
  alterparam wvcm = $topw[1]
  shift dacw
  shift topw
  alterparam cmon = $cmstate[1]
  shift cmstate
  reset
  op
  if $split = 1
    set split = 0
    let bias_ua = -i(vddbias)*1e6
    let divider_ua = i(vdivider)*1e6
    let buffer_ua = -i(vdd)*1e6 - divider_ua
    echo "bias_ua = $&bias_ua"
    echo "buffer_ua = $&buffer_ua"
    echo "divider_ua = $&divider_ua"
  end

  * voltage injection
  alter vinject acmag = 1
  alter iinject acmag = 0
  ac dec 40 1 1e9
  let tv = -v(fb)/v(fbx)
  set voltage = $curplot

  * current injection; the share of it that flows into the divider side passes vinject
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 40 1 1e9
  let iy = i(vinject)

  * middlebrook's double injection, 1/(1 + t) = 1/(1 + tv) + 1/(1 + ti) with ti = iy/(1 - iy),
  * written so that an unloaded input (iy = 1) gives t = tv
  let tvc = {$voltage}.tv
  let loop = (iy*(tvc + 1) - 1)/(tvc + 2 - iy*(tvc + 1))
  let mag = db(loop)
  let phase = 180/pi*cph(loop)

  * a failed meas keeps the vector it found, so each starts from an impossible value,
  * and the crossover is sought only where the gain falls through 0 db
  let gain = -1000
  let crossover = -1
  let lag = 1000
  meas ac gain find mag at=10
  if gain > 0 and vecmin(mag) < 0
    meas ac crossover when mag=0 cross=1
    meas ac lag find phase when mag=0 cross=1
  end
  if crossover > 0 and lag < 360 and gain > -1000
    let count = $measured + 1
    set measured = "$&count"
    let margin = 180 + lag
    let mhz = crossover/1e6
    echo "margin_$name = $&margin"
    echo "crossover_mhz_$name = $&mhz"
    echo "loop_gain_db_$name = $&gain"

    * gain margin where the phase reaches -180 deg, if it does below 1 ghz
    let below = -1000
    if vecmin(phase) < -180
      meas ac below find mag when phase=-180 cross=1
    end
    if below > -1000
      let gm = -below
      echo "gain_margin_db_$name = $&gm"
    end

    if margin < $worst
      set worst = "$&margin"
    end
    if gain < $lowgain
      set lowgain = "$&gain"
    end
  else
    echo "no crossover or low-frequency gain found in the $name state"
    set complete = 0
  end
end
echo "load_states_measured = $measured"
if $complete = 1
  echo "phase_margin_deg = $worst"
  echo "loop_gain_db = $lowgain"
else
  echo "a load state gave no figure, so phase_margin_deg and loop_gain_db are not printed"
end
.endc
.end
