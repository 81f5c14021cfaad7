pavoc datasheet
===============

pavoc is an 8-bit successive-approximation ADC macro for IHP SG13G2. It
converts 0 to 0.8 V at 10 kS/s from a 1.2 V supply and powers down between
bursts of conversions. Offsets are untrimmed, since the macro has no trim.

Operation
---------

The macro samples vin on the bottom plates of a binary-weighted array of 256
cap_cmim units while the top plate and a matched hold capacitor sit on the
0.4 V common mode. The rising clock edge that takes start opens both
common-mode switches together, which is the sampling instant, and loads the
MSB trial. The input gates open half a clock cycle later and the bottom plates
go straight to the first trial. Each of the eight bits then takes two clock
cycles: the trial is set on a rising edge, the comparator evaluates in the
low half of the next cycle, and its latched decision is registered on the
rising edge after that, which sets the next trial. vrefp therefore has 3 us
to recover from each trial's charge, and 4 us from the MSB's. The code
appears on data[7:0] with valid high for one cycle, 17 cycles (34 us) after
the sampling edge. The edge that ends the conversion closes both common-mode
switches while the bottom plates still hold the final code, so the top plate,
then within about one LSB of the common mode, barely moves. Half a cycle later
the input gates take the bottom plates from the code straight back to vin, and
tracking resumes. The code stays in the trial register until the next sampling
edge loads the MSB trial.

The full scale is the output of the reference buffer (vrefp), 1.6 times
vref_in, and the common mode is half of it. A conversion draws its charge from
vrefp, up to about 0.5 pC for the trial that follows a rejected MSB. The
buffer's output stage is class AB during a conversion: its source and its
sink are driven together, so a trial's charge turns the source on and the
sink off. Between conversions its source runs at the fixed bias.

Timing
------

.. list-table::
   :header-rows: 1

   * - Event
     - Clock edge, from the sampling edge e0
   * - start sampled, cm opens, MSB trial loaded
     - e0 (rising)
   * - input gates open (smp low)
     - e0 + 0.5 cycle
   * - bit i decided (i = 0 for the MSB)
     - comparator from e0 + 2.5 + 2i cycles, registered at e0 + 3 + 2i
   * - data updated, valid high for one cycle, cm closes
     - e0 + 17 cycles
   * - input gates close
     - e0 + 17.5 cycles
   * - earliest next sampling edge
     - e0 + 18 cycles
   * - next sampling edge for a full-scale step within 1 LSB
     - e0 + 24 cycles
   * - ready after pd falls or rst_n rises
     - 28 cycles (2 to synchronise, 26 to wake)

A start sampled during a conversion is ignored, so starts must be at least 18
cycles apart. A step of the input between two samples pushes its charge
through the common-mode switches into the common mode, which the reference
then restores, so the starts must be at least 24 cycles apart for a
full-scale step to convert within 1 LSB at every corner. At 22 cycles a
full-scale step up converted 12 codes low at the slow, cold corner, and at
18 cycles as much as 187 codes low. Steps down converted exactly at every
spacing from 18 cycles. At
500 kHz one start every 50 cycles gives 10 kS/s. A start taken before ready
is held until ready rises.

Power-down and wake
-------------------

pd high powers the analog part down at once, without a clock: the bias, the
buffer and the comparator turn off, both common-mode switches close, the input
gates open, and ready falls. A conversion in progress is abandoned without
valid. Its trial code stays on the bottom plates, which follow vrefp down to
vss as the buffer turns off, until the first clock edge in power-down clears
it. A reset acts in the same way. data[7:0]
keeps the last code. After pd falls, or after rst_n rises with pd low, the
logic waits 2 clock cycles to synchronise the release and 26 more for the
bias, the buffer and the common mode to settle, then raises ready. The 26
cycles hold the slowest analog wake time over the corners and crossings
(34.0 us, pd release to vrefp within 0.1 LSB) and half of it again. A start
that arrives earlier is held and taken once ready rises. The first conversion
after wake is valid. The clock may be stopped while pd is high. Hold rst_n
low, or pd high, while the supplies rise, since the logic has no power-on
reset.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - analog supply, 1.08 to 1.32 V
   * - vddd, vssd
     - supply
     - control logic supply, same level
   * - vin
     - input
     - 0 to 0.8 V, from a source of up to 1 kOhm
   * - vref_in
     - input
     - 0.5 V chip reference, a low-pass of 100 kOhm and 0.94 pF to the buffer
   * - clk
     - input
     - 500 kHz
   * - rst_n
     - input
     - reset, asynchronous assert, held low at power-up unless pd is high
   * - start
     - input
     - conversion request, sampled on the rising edge of clk
   * - pd
     - input
     - power-down, high sleeps
   * - data[7:0]
     - output
     - last code, held through sleep
   * - valid
     - output
     - high for one cycle when data is new
   * - ready
     - output
     - high once the wake time has elapsed

