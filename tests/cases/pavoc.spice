* macro whose ready, valid and data bits follow the case's pavoc_script. pd_a follows pd
* from pavoc_sleep_from on when pavoc_sleeps is 1, data bit pavoc_stuck_bit (-1 for none)
* is held at pavoc_stuck_level, and pavoc_supply is drawn from vdd.
.func bitof(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.subckt pavoc vin vref_in clk rst_n start pd data7 data6 data5 data4 data3 data2 data1 data0
+ valid ready vdd vss vddd vssd
xscript ready valid bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 vss pavoc_script
bpd_a pd_a vss v=v(pd, vss)*{pavoc_sleeps}*(time > {pavoc_sleep_from} ? 1 : 0)
isupply vdd vss {pavoc_supply}
xanalog vss pavoc_analog
xpin7 data7 bit7 vss pavoc_pin k=7
xpin6 data6 bit6 vss pavoc_pin k=6
xpin5 data5 bit5 vss pavoc_pin k=5
xpin4 data4 bit4 vss pavoc_pin k=4
xpin3 data3 bit3 vss pavoc_pin k=3
xpin2 data2 bit2 vss pavoc_pin k=2
xpin1 data1 bit1 vss pavoc_pin k=1
xpin0 data0 bit0 vss pavoc_pin k=0
.ends pavoc

* a ternary in braces on a B-source line comes out false, so the pins use fixed sources
.subckt pavoc_pin pin bit vss k=0
vstuck pin held {pavoc_stuck_bit == k ? pavoc_stuck_level : 0}
ebit held vss bit vss {pavoc_stuck_bit == k ? 0 : 1}
.ends pavoc_pin

* reference, top-plate and hold nodes that the benches probe
.subckt pavoc_analog vss
vvrefp vrefp vss {1.6*vref}
vvcm vcm vss {0.8*vref}
vtop top vss {0.8*vref}
vhold hold vss {0.8*vref}
.ends pavoc_analog
