* estimated wire loads of the level above the leaves
* The drawn dac_array brings its own buses, straps and collectors in its extracted
* netlist, so only the runs outside it are estimated here.
.subckt wire_loads top hold vrefp vcm vin b7 b6 b5 b4 b3 b2 b1 b0 bd vss
* run from the array's top port (its TopMetal1 bar) to the comparator and cm_switch
xtop top vss cparasitic c=30f
* run from hold_cap to the comparator, drawn like the top run
xhold hold vss cparasitic c=30f
* metal5 spine to nine switches
xvrefp vrefp vss cparasitic c=200f
xvcm vcm vss cparasitic c=50f
xvin vin vss cparasitic c=100f
* runs from each dac_switch to its Metal3 collector port at the array's lower left edge;
* the switches sit in a row beside the collectors, so every run is short and alike
xb7 b7 vss cparasitic c=5f
xb6 b6 vss cparasitic c=5f
xb5 b5 vss cparasitic c=5f
xb4 b4 vss cparasitic c=5f
xb3 b3 vss cparasitic c=5f
xb2 b2 vss cparasitic c=5f
xb1 b1 vss cparasitic c=5f
xb0 b0 vss cparasitic c=5f
xbd bd vss cparasitic c=5f
.ends wire_loads
