# pavoc

pavoc is an 8-bit successive-approximation ADC macro for IHP SG13G2. It converts 0 to 0.8 V at 10 kS/s from a 1.2 V supply (1.08 to 1.32 V, 0 to 70 C) in under 8 uW, and sleeps between bursts. It serves the biopotential channel of a wearable or implantable monitor.

The input is sampled on the bottom plates of a binary-weighted DAC of 256 cap_cmim units while the top plate is held at the 0.4 V common mode. A PMOS-input double-tail dynamic latched comparator compares the top plate, once per bit, with a copy of the common mode that a second switch samples onto a matched capacitor at the same instant. Both comparator inputs are then equal floating nodes, so kickback, switch injection and gate leakage act on them alike. A two-stage Miller buffer with a class-AB output lifts the chip's 0.5 V reference to the 0.8 V full scale through an rhigh divider whose 0.4 V tap is the common mode, and a beta-multiplier current reference biases it. The output's PMOS gate follows the NMOS gate through a capacitor during a conversion, so a trial's charge turns the source on and the sink off together, and the capacitor is set again from the bias while cm is high. One SystemVerilog module, sar_control, runs the conversion and the power-down and wake sequence.

```
 vin ──1k── dac_switch x9 ── dac_array (256 units) ── top ───────────► comparator inp
              ▲    ▲ vrefp                             │                      │
              │    │                             cm_switch ── vcm             │ out
              │    │                                   │       ▲              │
              │    │                    hold_cap ── hold ──────┼────► comparator inm
              │    │                                           │              │
              │  ref_buffer ◄── fb 0.5 V ── ref_divider ───────┘              │
              │    ▲ vref_in 0.5 V, ibias ◄── bias_ref                        ▼
              └── smp, dac[7:0], cm, comp_clk, pd_a ◄──────────── sar_control ◄── clk start pd rst_n
                                                                      └──► data[7:0] valid ready
```

## Results

