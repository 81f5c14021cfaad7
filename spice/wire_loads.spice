* estimated wire loads of the level above the leaves
.subckt wire_loads top hold vrefp vcm vin b7 b6 b5 b4 b3 b2 b1 b0 bd vss
* topmetal1 grid over the array and the run to the comparator
xtop top vss cparasitic c=150f
* short run from hold_cap to the comparator
xhold hold vss cparasitic c=30f
* metal5 spine to nine switches
xvrefp vrefp vss cparasitic c=200f
xvcm vcm vss cparasitic c=50f
xvin vin vss cparasitic c=100f
* metal5 bottom-plate runs, longer for the larger groups
xb7 b7 vss cparasitic c=60f
xb6 b6 vss cparasitic c=40f
xb5 b5 vss cparasitic c=30f
xb4 b4 vss cparasitic c=20f
xb3 b3 vss cparasitic c=15f
xb2 b2 vss cparasitic c=10f
xb1 b1 vss cparasitic c=10f
xb0 b0 vss cparasitic c=10f
xbd bd vss cparasitic c=10f
.ends wire_loads
