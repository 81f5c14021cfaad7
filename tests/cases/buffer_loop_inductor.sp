reference buffer loop gain broken with an inductor at the amplifier input
.include ../../spice/wire_loads.spice

.param wvrefp=1u wvcm=1u

vdd vdd 0 {vdd}
vpd pd 0 0
vref vref 0 {vref}
rref vref vref_in 10k

xbias ibias pd vdd 0 bias_ref
xbuffer vref_in fbx vrefp ibias pd vdd vdd 0 ref_buffer
xdivider vrefp fb vcm 0 ref_divider
xwires 0 0 vrefp vcm 0 0 0 0 0 0 0 0 0 0 0 wire_loads

* dac seen from vrefp and vcm; 1 um squares stand in for no load
xdac vrefp 0 cap_cmim w={wvrefp} l={wvrefp} m=1
xtop vcm 0 cap_cmim w={wvcm} l={wvcm} m=1

* loop broken at the amplifier input
lbreak fb fbx 1e6
cbreak fbx drive 1
vdrive drive 0 dc 0 ac 1

.nodeset v(xbias.vn)=0.2 v(ibias)={vdd-0.45}

.control
save v(fb) v(fbx) v(vrefp)
* series values: full 0.29 pF, code 128 0.56 pF; tracking puts top plate and hold (4.6 pF) on vcm
set dacw = ( 1u 1u 13.7u 19.1u )
set topw = ( 55u 1u 1u 1u )
set worst = 1000
set lowgain = 1000
foreach name tracking empty full code128
  alterparam wvrefp = $dacw[1]
  alterparam wvcm = $topw[1]
  shift dacw
  shift topw
  reset
  op
  ac dec 40 1 1e9
  let loop = -v(fb)/v(fbx)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac gain find mag at=10
  meas ac crossover when mag=0 cross=1
  meas ac lag find phase when mag=0 cross=1
  let margin = 180 + lag
  let mhz = crossover/1e6
  echo "margin_$name = $&margin"
  echo "crossover_mhz_$name = $&mhz"
  if margin < $worst
    set worst = "$&margin"
  end
  if gain < $lowgain
    set lowgain = "$&gain"
  end
end
echo "phase_margin_deg = $worst"
echo "loop_gain_db = $lowgain"
.endc
.end
