* analog nodes of the steps deck: vrefp, vcm and hold fixed as in the macro stand-in, and the
* top plate on hold plus the top output of the case's own steps_events
.subckt pavoc_analog vss
vvrefp vrefp vss {1.6*vref}
vvcm vcm vss {0.8*vref}
vhold hold vss {0.8*vref}
btop top vss v=v(hold, vss) + v(event, vss)
xevents event vss steps_events
.ends pavoc_analog