Every figure below comes from `signoff run` on signoff/pavoc.toml, signoff/dac_array.toml and signoff/comparator.toml as `.ci/run` ran them on a clean clone of commit c58c3a3 on 2026-12-26, with an empty HOME and shared/ beside the clone. The run took 1679 s on 8 cores and ended with SIGNOFF PASS for the three configurations. The DAC array and the comparator in that run are extracted from their drawn layouts (Magic, capacitance only); every other cell is simulated from its schematic with estimated wire loads. Figures marked model come from the real-number model with its parameters from that run's block runs at the same corner.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| levels_typical: largest code error of eight levels | 0 LSB at tt | 0 | | | met |
| levels: largest code error of eight levels | 1 LSB | 0 | 0 | 0 | met |
| max_residue_error_lsb, eight levels before the LSB decision (design figure, aim 0.35) | | 0.049 | 0.055 | 0.173 | |
| midscale_error_lsb, codes 127 and 128 (design figure) | | 0 | 0 | 0 | |
| step_error_lsb, full-scale step up 24 cycles after a conversion of code 0 (design figure) | | 0 | 0 | 0 | |
| kick_128_mv, kick_255_mv (design figures, budget line 0.2 mV, aim 0.4 mV) | | 0.32, 1.17 | 0.20, 0.78 | 0.35, 1.35 | open (pending) |
| vrefp_excursion_mv, 5 us after a conversion, the full-scale step included (design figure) | | 411 | 201 | 444 | |
| top_min_v, lowest top plate (design figure, aim -0.1 V) | | -0.219 V | -0.229 V | -0.209 V | open (pending) |
| active_power at 10 kS/s | 8 uW at tt | 1.61 uW | 0.93 uW | 3.37 uW | met |
| comparator_offset, sigma of 40 samples, extracted comparator | 2 mV | 1.173 mV | | | met |
| comparator_offset_stretch | 1.2 mV | 1.173 mV | | | met (stretch) |
| comparator_decision, at 1.56 mV from the comparator clock, extracted comparator (comparator.toml, own limit; 178.1 ns at the crossing ss_cold_bcs) | 200 ns | 113.7 ns | 185.3 ns | 83.9 ns | met |
| dac_major_carry, worst of 30 samples, extracted array | 0.5 LSB | 0.149 LSB | | | met |
| wake_time, pd release to the first valid code (aim 70 us) | 100 us | 91.0 us | 91.0 us | 91.0 us | met (aim pending) |
| sleep_current, analog supply | 300 nA | 14.9 nA | 1.5 nA | 167.6 nA | met |
| buffer_phase_margin, smallest of four load states, loop loaded on both sides | 60 deg | 76.4 deg | 81.6 deg | 69.2 deg | met |
| buffer_phase_margin_supply, worst of both supply ends | 60 deg | | 81.6 deg | 68.8 deg | met |
| loop_gain_db, smallest of four load states (design figure) | | 64.8 dB | 64.5 dB | 64.0 dB | |
| bias_startup, to within 5 % | 20 us | 8.04 us | 17.61 us | 3.51 us | met |
| bias_startup_supply, worst of both supply ends | 20 us | | 17.61 us | 4.92 us | met |
| vrefp error at the decision after the trial that follows a rejected MSB, block run (design figure, aim 0.31 mV) | | 0.18 mV | -0.29 mV | 0.52 mV | open at ff_hot (pending) |
| model_sndr, 4096 samples, 103 cycles at 251.5 Hz (model) | 45 dB | 49.60 dB | 49.54 dB | 49.36 dB | met |
| model_sndr_stretch (model) | 48 dB | 49.60 dB | 49.54 dB | 49.36 dB | met |
| model_sndr_supply, worst of both supply ends (model) | 45 dB | | 49.54 dB | 49.36 dB | met |
| enob, sfdr_db (model, design figures) | | 7.95, 68.5 dB | 7.94, 68.3 dB | 7.91, 67.8 dB | |
| dnl_max_lsb, inl_max_lsb, missing codes, ramp of 8192 samples (model, design figures) | | 0.18, 0.13, 0 | 0.18, 0.16, 0 | 0.21, 0.22, 0 | |
| hold_match_pct, hold node against the top-plate node with the comparator and cm_switch (model's block run, design figure, within 2 %) | | 0.06 % | 0.93 % | -0.98 % | |
| model_agreement, eight levels of the convert bench on the model and on the transistors | 1 LSB | 0 | 0 | 0 | met |
| logic_bench, failed checks (Icarus, around the model) | 0 | 0 | | | met |
| logic_reset, unknown outputs after reset (Icarus) | 0 | 0 | | | met |
| flow_slack, worst setup or hold slack, slow and fast corners with a 5 % derate | 0 ns | 0.113 ns | | | met |
| flow_violations, routed | 0 | 0 | | | met |
| logic_leakage, typical Liberty | reported | 39.7 nW | | | reported |
| DAC array: DRC errors, LVS, area | 0, match | 0, match, 6543 um2 | | | met |
| comparator: DRC errors, LVS, area | 0, match | 0, match, 805 um2 | | | met |

The power at ss_cold and ff_hot is printed by the same bench; the row holds at tt only. The codes of the eight levels (0, 36, 73, 109, 146, 182, 219, 255) and of 127 and 128 came out exactly at every corner, on the transistors, and the eight levels also on the model, and so did the full-scale step. The five planted faults were caught. The drawn comparator has a nominal offset of 0.25, 0.17 and 0.46 mV at tt, ss_cold and ff_hot (the model's block runs), against a few uV on its schematic, from what is left of the layout's asymmetry (design notes, Comparator layout). The Metal1 over the comparator's dummies has changed since that run (design notes, Metal1 beside the dummies). The clean-clone CI run of 461adf2 on 2026-12-27 gave SIGNOFF PASS for the three configurations and the figures above to their printed digits, except max_residue_error_lsb 0.050 at tt and 0.171 at ff_hot, sfdr_db 68.6 and 68.5 dB at tt and ss_cold, inl_max_lsb 0.15 at ss_cold, comparator_decision 185.4 ns at ss_cold and 178.2 ns at ss_cold_bcs, and the comparator's nominal offset 0.18 mV at ss_cold. That run took 3413 s and 239 CPU minutes of user time on another machine of 8 cores, where each run of a bench took 1.7 to 2.4 times as long as in the table of run times (convert 2186 to 2237 s a corner, offset 28 to 34 s a sample), so a machine of 2 cores of that speed would need about two hours. The open items, each with its reason, are in signoff/pending, which `make test` prints. The shortest start spacing for a full-scale step, the steps and codes decks, the crossings and the comparator over ten seeds come from runs outside CI with the limited copy of PSP (Simulations outside the sign-off, Crossings, Steps, codes and spacing, The comparator alone).

### Power

The analog power at tt is split from buffer_loop's operating point in the tracking state (bias and divider on supplies of their own) and convert's frame at 10 kS/s, both in the CI run above. The logic figure is the flow bench's estimate from set activities at the typical Liberty.

| part | current at tt | power at tt |
|---|---|---|
| bias_ref | 0.20 uA | 0.24 uW |
| ref_buffer: first stage (0.2 uA) and output stage's sink (0.65 uA) | 0.85 uA | 1.02 uW |
| ref_divider | 0.25 uA | 0.30 uW |
| comparator: 226 fJ a decision at 80,000 decisions a second, and 2.9 nA with its clock low (offset bench, extracted) | | 0.02 uW |
| switches, DAC charge and the kit drivers (the rest of convert's figure) | | 0.03 uW |
| analog in all (convert) | | 1.61 uW |
| sar_control at 500 kHz (flow estimate, 200 cells) | | 1.40 uW |

The class-A reference took 4.69 uW, of which its output stage's 3.3 uA was most.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | analog supply, 1.08 to 1.32 V |
| vddd, vssd | supply | control logic supply, same level |
| vin | input | 0 to 0.8 V, from a source of up to 1 kOhm |
| vref_in | input | 0.5 V chip reference, gate load only |
| clk | input | 500 kHz; may be stopped while pd is high |
| rst_n | input | reset, asynchronous assert, held low at power-up unless pd is high |
| start | input | conversion request, sampled on the rising edge of clk |
| pd | input | power-down, high sleeps; acts without a clock |
| data[7:0] | output | last code, held through sleep |
| valid | output | high for one cycle when data is new |
| ready | output | high once the wake time has elapsed |

A conversion takes 17 clock cycles. The rising edge that takes start opens the common-mode switches (the sampling instant) and sets the MSB trial, which the input gates release half a cycle later. Each bit takes two cycles: the trial is set on a rising edge and the comparator evaluates in the low half of the next cycle, so vrefp has 3 us to recover from each trial (4 us from the MSB). The edge that ends a conversion closes the common-mode switches while the bottom plates still hold the final code, and the input gates take them back to vin half a cycle later. A start that arrives during a conversion is ignored, so starts must be at least 18 cycles apart, and at least 24 cycles apart for a full-scale step between two samples to convert within 1 LSB. The code is cleared only by the first clock edge in power-down and replaced by the MSB trial at the next sampling edge. After pd falls, or rst_n rises with pd low, ready rises after 2 synchroniser cycles and 26 wake cycles (56 us in all), which hold the slowest analog wake time over the corners and crossings (34.0 us) and half of it again. A start that arrives earlier waits for ready. pd raised during a conversion abandons it, and no valid follows. pd or rst_n closes the common-mode switches at once but leaves the code on the bottom plates until a clock edge, so the plates follow vrefp down with the buffer.

## Building and testing

The project needs these tools, all on the chip machine image:

- `signoff`, the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.
- ngspice 45 with d_cosim and `vlnggen`, Verilator, Icarus Verilog, xschem, Magic, and the IHP SG13G2 kit (ihp-sg13g2 0.3.0) under `$PDK_ROOT`, whose standard-cell Verilog gives sar_control its clock gate.
- openvaf-r, which builds the copies of the kit's PSP model (Simulations outside the sign-off).
- OpenROAD with Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`, for the control logic's flow.
- Python 3 with numpy, for the model bench's spectrum and code density.

`make` netlists the leaf cells from cells/, builds the Verilator library of sar_control, draws the DAC array and the comparator (`make layout`, GDS in build/gds/), then converts the eight levels at the typical corner on the transistors and on the model. It says what convert runs and about how long (16 minutes on a fresh clone here), and ends with a table of each input, its code on the transistors and on the model, and the ideal code, followed by the rows that the run judged. `make flow` takes sar_control through the kit's stock OpenROAD flow in build/flow and prints its slack, violations, leakage and power. `make plots` draws the datasheet's pictures from a finished signoff run (`PLOT_RUN`, default build/signoff/pavoc) into doc/, installing matplotlib from the registry into build/plot_env; CI does not run it.

`make test` is the test command: the project's own checks (`make check`: the decks of many conversions against their generator, the netlists of comparator, dac_switch, cm_switch, hold_cap, bias_ref, ref_buffer and ref_divider against the device lists in tests/cases/, Verilator lint, the sar_control testbench in Icarus around the model, reset and pd on and between clock edges on the RTL and on pavoc_logic alone in ngspice, the known-answer cases of the benches' and the model bench's measurements, and the comparator alone through 50 decisions at three corners with the limited copy of PSP), then `signoff run` on each configuration in signoff/, then the reset and pd edge cases on the routed netlist that the flow bench leaves (`make logic_gates`), then the open items. `.ci/run` installs what CI needs and calls `make test`.

One bench at one corner runs with `signoff sim signoff/pavoc.toml BENCH --corner tt`. The targets below run benches outside CI, one bench at one corner in each run folder and one ngspice thread each, seven side by side (`RUN_JOBS`), with the limited copy of PSP unless said otherwise. Each run's log in build/ records its exit status, time, commit and kit.

| target | runs | results |
|---|---|---|
| `make crossings` | offset, buffer_loop, bias_start, wake, convert and the model bench at the four crossings | build/crossings/results.md |
| `make robustness` | the steps, codes and spacing decks at every corner and crossing, and the comparator alone over ten seeds, side by side | build/crossings/robustness.md, comparator_seeds.txt |
| `make steps`, `make codes`, `make spacing`, `make comparator_seeds` | each of those alone | the same |
| `make equality` | every bench of pavoc.toml at tt, and convert, wake and the model bench at ss_cold and ff_hot, with the kit's build and with the limited copy | build/equality/results.md |
| `make settings` | convert, sleep and offset with one simulator setting changed, against the same benches as they stand | build/crossings/settings.md |
| `make diagnostic` | the comparator alone at ff_hot with the kit's build, the diagnostic copy and the control copy of PSP | on the terminal |
| `make limited` | builds the limited copy of PSP into build/kit_limited | |

## Verification

The benches are plain ngspice decks in benches/. Each drives vin through 1 kOhm, the clock and control inputs with 5 ns edges through a source resistance, and vref_in from the corner's vref through 10 kOhm, and ramps the supplies from 0 V so that the circuit powers up with rst_n low. Run times are wall-clock seconds of one ngspice thread in the CI run above.

The CPU minutes are the sums of the wall-clock times of the runs in the CI run above, each of one ngspice or Icarus thread (the flow's on 2 cores), read from their run folders. While that CI run went, ten ngspice runs of make robustness and make crossings shared the 8 cores at the lowest scheduling priority. The sign-off runs took about 108 CPU minutes in all, and the whole `.ci/run`, with the build and `make check`, 117 CPU minutes of user and system time (/usr/bin/time), so a machine of 2 cores needs about 60 minutes. In `make check` the comparator alone through 50 decisions took 15 to 17 s at each of tt, ss_cold and ff_hot, side by side with the limited copy.

| bench | what it runs | runs | time a run | CPU minutes |
|---|---|---|---|---|
| convert | whole ADC with sar_control through d_cosim: reset, wake, code 0, a full-scale step to code 255 24 cycles later, then every 38 us the levels downwards from 255 with 128 and 127 among them, the last (code 36) alone in a 100 us frame at 10 kS/s for the power (552 us); then its own block runs and the eight levels on the model | 3 corners | 978 to 1035 s | 50.7 |
| model | block runs at the corner, then the model on the sine and the ramp in Icarus | 3 corners and both supply ends of ss_cold and ff_hot | 136 to 160 s | 17.0 |
| wake | whole ADC: sleep with the clock stopped, then pd release with start held, at the centre of code 255 | 3 corners | 304 to 329 s | 15.9 |
| offset | extracted comparator on the real DAC and hold loads, successive-approximation search in one transient, with kickback and decision time | 40 samples | 16 to 19 s | 11.5 |
| faults | the rows of the three planted faults at every corner | 3 | 283 s in all | 4.7 |
| sleep | whole ADC in power-down, supply current averaged over 40 us of a transient | 3 corners | 67 to 82 s | 3.7 |
| comparator.toml | DRC, LVS, extraction and comparator_decision of the drawn comparator at seven corners, with its fault | 1 | 16 to 22 s a corner, about 30 s for the rest | 2.6 |
| flow | sar_control through the stock OpenROAD flow on 2 cores, then its timing, checks and power | 1 | 68 s | 1.1 |
| bias_start | bias_ref from pd release against a copy held on by nodeset | 3 corners and both supply ends | 3 s | 0.3 |
| buffer_loop | loop gain of buffer, divider and load in four states, by double injection at the amplifier's input, and the current split in the tracking state | 3 corners and both supply ends | 1 to 2 s | 0.2 |
| dac_dnl | dac_array alone, group capacitances by AC current, DNL at the major carries | 30 samples | under 1 s | 0.1 |
| logic | sar_control testbench in Icarus around the model (256 checks) | 1 | under 1 s | 0 |
| dac_array.toml | DRC, LVS, extraction and dac_major_carry of the drawn array, with its fault | 1 | about 12 s in all | 0.2 |

The benches' own measurements (the offset search and its decision time, the DNL arithmetic, the code read-out that convert and wake share, the wake bench's first valid code, convert's residue errors, kicks, step error, vrefp excursion and lowest top plate, the steps deck's read-out of fourteen conversions and its lowest top plate, and buffer_loop's margin by double injection) are checked by `tests/bench_cases.py` against the cases in tests/cases/. Each case runs its bench at the typical corner with stand-ins for the comparator, the DAC array or the whole macro, and names the figures the bench must print, or must leave out for a broken input. A case that fails and is listed in tests/known_misses is printed without failing the check. Each analysis of a case stops after 500,000 points (ngspice's stop after), and a case that stops there fails; the per-case time-out of 1200 s only ends a run that hangs. The whole-circuit case reset_on_edge takes 420 to 430 s on one core of this project's 8-core machine (runs of ecd743c and d3bfb9d by hand). The steps deck's cases run a stand-in macro whose fourteen codes are given: all right, the input below the range read as 1, the step up and the step down read in swapped order, the first conversion without a valid, and dips of the top plate in both orders with a deeper one before the first sample, which the deck leaves out. The codes deck, written by the same generator with its read-out, has no cases of its own. buffer_loop's cases run a linear stand-in, a two-pole amplifier driving a divider whose tap drives an 8 nF input, whose margin of 45.28 deg follows from its three poles; the bench reads 45.27 deg, and the former break at the amplifier's input, kept as a deck of its own in tests/cases, reads 69.94 deg, the margin without the input's pole.

The convert bench takes about 16 minutes a corner against the plan's 6-minute budget, since every transistor of the nine dac_switch cells and the kit buffers is simulated with PSP models. The faults check reruns the row of each planted fault at every corner and took 283 s: tests/faults/startup_open.patch disconnects the start-up device of bias_ref and fails bias_startup, tests/faults/groups_swapped.patch draws the array with the b6 and b5 groups exchanged and fails model_sndr, and tests/faults/ready_one_cycle_late.patch raises the wake count by one cycle and fails logic_bench. signoff/dac_array.toml checks the drawn array in the same CI run: the kit's KLayout DRC deck (0 errors, 6 s), LVS against the schematic with its ring of dummies (match), Magic's capacitance extraction, and dac_major_carry over 30 samples on the extracted array (worst 0.149 LSB). Its planted fault tests/faults/unit_on_wrong_bus.patch joins one unit of the drawn array to the wrong group's bus, and LVS catches it.

signoff/comparator.toml checks the drawn comparator the same way: the kit's DRC deck, LVS against the schematic (the four dummy fingers, whose terminals are all on vdd, are dropped), Magic's capacitance extraction, and one row in the project's own limits (signoff/comparator.limits.toml), comparator_decision, the decision at half an LSB (1.56 mV) within 200 ns of the comparator clock at the three corners and the four crossings, from benches/offset.sp on the extracted comparator with the DAC array and hold_cap included as plain subcircuits, so that the array's checks run once. The specification's offset rows stay in pavoc.toml, whose offset bench runs its 40 samples on the extracted comparator. The planted fault tests/faults/input_finger_swapped.patch takes the gate of one inm finger from the inp bus, and LVS catches it.

Noise is simulated nowhere in a transient: the comparator's noise in the model is an estimate from .noise. Every cell but the DAC array and the comparator is simulated from its schematic with estimated wire loads; those two are extracted from their drawn layouts.

### Real-number model

model/pavoc_model.sv is a real-number model of pavoc_analog with the same ports, driven by the real sar_control. On the sampling edge it stores the input with the sampling noise referred to it, sqrt(kT (1/C_top + 1/C_hold)) divided by the top-plate attenuation. During a conversion the top plate follows from charge conservation over the group capacitances and the node's whole capacitance, with vrefp short of its settled value by the reference's settling error at the decision instant, scaled by the charge that the trial draws. The top plate and the hold node lose the input pair's gate leakage, the top plate takes the comparator's kick residue after each decision, and the comparator adds its nominal offset and Gaussian noise from fixed seeds. The reference settles from pd release with the analog wake time.

The model bench (benches/model.py sndr) takes every parameter from block runs at the corner, through the corner's header and netlist, in benches/blocks/ and benches/offset.sp:

| parameter | block run |
|---|---|
| group capacitances, dummy, whole top and hold nodes | AC runs of dac_array (the extracted array) and of the top and hold nodes with the comparator, cm_switch and wire loads |
| gate leakage of the top and hold nodes against the top plate's voltage | transient of the comparator and the open cm_switch, clocked as in a conversion, averaged over each 4 us period |
| vrefp, vcm, analog wake time | pavoc_analog from pd release, tracking |
| vrefp's settling error at the MSB's decision and at the next trial's | pavoc_analog through the MSB trial and the trial after it, with the input at code 0's centre |
| nominal offset, kick residue | benches/offset.sp without mismatch |
| comparator noise (an estimate) | .noise of the first stage held at an evaluation point, integrated to 1/(2 t_int), with t_int from a transient |

It then clocks sar_control at 1.99972 us, so that a 50-cycle frame gives 10,001.4 S/s and 4096 samples of a 251.5 Hz full-scale sine hold exactly 103 cycles, and prints sndr_db, enob and sfdr_db from the coherent record with no window, and dnl_max_lsb, inl_max_lsb and missing_codes from the code density of a slow ramp of 8192 samples. The convert bench (benches/model.py convert) runs benches/convert.sp on the transistors, then makes its own block runs at the corner, converts the same eight levels on the model, and prints code_diff_lsb, the largest difference, so the whole circuit converts the levels once for both rows. `tests/model_cases.py` checks the measurements: the model as an ideal quantizer reads 49.80 dB in the bench as built, the same record at exactly 10 kS/s 31.59 dB, half the amplitude 43.77 dB, and a short, unterminated, miscounted, non-numeric or out-of-range record, a wrong signal bin, and a parameter file with a name missing or given twice are refused. code_diff_lsb reads 3 with the worst level first or last and 2 from the model's side, and a level left out, a mid-rail code, a fraction or NaN is refused.

### Control logic

sar_control's comparator clock comes from the kit's clock gate sg13g2_lgcp_1 on the inverted clock with eval as its gate, which Icarus and Verilator simulate from the kit's Verilog. The logic testbench (tests/sar_control_tb.sv, run by `make logic`) drives sar_control around the model at the nominal parameters of tests/cases/model_nominal.par, which are the plan's design values typed in by hand (7.6 fF units, a 150 fF top-plate parasitic, vrefp 0.8 V, no leakage), not block runs. It checks the codes of twelve levels, eight decisions a conversion at their instants, valid, ready exactly 28 edges after each release, pd_a during a conversion, a start during wake, pd and reset in a conversion, asserted and released on a rising edge, on a falling edge and between edges, sleep with the clock stopped, and unknown outputs from reset on. tests/logic_modes.py runs the same mode changes on pavoc_logic alone in ngspice, with its kit buffers and d_cosim, and tests/sar_control_gates_tb.sv changes rst_n or pd in one assignment with the rising clock on the RTL (`make logic_edges`) and on the routed netlist (`make logic_gates`). In the whole-circuit co-simulation a reset that falls in one analog step with a rising clock edge is lost, because d_cosim drops the outputs of the first of two input changes replayed in one step; the case tests/cases/reset_on_edge shows it as a listed miss, and signoff/pending holds it as a tool item.

flow/ takes sar_control through the kit's stock OpenROAD flow (flow/run.sh, with flow/config.mk and flow/constraint.sdc) at 500 kHz, with CORNERS = slow fast, the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5 % derate. sg13g2_lgcp_1 is taken out of the platform's dont_use list. flow/report.tcl reads the routed design again with both corners and prints worst_slack_ns (setup and hold), violations (routing DRC, antenna, and max slew, capacitance and fanout at both corners) and the cell count and area. flow/power.tcl prints leakage_nw and logic_power_uw at the typical Liberty, the latter an estimate from set activities.

### Simulations outside the sign-off

Through OSDI the kit's PSP 103.6 takes its Newton iterates without limiting. In a fast edge of the comparator an iterate can put tens of volts across a device of its tail stack, every shorter retry is rejected, and a transient stops with a time step too small at an instant that moves with the stimulus. The sign-off keeps the kit's build, and its benches run through at every corner. For every other simulation, `make limited` builds a copy of the kit's PSP source (kit/psp103_limited.patch) whose Vgs, Vds and Vsb pass through ngspice's logarithmic limiting with a 2.0 V step, with openvaf-r for a generic target as the kit's own build is, into build/kit_limited. That folder is a view of the kit: its psp103.osdi is the copy's build, and every other file links to the kit under `$PDK_ROOT`.

To simulate the macro with it, set `PDK_ROOT` to the view for the run (`PDK_ROOT=$PWD/build/kit_limited signoff sim ...`, as the make targets below do), or put the view's psp103.osdi in place of the kit's line in your start-up file (`osdi <pavoc>/build/kit_limited/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi`). ngspice binds the model type psp103va to the first library that defines it, so the kit's line must go, not be followed by the copy's. ngspice reads a .spiceinit in the folder it runs in before SPICE_USERINIT_DIR, so run from a folder that has none, or whose .spiceinit is that file.

`make diagnostic` builds two more copies into views of their own, runs the comparator_steps deck of seed 1 at ff_hot with each and with the kit's build, and prints each stop. kit/psp103_diagnostic.patch prints every evaluation with a terminal beyond -0.5 V or 1.8 V and every current, charge or derivative that is not finite, and kit/psp103_half_current.patch halves the channel current, so its stop must move, which shows that the view's copy is the one loaded.

The limited copy was run beside the kit's build on every bench of pavoc.toml at tt, and on convert, wake and the model bench at ss_cold and ff_hot (`make equality`, started on 7733738; the later commits up to 4edbece, which some runs started on, changed only make targets, documents, the decks outside pavoc.toml, and the model bench's arguments, whose default is convert's deck). Where both finish, the figures are those of the kit's build within each bench's own numerical resolution. These runs were made on the class-A reference and the schematic comparator, and were not repeated on the class-AB reference or the drawn comparator. As in the sign-off then, the DAC array was extracted from its layout and every other cell simulated from its schematic, and the model bench's figures are the model's. Times are one ngspice thread, eight runs side by side.

| bench | corner | figures | equal to every printed digit | largest differences | seconds, kit's build / limited copy |
|---|---|---|---|---|---|
| convert | tt | 94 | 56 | every code, the power, code_diff_lsb and the lowest top plate equal; residue errors 0.0005 LSB, kick_255_mv 0.0002 mV | 910 / 936 |
| convert | ss_cold | 94 | 56 | codes and power equal; residue errors 0.0006 LSB, kicks 0.0005 mV; the block runs' nominal offset 3.1 against -1.7 uV, inside the offset search's 5 to 8 uV resolution | 862 / 902 |
| convert | ff_hot | 94 | 57 | codes and power equal; residue errors 0.0008 LSB, kicks 0.0002 mV | 915 / 918 |
| wake | tt, ss_cold, ff_hot | 6 each | all | none | 328 to 346 / 331 to 367 |
| model | tt, ss_cold, ff_hot | 177 each | 83 to 99 | sndr_db 0.021 dB, block parameters within their resolution: single 4 us leakage averages up to 41 pA, DNL and INL 0.03 LSB, which the kit's build moves as much with the supply 0.1 mV higher (design notes, Resolution of the model's block runs) | 200 to 216 / 210 to 230 |
| sleep | tt | 3 | all | none | 82 / 79 |
| offset, 40 samples | tt | 840 | 305 | sigma 1.333858 against 1.333555 mV; each sample's offset within 6.4 uV, under its search's resolution of 7.8 uV | 525 / 568 |
| dac_dnl | tt | 120 | all | none | 10 / 8 |
| buffer_loop | tt | 69 | 66 | the crossover frequency in its seventh digit | 9 / 8 |
| bias_start | tt | 18 | 14 | settle_us equal; the residual error at the end, 1e-7 of the current | 14 / 13 |

convert at ff_hot exits 1 with either build because `signoff sim --corner` judges active_power, a row of tt alone, at ff_hot (9.45 uW). logic and flow run no transistor model.

### Simulator settings

No option that loads every node is taken. Each setting that a bench takes was run against ngspice's own value, or a tighter one for a tolerance, at tt and ss_cold with the limited copy (`make settings`, on 4edbece with uncommitted make targets and documents, 8c0fe61 and 1f0221d), and compared with the same bench as it stands on the limited copy, with the array extracted and the other cells from their schematics. The bound is: the same codes, residue errors within 0.05 LSB, kicks within 0.1 mV and power within 1 %. These runs, too, were made on the class-A reference and the schematic comparator, and not repeated on the class-AB reference or the drawn comparator.

| setting | bench | run against | result | seconds, tt and ss_cold (as it stands: 936 and 902 for convert) |
|---|---|---|---|---|
| gear integration | every bench | trapezoidal | within the bound: residue errors +0.026 and -0.044 LSB at most, kicks 0.005 mV, power 0.004 % | 726, 716 |
| reltol 1e-4 | every bench | ngspice's 1e-3 | codes up to 4 off, so the tolerance is needed | 575, 565 |
| reltol 1e-4 | every bench | 1e-5 | within the bound: residue errors 0.003 LSB, kicks 0.004 mV, power 0.001 % | 1907, 1862 |
| 20 ns maximum step | convert | ngspice's default, the 10 ns print step | codes, kicks (0.003 mV) and power equal, residue errors +0.058 LSB at tt and -0.033 at ss_cold: over the bound at tt, listed as convert_max_step | 1060, 1018 |
| 100 ns maximum step | sleep | the default, 10 ns | sleep current within 0.013 % | 118, 109 (74, 65 as it stands) |
| reltol 1e-5, trtol 1, 20 ns step | offset | reltol 1e-6 and the default 5 ns step | nominal offset within 1.3 uV (resolution 5 to 8 uV), decision time within 0.07 ns | 23, 23 (14, 14 as it stands) |
| 10 ns maximum step | wake | | ngspice's default for its 10 ns print step, so no setting | |

convert keeps its 20 ns step because with the kit's build the default step stopped it with a time step too small at tt (138.09 us) and ss_cold (44.12 us), while ff_hot ran through (signoff sim on 1f0221d). Two more steps were tried at tt (signoff sim on 6a99064): the largest residue error was 0.047 LSB at 20 ns, 0.073 at 15 ns, 0.105 at the default 10 ns and 0.023 at 5 ns, so it scatters by up to 0.09 LSB with the step, with no trend. Against the 5 ns run the 20 ns step moves no residue error by more than 0.032 LSB. A 15 ns step also ran through with the kit's build at tt, ss_cold and ff_hot, with the codes, kicks and power of 20 ns.

### Crossings

`make crossings` ran each bench of the table once, with no mismatch and the DAC array and the comparator extracted, at the crossings that the specification's ranges allow, with the limited copy of PSP: wake and convert at ff_hot_low and ff_hot_wcs on 180a1d7, convert at ss_cold_high and ss_cold_bcs and every other bench on edc58b4, each with uncommitted documents. Between those commits the circuit did not change, only the leakage and trial block runs, whose first runs at ss_cold_high and ss_cold_bcs found no operating point (design notes, Block runs of the model with the larger comparator). The trial block run's longer tracking of c58c3a3 is not in these runs. Every run went to its end and every row that they judged was met.

| bench | figure | ss_cold_high (ss, 1.32 V, 0 C, wcs) | ff_hot_low (ff, 1.08 V, 70 C, bcs) | ss_cold_bcs (ss, 1.08 V, 0 C, bcs) | ff_hot_wcs (ff, 1.32 V, 70 C, wcs) |
|---|---|---|---|---|---|
| offset | nominal offset | 0.197 mV | 0.374 mV | 0.190 mV | 0.449 mV |
| offset | decision time at 1.56 mV | 106.0 ns | 118.3 ns | 178.1 ns | 88.3 ns |
| buffer_loop | phase margin, worst load state, loaded on both sides | 81.7 deg | 68.8 deg | 71.6 deg | 80.1 deg |
| buffer_loop | loop gain | 65.9 dB | 62.4 dB | 63.9 dB | 64.7 dB |
| bias_start | start-up to within 5 % | 13.26 us | 4.92 us | 9.85 us | 5.56 us |
| wake | pd release to the first valid code (code 255) | 91.0 us | 91.0 us | 91.0 us | 91.0 us |
| convert | largest code error of eight levels | 0 LSB | 0 LSB | 0 LSB | 0 LSB |
| convert | step_error_lsb, full-scale step up at 24 cycles | 0 | 0 | 0 | 0 |
| convert | max_residue_error_lsb | 0.074 | 0.107 | 0.124 | 0.254 |
| convert | kick_128_mv, kick_255_mv | 0.41, 1.63 | 0.22, 0.84 | 0.18, 0.68 | 0.39, 1.54 |
| convert | vrefp_excursion_mv | 400 | 398 | 193 | 446 |
| convert | top_min_v | -0.236 V | -0.202 V | -0.217 V | -0.219 V |
| convert | analog power at 10 kS/s | 1.23 uW | 2.53 uW | 1.52 uW | 2.17 uW |
| convert | code_diff_lsb, model against transistors | 0 | 0 | 0 | 0 |
| model | sndr_db (model) | 49.57 dB | 49.38 dB | 49.46 dB | 49.44 dB |
| model | dnl_max_lsb, inl_max_lsb (model) | 0.24, 0.22 | 0.23, 0.20 | 0.26, 0.20 | 0.31, 0.22 |
| model's block runs | analog wake time, pd_a release to vrefp within 0.1 LSB | 29.7 us | 12.0 us | 16.9 us | 17.3 us |
| model's block runs | vrefp error at the MSB's and the next trial's decision | 0.27, 0.21 mV | 0.20, 0.21 mV | 0.02, 0.00 mV | 0.93, 0.54 mV |
| model's block runs | hold_match_pct | 0.91 % | -0.98 % | -0.98 % | 0.93 % |

Run times of one ngspice thread, ten runs side by side on 8 cores: offset 22 to 29 s, buffer_loop 8 to 10 s, bias_start 10 to 11 s, wake 440 to 487 s, convert 1279 to 1341 s, model 273 to 302 s (each with both supply ends of its corner). convert at ss_cold_bcs, which stopped with the kit's build on the schematic comparator (convert_step_ss_cold_bcs), ran through. make writes the same table, with each run's exit status, time and commit, to build/crossings/results.md.

### Steps, codes and spacing

`make robustness`'s runs (the steps, codes and spacing decks at every corner and crossing, and the comparator alone over ten seeds) ran with the limited copy, no mismatch and the array and the comparator extracted, eight to ten side by side, and every run went to its end. Each deck converts from reset with convert's 20 ns step, and every input is set while the conversion before it cycles, so that a step reaches the plates when the conversion ends.

- The steps deck (benches/steps.sp, written by benches/codes.py) converts fourteen inputs 24 cycles apart, the datasheet's spacing for a full-scale step: code centres with full-scale steps both ways (0, 255, 0), inputs 0.1 V beyond both ends of the range (0.9 V and -0.1 V, which must give 255 and 0) between full-scale codes, the mid-scale codes, and 8, 243, 36 and 219.
- The codes deck (benches/codes.sp) converts sixteen codes drawn with numpy.random.default_rng(1), 121 131 193 243 8 36 210 242 63 79 222 108 69 211 65 104, 24 cycles apart.
- The spacing deck (benches/spacing.sp) converts the centres of codes 0 and 255 in turn, with a full-scale step up and a step down at each of 34, 30, 27, 24, 22, 20 and 18 cycles between starts, and prints each code's error and the shortest spacing from which every longer one converts both steps within 1 LSB.

| deck, figure | tt | ss_cold | ff_hot | ss_cold_high | ff_hot_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| steps, codes not exact of 14 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| steps, lowest top plate | -0.305 V | -0.320 V | -0.289 V | -0.319 V | -0.308 V | -0.321 V | -0.301 V |
| codes, codes one high of 16 | 2 (8, 36) | 2 (8, 36) | 6 (8, 36, 108, 69, 65, 104) | 2 (8, 36) | 7 (131, 8, 36, 108, 69, 65, 104) | 6 (8, 36, 108, 69, 65, 104) | 3 (8, 36, 65) |
| codes, lowest top plate | -0.190 V | -0.198 V | -0.180 V | -0.204 V | -0.173 V | -0.187 V | -0.189 V |
| spacing, step up error at 34, 30, 27 and 24 cycles | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| spacing, step up error at 22 cycles | 0 | 12 | 0 | 0 | 0 | 0 | 1 |
| spacing, step up error at 20 cycles | 0 | 101 | 0 | 0 | 0 | 17 | 0 |
| spacing, step up error at 18 cycles | 56 | 186 | 0 | 25 | 50 | 187 | 0 |
| spacing, shortest spacing in cycles | 20 | 24 | 18 | 20 | 20 | 22 | 18 |
| run times: steps, codes, spacing | 1468, 1726, 2346 s | 1455, 1714, 2310 s | 1593, 1703, 2159 s | 1636, 1789, 2161 s | 1533, 1635, 2090 s | 2111, 1628, 2085 s | 2242, 1692, 1401 s |

Every step down converted exactly, and at the datasheet's 24 cycles every step up too. The codes deck ran on 180a1d7, the steps deck on 180a1d7 at tt, ss_cold, ff_hot and ss_cold_high, on 62563bc at ff_hot_low and on edc58b4 at ss_cold_bcs and ff_hot_wcs, and the spacing deck on edc58b4, each with uncommitted documents; between those commits the circuit and the decks did not change. The codes read one high are listed in signoff/pending (codes_one_high), and the lowest top plate (top_plate_dip). make writes the table to build/crossings/robustness.md.

### The comparator alone

`make comparator_seeds` drives the comparator alone, extracted from its layout, with its inputs through 2 kOhm onto 3 pF and its clock through a kit buffer as in the macro, through 200 decisions at overdrives drawn from 0.2 to 60 mV, log-uniform with a random sign, by benches/comparator_steps.py for each of the seeds 1 to 10. With the limited copy all 70 runs, ten seeds at seven corners and crossings, ran their 402 us through, in 60 to 99 s each and 85 CPU minutes in all (on edc58b4 and c58c3a3 with uncommitted documents; the comparator has not changed since 180a1d7). make check runs a deck of 50 decisions drawn with seed 1 at tt, ss_cold and ff_hot side by side with the limited copy.

## Tree

| folder | contents |
|---|---|
| cells/ | leaf cells as wired xschem schematics |
| layout/ | the Magic Tcl scripts of the DAC array and the comparator, and the scripts that draw their pictures |
| spice/ | the hand-written level above the leaves (pavoc.spice) and the estimated wire loads |
| rtl/ | sar_control, the d_cosim wrapper, and the Verilator settings for the kit's cell models |
| model/ | the real-number model of the analog part |
| kit/ | patches of the kit's PSP 103.6 source: the iterate-limited copy, the diagnostic copy and its control |
| flow/ | the OpenROAD flow script of sar_control, its constraints and reports |
| benches/ | ngspice decks, one a bench, the model bench and its testbench, the model's block runs in benches/blocks/, and the generators of the decks of many conversions and of the comparator's steps |
| signoff/ | the configurations (pavoc.toml for the macro, dac_array.toml and comparator.toml for the drawn blocks, with the comparator's own limits), the copied locked limits, the open items, and in signoff/crossings/ the configuration of the crossing corners with its table script |
| tests/ | the sar_control testbench, planted faults (tests/faults/), test inputs (tests/cases/) and outside files (tests/fixtures/) |
| doc/ | datasheet, design review, design notes, the plot script and its pictures |