Simulating the macro
--------------------

The macro is signed off with the kit's own build of PSP 103.6. Through OSDI
that build takes its Newton iterates without limiting, so in a fast edge of
the comparator a transient can stop with a time step too small, at an
instant that moves with the stimulus. For simulations with other stimuli,
use the copy of the kit's PSP with limited iterates that make limited builds
into build/kit_limited. Set PDK_ROOT to that folder for the run, or load its
libs.tech/ngspice/osdi/psp103.osdi in place of the kit's line in the start-up
file, from a folder that has no other .spiceinit. Where both finish, it gave
the kit build's figures on the class-A reference with the schematic
comparator (README, Simulations outside the sign-off); that comparison was
not repeated on the drawn comparator. Keep
reltol at 1e-4 or tighter, since ngspice's default of 1e-3 moved codes by up
to 4 LSB, and a maximum step of 20 ns or less.

Characteristics
---------------

The figures come from the signoff run that .ci/run made on a clean clone of
commit c58c3a3 (2026-12-26), at the corners tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C,
passives wcs) and ff_hot (1.32 V, 70 C, passives bcs). Extracted means a
whole-circuit run with the DAC array and the comparator extracted from their
drawn layouts (capacitance only) and every other cell from its schematic with
estimated wire loads. Schematic means a run of the block alone, and
comparator, extracted means the extracted comparator alone on the DAC array
and hold_cap. Model means the
real-number model with its parameters from that run's block runs at the same
corner. The comparator's noise in the model is an estimate from .noise, since
ngspice has no periodic noise analysis. The pictures were drawn from the same
CI run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source
   * - Resolution
     - 8 bit
     - 
     - 
     - 
     - 
   * - Largest code error, eight levels at code centres
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB at tt, 1 LSB at every corner
     - extracted
   * - Largest residue error before the LSB decision, eight levels
     - 0.05 LSB
     - 0.06 LSB
     - 0.17 LSB
     - 
     - extracted
   * - Code error of a full-scale step up, 24 cycles after a conversion of code 0
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 
     - extracted
   * - Analog power at 10 kS/s
     - 1.61 uW
     - 0.93 uW
     - 3.37 uW
     - 8 uW at tt
     - extracted
   * - Analog supply current in power-down
     - 14.9 nA
     - 1.5 nA
     - 167.6 nA
     - 300 nA
     - extracted
   * - pd release to the first valid code
     - 91.0 us
     - 91.0 us
     - 91.0 us
     - 100 us
     - extracted
   * - Comparator offset, sigma of 40 samples
     - 1.17 mV
     - 
     - 
     - 2 mV
     - comparator, extracted
   * - Comparator decision at 1.56 mV from its clock's rising edge
     - 113.7 ns
     - 185.3 ns
     - 83.9 ns
     - 200 ns
     - comparator, extracted
   * - DAC DNL at the major carries, worst of 30 samples
     - 0.15 LSB
     - 
     - 
     - 0.5 LSB
     - extracted
   * - Reference buffer phase margin, worst load state and supply, loop
       loaded on both sides of the break
     - 76.4 deg
     - 81.6 deg
     - 68.8 deg
     - 60 deg
     - schematic
   * - Bias start-up to within 5 %, worst supply
     - 8.0 us
     - 17.6 us
     - 4.9 us
     - 20 us
     - schematic
   * - SNDR, 4096 samples, 103 cycles at 251.5 Hz
     - 49.60 dB
     - 49.54 dB
     - 49.36 dB
     - 45 dB
     - model
   * - ENOB
     - 7.95
     - 7.94
     - 7.91
     - 
     - model
   * - SFDR
     - 68.5 dB
     - 68.3 dB
     - 67.8 dB
     - 
     - model
   * - Largest DNL, code density of a slow ramp
     - 0.18 LSB
     - 0.18 LSB
     - 0.21 LSB
     - 
     - model
   * - Largest INL, endpoint line
     - 0.13 LSB
     - 0.16 LSB
     - 0.22 LSB
     - 
     - model
   * - Missing codes
     - 0
     - 0
     - 0
     - 
     - model
   * - Model against transistors, eight levels
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 1 LSB
     - model and extracted

The crossings of the specification's ranges (slow and cold at 1.32 V, fast and
hot at 1.08 V, and each with the other end of the passives) were run once each
with no mismatch, as the README's verification section gives.

Power
-----

