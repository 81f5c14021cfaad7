model blocks: dac group capacitances and the whole top-plate and hold nodes

.include ../../spice/wire_loads.spice

.param vcm={0.8*vref}

* supplies and control, comparator in reset and cm_switch open
vdd vdd 0 {vdd}
vclk clk 0 0
vcmsw cm 0 0
vcommon vcm 0 {vcm}
vrefp vrefp 0 {2*vcm}
vin vin 0 0

* the driven node takes ac 1, every other node is at ac ground
vtop top 0 dc {vcm} ac 1
vhold hold 0 dc {vcm} ac 0
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vbd bd 0 0

xdac top b7 b6 b5 b4 b3 b2 b1 b0 bd 0 dac_array
xhold hold 0 hold_cap
xcm top hold vcm cm vdd 0 cm_switch
xcomparator clk top hold out vdd 0 comparator
xwires top hold vrefp vcm vin b7 b6 b5 b4 b3 b2 b1 b0 bd 0 wire_loads
xout out 0 cparasitic c=5f

* the output latch has no defined state with both inputs idle
.nodeset v(xcomparator.q)=0 v(xcomparator.qb)={vdd}

.control
* vectors live in their own plot, so each figure is kept as a string
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let value = abs(imag(i(vtop))) / omega
set c_top_total = "$&value"
foreach group b7 b6 b5 b4 b3 b2 b1 b0
  let value = abs(imag(i(v$group))) / omega
  set c_$group = "$&value"
end
let value = abs(imag(i(vbd))) / omega
set c_dummy = "$&value"

alter vtop acmag=0
alter vhold acmag=1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let value = abs(imag(i(vhold))) / omega
set c_hold_total = "$&value"

echo "c_b7 = $c_b7"
echo "c_b6 = $c_b6"
echo "c_b5 = $c_b5"
echo "c_b4 = $c_b4"
echo "c_b3 = $c_b3"
echo "c_b2 = $c_b2"
echo "c_b1 = $c_b1"
echo "c_b0 = $c_b0"
echo "c_dummy = $c_dummy"
echo "c_top_total = $c_top_total"
echo "c_hold_total = $c_hold_total"
.endc

.end
