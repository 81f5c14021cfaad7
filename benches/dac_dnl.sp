dac_dnl: major-carry dnl of the dac array from its group capacitances, and the hold match

.include ../spice/wire_loads.spice

* the array (extracted once drawn) with the ring's dummies on ground, and hold_cap, each
* node with the run to the comparator that spice/wire_loads.spice gives it
xdac top b7 b6 b5 b4 b3 b2 b1 b0 bd 0 dac_array
xhold hold 0 hold_cap
xwire top hold 0 0 0 b7 b6 b5 b4 b3 b2 b1 b0 bd 0 wire_loads

* every bottom plate held at ground, so each source carries its own group's charge
vtop top 0 dc 0 ac 1
vhold hold 0 dc 0 ac 1
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vbd bd 0 0

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let group = vector(8)
let group[0] = mag(i(vb0)) / omega
let group[1] = mag(i(vb1)) / omega
let group[2] = mag(i(vb2)) / omega
let group[3] = mag(i(vb3)) / omega
let group[4] = mag(i(vb4)) / omega
let group[5] = mag(i(vb5)) / omega
let group[6] = mag(i(vb6)) / omega
let group[7] = mag(i(vb7)) / omega
let total = 0
let open_groups = 0
let bit = 0
while bit < 8
  let total = total + group[bit]
  if group[bit] < 1e-18
    let open_groups = open_groups + 1
  end
  let bit = bit + 1
end
let lsb = total / 255
let top = mag(i(vtop)) / omega
let held = mag(i(vhold)) / omega

* carry into bit k (code 2^k - 1 to 2^k), whose step is the same at every code where bit k carries.
* An open group leaves no carry to measure, and its figure is left out.
let worst = 0
if open_groups eq 0
  let below = group[0]
  let bit = 1
  while bit < 8
    let dnl = abs((group[bit] - below) / lsb - 1)
    if dnl > worst
      let worst = dnl
    end
    let below = below + group[bit]
    let bit = bit + 1
  end
end

* round to 1e-4 lsb so that a nominal array prints 0 and not float residue
let worst = floor(worst * 1e4 + 0.5) / 1e4

* the top-plate node and the hold node, each with its run, without the comparator and
* cm_switch loads that both nodes share; the match is the hold node against the top node
let top_pf = top * 1e12
let hold_pf = held * 1e12
let hold_match_pct = (held - top) / top * 100
if open_groups > 0
  echo "major_carry_dnl_lsb = failed"
else
  echo "major_carry_dnl_lsb = $&worst"
end
echo "top_pf = $&top_pf"
echo "hold_pf = $&hold_pf"
echo "hold_match_pct = $&hold_match_pct"
.endc

.end