.. list-table::
   :header-rows: 1

   * - Supply
     - At 10 kS/s, tt
     - Source
   * - Analog (vdd): bias, reference buffer and divider, comparator, DAC charge, drivers
     - 1.61 uW
     - extracted, convert bench
   * - Control logic (vddd)
     - 1.40 uW
     - flow bench, typical Liberty, an estimate from set activities
   * - Control logic leakage
     - 40 nW
     - flow bench, typical Liberty
   * - Analog supply in power-down
     - 18 nW (14.9 nA)
     - extracted, sleep bench

Of the analog 1.61 uW, the bias takes 0.24 uW, the reference buffer 1.02 uW,
the divider 0.30 uW and the comparator 0.02 uW (226 fJ a decision and 2.9 nA
with its clock low). The logic's figure is the routed sar_control (200
cells, 3284 um2) at 500 kHz. Most of it is the clock, which runs through every idle cycle of the
frame.

Model
-----

The real-number model (model/pavoc_model.sv) takes its group capacitances,
the top and hold nodes' capacitance, the input pair's gate leakage, vrefp and
vcm, the reference's settling error at the decision instants, the
comparator's nominal offset, kick residue and noise, and the analog wake time
from block runs at each corner, and runs the real sar_control. The spectrum
below is the coherent record of a full-scale 251.5 Hz sine at 10,001.4 S/s,
with no window.

.. list-table::
   :header-rows: 1

   * - Block figure
     - tt
     - ss_cold
     - ff_hot
   * - DAC groups and dummy
     - 2.034 pF
     - 2.220 pF
     - 1.849 pF
   * - Top-plate node, whole
     - 2.142 pF
     - 2.331 pF
     - 1.954 pF
   * - Hold node, whole
     - 2.144 pF
     - 2.353 pF
     - 1.935 pF
   * - Analog wake time, pd release to vrefp within 0.1 LSB
     - 19.0 us
     - 34.0 us
     - 10.5 us
   * - vrefp error at the MSB's decision, input at code 0
     - 0.216 mV
     - 0.002 mV
     - 0.541 mV
   * - vrefp error at the next trial's decision
     - 0.178 mV
     - -0.288 mV
     - 0.523 mV
   * - Comparator nominal offset
     - 0.246 mV
     - 0.175 mV
     - 0.458 mV
   * - Comparator noise, an estimate from .noise
     - 141 uV
     - 148 uV
     - 183 uV

.. image:: spectrum.png
   :width: 80 %

.. image:: linearity.png
   :width: 80 %

Wake and matching
-----------------

The wake bench sleeps the macro with the clock stopped, releases pd at
170 us with start held, and takes the first valid code at the centre of code
255. The model's block run puts vrefp within 0.1 LSB of its final value
19.0 us after pd_a falls at tt and 34.0 us at ss_cold, inside the 52 us of the
wake count.

.. image:: wake.png
   :width: 80 %

.. image:: offset.png
   :width: 80 %

Control logic
-------------

sar_control is hardened on sg13g2_stdcell by the kit's stock OpenROAD flow at
500 kHz, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a
5 % derate. The routed design has no routing or design-rule violation, and
its worst slack is 0.113 ns. The comparator
clock comes from the clock gate sg13g2_lgcp_1 on the inverted clock, so it is
high only in the low half of each evaluating cycle.

Layout of the DAC array
-----------------------

The array is 256 cap_cmim units of 2.2 by 2.2 um in a 16 by 16 common-centroid
map inside a ring of 68 dummy units with both plates on vss, 6543 um2 in all
(signoff's LVS figure). Each group's bottom plates leave on a Metal3 bus of its
own under a Metal4 plane on vss, and the top plates are joined by TopMetal1
straps along the columns only. layout/dac_array.tcl draws it in Magic, and
`make plots` draws the picture below from the built GDS.

.. image:: dac_array.png
   :width: 60 %

Layout of the comparator
------------------------

The comparator is drawn by layout/comparator.tcl in Magic from the kit's
device generators, 21.7 by 37.1 um (805 um2, signoff's LVS figure). The
input pair (5u/2u a device) is split into four fingers a device in two rows,
ABBA over BAAB, with a dummy finger at each row end, in an n-well of its own
inside a vdd tie ring and a vss guard ring. The inputs leave the gates on
Metal5, away from the pair's drain and tail tracks. The two halves are mirror
images about the vertical axis, and the tail capacitor sits on the axis. Each
dummy lies under one Metal1 plate on vdd, from gate contact to gate contact.
The extracted wiring (signoff's extraction in the CI run of 461adf2) adds 7.14
and 7.10 fF to inp and inm. comparator.toml checks the layout with the kit's
DRC deck and LVS, and holds the decision at half an LSB within 200 ns at
every corner and crossing on the extracted comparator, loaded by the DAC
array and hold_cap.

.. image:: comparator.png
   :width: 40 %
