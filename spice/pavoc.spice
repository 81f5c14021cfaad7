* pavoc: analog core, control logic and macro top
.include wire_loads.spice

.subckt pavoc_analog vin vref_in smp cm comp_clk pd_a d7 d6 d5 d4 d3 d2 d1 d0 comp vdd vss
* reference. The buffer's input and cascode gates kick back when the output
* swings, so vref_in reaches them through a 100 kohm, 1 pf low-pass of its own.
xbias ibias pd_a vdd vss bias_ref
xfilter vref_in vref_f vss rhigh w=0.5e-6 l=36.8e-6 b=0 m=1
xfilter_cap vref_f vss cap_cmim w=25e-6 l=25e-6 m=1
xbuffer vref_f fb vrefp ibias pd_a cm vdd vss ref_buffer
xdivider vrefp fb vcm vss ref_divider

* capacitor dac, one switch a bottom plate
xarray top b7 b6 b5 b4 b3 b2 b1 b0 bd vss dac_array
xsw7 b7 vin vrefp smp d7 vdd vss dac_switch
xsw6 b6 vin vrefp smp d6 vdd vss dac_switch
xsw5 b5 vin vrefp smp d5 vdd vss dac_switch
xsw4 b4 vin vrefp smp d4 vdd vss dac_switch
xsw3 b3 vin vrefp smp d3 vdd vss dac_switch
xsw2 b2 vin vrefp smp d2 vdd vss dac_switch
xsw1 b1 vin vrefp smp d1 vdd vss dac_switch
xsw0 b0 vin vrefp smp d0 vdd vss dac_switch
* the dummy unit samples vin and then stays on vss
xswd bd vin vrefp smp vss vdd vss dac_switch

* common mode and held reference
xcm top hold vcm cm vdd vss cm_switch
xhold hold vss hold_cap
xcomparator comp_clk top hold comp vdd vss comparator

xwires top hold vrefp vcm vin b7 b6 b5 b4 b3 b2 b1 b0 bd vss wire_loads
* run from the vref_in pin to the filter
xwref vref_in vss cparasitic c=50f
.ends pavoc_analog

* sar_control runs in a Verilator build through d_cosim. Kit buffers take every
* signal in and out, so no ideal edge reaches an analog block.
.subckt pavoc_logic clk rst_n start pd comp smp cm comp_clk pd_a d7 d6 d5 d4 d3 d2 d1 d0
+ data7 data6 data5 data4 data3 data2 data1 data0 valid ready vdd vss vddd vssd
.model to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}
.model to_pin dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model control d_cosim simulation="$ROOT/build/cosim/pavoc_cosim.so"

* input receivers
xrclk clk_r clk vddd vssd sg13g2_buf_1
xrrst rst_r rst_n vddd vssd sg13g2_buf_1
xrstart start_r start vddd vssd sg13g2_buf_1
xrpd pd_r pd vddd vssd sg13g2_buf_1
xrcomp comp_r comp vdd vss sg13g2_buf_1
ain [comp_r pd_r start_r rst_r clk_r] [lcomp lpd lstart lrst lclk] to_logic

* the vector runs from its top bit down, padding first
alogic [lcomp lpd lstart lrst lclk]
+ [pad10 pad9 pad8 pad7 pad6 pad5 pad4 pad3 pad2 pad1 pad0 lready lvalid
+ ldata7 ldata6 ldata5 ldata4 ldata3 ldata2 ldata1 ldata0
+ ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0 lpd_a lcomp_clk lcm lsmp] control

aout [lsmp lcm lcomp_clk lpd_a ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0]
+ [smp_l cm_l comp_clk_l pd_a_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l] to_pin
apins [ldata7 ldata6 ldata5 ldata4 ldata3 ldata2 ldata1 ldata0 lvalid lready]
+ [data7_l data6_l data5_l data4_l data3_l data2_l data1_l data0_l valid_l ready_l] to_pin

* drivers to the analog core, on its supply
xdsmp smp smp_l vdd vss sg13g2_buf_1
xdcm cm cm_l vdd vss sg13g2_buf_1
xdclk comp_clk comp_clk_l vdd vss sg13g2_buf_1
xdpd pd_a pd_a_l vdd vss sg13g2_buf_1
xdd7 d7 d7_l vdd vss sg13g2_buf_1
xdd6 d6 d6_l vdd vss sg13g2_buf_1
xdd5 d5 d5_l vdd vss sg13g2_buf_1
xdd4 d4 d4_l vdd vss sg13g2_buf_1
xdd3 d3 d3_l vdd vss sg13g2_buf_1
xdd2 d2 d2_l vdd vss sg13g2_buf_1
xdd1 d1 d1_l vdd vss sg13g2_buf_1
xdd0 d0 d0_l vdd vss sg13g2_buf_1

* output pins
xodata7 data7 data7_l vddd vssd sg13g2_buf_1
xodata6 data6 data6_l vddd vssd sg13g2_buf_1
xodata5 data5 data5_l vddd vssd sg13g2_buf_1
xodata4 data4 data4_l vddd vssd sg13g2_buf_1
xodata3 data3 data3_l vddd vssd sg13g2_buf_1
xodata2 data2 data2_l vddd vssd sg13g2_buf_1
xodata1 data1 data1_l vddd vssd sg13g2_buf_1
xodata0 data0 data0_l vddd vssd sg13g2_buf_1
xovalid valid valid_l vddd vssd sg13g2_buf_1
xoready ready ready_l vddd vssd sg13g2_buf_1
.ends pavoc_logic

.subckt pavoc vin vref_in clk rst_n start pd data7 data6 data5 data4 data3 data2 data1 data0
+ valid ready vdd vss vddd vssd
xlogic clk rst_n start pd comp smp cm comp_clk pd_a d7 d6 d5 d4 d3 d2 d1 d0
+ data7 data6 data5 data4 data3 data2 data1 data0 valid ready vdd vss vddd vssd pavoc_logic
xanalog vin vref_in smp cm comp_clk pd_a d7 d6 d5 d4 d3 d2 d1 d0 comp vdd vss pavoc_analog
.ends pavoc
