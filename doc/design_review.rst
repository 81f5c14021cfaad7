Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand with the kit's
model files and reported only faults that they could show. A second reading of
the plan and the specification added the cases S1 to S5, which were checked by
simulation as each part was built. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - vcm as a live divider tap (400 kOhm on a 2 pF decoupling capacitor)
       and the comparator reference while the top plate floats. The MSB trial
       draws 0.39 pC from vrefp, vcm follows by -39 mV and settles 2.8 mV low,
       and kickback bleeds off vcm but not off the top plate (-4.5 mV at tt,
       -6 mV at ss_cold), so codes 127 and 128 read one code off.
     - high
     - cm_switch samples vcm onto hold_cap, matched to the top-plate node,
       on the edge that opens the top plate. vcm has no decoupling.
     - convert at every corner (levels, levels_typical, midscale_error_lsb);
       offset prints kickback_mv
   * - R2
     - Gate leakage of the 30 um2 PMOS input pair discharges the floating top
       plate by 1 to 2 mV at tt and 7 to 14 mV at ff_hot in a conversion while
       the divider holds the other input.
     - high
     - Both comparator inputs are held floating nodes, so leakage at equal
       gate voltages is common mode.
     - convert at ff_hot (levels)
   * - R3
     - bias_start timed the reference to 95 % of the designed 100 nA, which
       ss_cold (68 nA) never reaches and ff_hot (168 nA) passes before
       start-up is shown.
     - high
     - The target is the current that the same deck finds at that corner
       with the loop forced on.
     - bias_start at every corner; the planted fault startup_open
   * - R4
     - Wake was counted only from a falling pd, so after a reset with pd low
       ready never rose or the first frame sampled an unbiased reference.
     - medium
     - Reset release with pd low enters the same wake count as a pd fall. pd
       raised during a conversion abandons it.
     - convert starts from reset; wake starts from pd; tests/sar_control_tb.sv
   * - R5
     - The typical error budget summed to 2.48 mV against the 1.56 mV half
       LSB, and the comparator sees only 0.85 of the margin.
     - medium
     - Budget re-split to 1.25 mV (offset, injection and kickback 0.2 mV each,
       0.1 LSB settling, 0.03 % gain error, 0.1 mV leakage).
     - convert at tt (levels_typical); buffer_loop prints loop_gain_db
   * - R6
     - The buffer could not settle the worst trial (0.49 pC) at ss_cold on
       2.5 uA, and the vcm decoupling cut the feedback factor to 0.25.
     - medium
     - Output stage 3 uA at tt, no decoupling on vcm, phase margin held in
       tracking and in conversion.
     - buffer_loop at every corner; convert at ss_cold
   * - R7
     - The logic power line of 0.5 uW was low (35 fJ a clock for each of 40
       flip-flops at 500 kHz is 0.7 uW).
     - low
     - Budget line corrected. No row is broken.
     - the flow's power report: 1.38 uW at 10 kS/s, above the corrected line
       too (design notes, Logic power)
   * - S1
     - Kickback cannot cancel when vrefp has no decoupling. The units on
       vrefp move with the buffer's output impedance during a decision, so at
       trial code 128 about a third of the top plate's capacitance is lost
       against the hold node, and a 10 mV common-mode kick leaves several mV
       of differential residue.
     - high
     - No decoupling on vrefp: 10 pF still leaves 3.7 % lost and sags vrefp by
       50 mV on the worst trial, which the buffer cannot restore in 1 us, and
       2 % needs about 20 pF. The comparator instead keeps its kick small in
       the first 100 ns, while vrefp still moves: the differential kick at
       trial 255 is 0.77 mV at tt and 0.47 mV at ss_cold, and those codes
       convert correctly. Still open against the 0.2 mV budget line, and
       listed.
     - convert (midscale_error_lsb, codes 127, 128 and 255); the direct
       measurement at codes 128 and 255 is on the open list
   * - S2
     - A host that stops clk in sleep: if pd reaches the analog part directly,
       the logic never sees pd high, ready stays high and the first code
       after wake is wrong; if pd is registered, the analog part never sleeps.
     - high
     - pd clears the conversion, the wake count and ready without a clock and
       powers the analog part down at once. Only its release is synchronised
       to clk. Fixed.
     - tests/sar_control_tb.sv (sleep with the clock stopped); wake, which
       stops clk through the sleep
   * - S3
     - An offset search by alterparam and reset draws new mismatch at every
       step and narrows the spread, so the sigma row passes on a comparator
       that misses it.
     - high
     - The offset bench searches by successive approximation in one transient
       (12 decisions) and repeats two points at plus and minus 25 uV, printing
       repeat_ok. Fixed.
     - offset (comparator_offset)
   * - S4
     - The wake figure took the first code within 1 LSB, so it could skip a
       wrong first conversion, and at the centre of code 0 even a low vrefp
       gives the right code.
     - medium
     - wake converts the centre of code 255 with start held from pd release,
       takes the first valid pulse, and prints no figure when that code is
       more than 1 LSB off. Fixed.
     - wake (wake_time)
   * - S5
     - The phase-margin bench left out conversion at trial code 128 with the
       top plate floating, where the load on vrefp is largest (0.56 pF).
     - medium
     - buffer_loop takes the smallest margin of tracking, an empty DAC, a full
       DAC and code 128. Fixed. Tracking, where the top plate and the hold
       capacitor hang on vcm, turned out to be the worst state.
     - buffer_loop (buffer_phase_margin)

Review of the first whole circuit and of the plan for the layout
----------------------------------------------------------------

The first whole circuit was read netlist by netlist and probed through three
conversions at each corner, and the plan for the model, the layout and the
hardened logic was then read against the specification. The cases below were
fixed or are still open as stated. The runs that cover them are the CI run
named in the README's results unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - The edge that closed cm at the end of a conversion also cleared the
       code, so every bottom plate fell to vss under a floating top plate. At
       code 255's centre the top plate went to -0.22 V, the hold node to
       0.05 V, and vrefp swung from 0.33 to 1.26 V.
     - medium
     - cm closes on the final code, the input gates take the plates to vin
       half a cycle later, and the code is cleared only in power-down and by
       the next sampling edge. Fixed. convert's vrefp_excursion_mv (284 mV
       at tt) now comes from the bench's step to the next level, which the
       plates take when they go back to vin (the design notes, section vrefp
       after a conversion).
     - tests/sar_control_tb.sv (end-of-conversion sequence); convert
       (top_min_v, vrefp_excursion_mv); a run of the wake deck at ss_cold
       that saved every node
   * - E2
     - Code 255's centre converted as 254 at ff_hot, with the top plate
       0.89 mV below the hold node before the LSB decision against 1.63 mV
       at tt.
     - high
     - The largest contribution was the reference buffer's systematic offset
       (vrefp 0.83 mV high at ff_hot), from an unbalanced output sink and the
       off-leakage of its power-down switch. Both are balanced. Fixed.
     - convert (levels, max_residue_error_lsb at every corner)
   * - E3
     - comp_clk is eval AND NOT clk, which a hardened netlist can glitch.
     - medium
     - The comparator clock comes from the kit's clock gate sg13g2_lgcp_1 on
       the inverted clock with eval as its gate, kept through synthesis and
       routing. Fixed.
     - the flow bench (worst_slack_ns, and a check that the routed netlist
       holds the gate); the logic bench, which checks every decision's
       instant
   * - E4
     - The project's own measurements had no known-answer tests.
     - medium
     - Cases with known answers in both orders and garbled inputs that must
       fail, for the offset search, the DNL arithmetic, the code read-out,
       the wake bench's first valid code and convert's residue, kick and
       vrefp figures. Fixed.
     - make check (tests/bench_cases.py)
   * - F1
     - At exactly 10 kS/s the sine record holds 103.014 cycles, so an ideal
       quantizer reads 31.6 dB without a window.
     - high
     - The model bench clocks sar_control at 1.99972 us. Fixed.
     - tests/model_cases.py: the model as an ideal quantizer reads 49.80 dB
       in the bench as built, the same record at exactly 10 kS/s 31.59 dB
   * - F2
     - A TopMetal1 grid over bare Metal4 buses puts the MSB carry several LSB
       off.
     - high
     - Straps along the columns only. Magic still found 12 aF a plate gap
       between straps and Metal4 buses (0.55 LSB at the MSB carry), so the
       buses run on Metal3 under a Metal4 plane on vss. Fixed.
     - dac_major_carry on the extracted array (dac_array.toml, 30 samples)
   * - F3
     - hold_cap was matched to a top node that included a grid estimate, and
       the array's schematic had no vss port for the ring.
     - medium
     - hold_cap is sized from the extracted top node plus its 30 fF run;
       dac_array and its instances carry vss. Fixed.
     - dac_dnl (hold_match_pct); LVS of the array
   * - F4
     - The CPU budget left out convert's measured 50 CPU minutes, the
       agreement bench and the faults.
     - medium
     - Measured times are kept in the README, the layout fault is aimed at
       the array's LVS, and whole-circuit decks stay at ten conversions.
     - CI wall time in the README
   * - F5
     - pd or a reset during a conversion cleared the code at once, so the top
       plate dipped to about -0.2 V.
     - low
     - pd and reset close cm at once and leave the code until a clock edge in
       power-down. Fixed.
     - tests/sar_control_tb.sv (pd and reset during a conversion)

Review of the two-cycle bit timing
----------------------------------

The model bench's block run of the reference found vrefp still 8.3 mV low at
tt and 117 mV high at ss_cold 1 us after the trial that follows a rejected
MSB, and whole-circuit runs of single levels confirmed codes one high (the
design notes, section vrefp after the trial that follows a rejected MSB).
Each bit therefore takes two clock cycles. One reviewer, who had no part in
the change and had the specification, the plan and the changed files, worked
cases through it by hand, in Icarus on copies of the RTL and in short ngspice
runs of their own. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - T1
     - The model charged the top plate with the mean of a reset state and a
       DC evaluation state with the latch held in precharge (2.3 nA at ff_hot
       near 0 V), over a conversion now 34 us long. It read 47.65 dB at ff_hot,
       and with comparator seeds 9, 12 or 17 code 255 read 253, two codes from
       the transistors. A transient of the comparator gives about 35 pA.
     - medium
     - The leakage block run clocks the comparator as a conversion does and
       averages whole periods. Fixed.
     - model at ff_hot (model_sndr, 49.6 dB), agreement
   * - T2
     - convert grows from 400 us to 502 us, about 27 minutes a run at
       ss_cold, and agreement runs 366 us on transistors at three corners,
       about 217 of the 240 CPU minutes that 8 cores give in 30 minutes.
     - medium
     - Kept: the levels need 38 us each, and the power frame is the tenth
       level's slot. The CI run of 0024df3 took 2062 s, over the 30-minute
       aim, because agreement's transistor runs started after convert's.
       The measured times are in the README.
     - CI wall time in the README
   * - T3
     - A start that arrives during a conversion is ignored, for 17 cycles
       after the sampling edge instead of 9. The logic testbench's held start
       left a conversion running into its next case.
     - low
     - The minimum start spacing of 18 cycles is given in the datasheet. The
       testbench waits for a held start's last conversion to end.
     - tests/sar_control_tb.sv
   * - T4
     - The README and the datasheet still described one cycle a bit and a
       71 us wake.
     - low
     - Updated from the CI run.
     - README and datasheet

Checked and found fine by the reviewer: every trial has 3 us and the MSB 4 us;
no trial draws more than the 0.46 pC of the trial after a rejected MSB (MSB
0.39 pC, bit 5 0.30 pC at ff_hot); vrefp is within 0.1 LSB 2.2 us after that
trial at ss_cold; the first valid code after pd release comes at most 88 us
after it at ss_cold; pd and rst_n at every eighth of a cycle over 36 cycles
gave no valid from an abandoned conversion and no comparator pulse outside a
conversion; the clock gate cannot glitch, because eval changes only while clk
is high; the kick and the LSB residue on transistors moved by less than
0.13 mV at ff_hot.

Review of the finished specification
------------------------------------

After every row had passed in a clean-clone CI run of a7d4001, the netlists
and the benches' waveforms were read node by node and other stimuli than the
benches' own were converted. Each finding is given with its state after the
work on the sign-off. Those marked open wait for the reference's second
design or the drawn comparator.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - G1
     - The reference's class-A output cannot source a trial's charge. In the
       wake bench vrefp fell from 0.8 V to 0.56 to 0.62 V and overshot to
       0.91 to 0.92 V at every trial, the MSB handover dipped the top plate
       to -0.23 V, the kick through vrefp was 0.80 mV at trial 255, and the
       output stage's 3.3 uA was most of the 4.69 uW.
     - medium
     - The output stage is class AB: the PMOS gate follows the NMOS gate
       through a 0.6 pF capacitor during a conversion and is set again from
       the bias while cm is high. The analog power fell to 1.60 uW at tt, and
       the trial after a rejected MSB settles to 0.1 LSB at every corner and
       crossing but ff_hot and ff_hot_wcs (0.54 and 0.93 mV). The kick
       through vrefp and the top plate's dip did not improve (design notes,
       Class-AB output stage). Bits keep two cycles.
     - convert (power_uw, kicks, top_min_v, residue errors) at every corner
       and crossing; the model bench's trial block run; pending
       reference_settling, kickback_with_vrefp and top_plate_dip
   * - G2
     - WAKE_CYCLES was 24 (48 us) while the analog part is ready 4.1 to
       10.0 us after pd_a falls, so the first valid code came 87 us after the
       release of pd against the 100 us row. The margin was spent by the
       logic, not by the circuit.
     - medium
     - WAKE_CYCLES follows the slowest wake time over the corners and
       crossings and half of it again: 8 with the class-A reference (10.0 us),
       26 with the class-AB one (34.0 us at ss_cold, so 52 us).
     - the model bench's wake block run at every corner and crossing
       (t_ready_us); the logic testbench's count of 10 edges from release to
       ready; wake at every corner (first_valid_us 55.0 us in the CI run
       of be7dfc9)
   * - G3
     - Whole-circuit transients stop with a time step too small while the
       comparator's latch regenerates, and where they stop moves with the
       stimulus. convert at the crossing ss_cold_bcs stops at 276 us, and a
       deck with seven other codes near the top of the range stops at
       ss_cold at 188 us. A 10 ns step mends one case and breaks another.
     - high
     - Not mended in the kit's build. No change of the comparator's inner
       nodes, of the integration options or of the clock removed it from the
       comparator alone, so the step settings are unchanged and convert at
       ss_cold_bcs stays pending. The cause and the stand-in are in J1 and J7
       (design notes, Time step collapse in the comparator's fast edges).
     - comparator_steps at ss_cold_bcs and tt; codes at every corner and
       crossing (make codes); convert at ss_cold_bcs
   * - G4
     - CI's sign-off runs took 143 and about 189 CPU minutes in two runs of
       the same benches, because convert and agreement each simulated the
       eight levels on the whole circuit, which a machine of 2 cores could
       not finish in two hours.
     - high
     - convert converts the levels once on the transistors, makes its own
       block runs and converts the same levels on the model, and prints
       code_diff_lsb, which model_agreement reads. The agreement bench is
       gone. Fixed.
     - the README's bench table: about 110 CPU minutes of sign-off runs in
       the clean-clone CI run of be7dfc9; model_agreement at every corner
   * - G5
     - The comparator's offset sigma is 1.33 mV over 40 samples, above the
       1.2 mV stretch row, and the comparator is not drawn.
     - medium
     - The input pair is 5u/2u and the second-stage pair 3u/2u (design
       notes, Input pair for the stretch row). layout/comparator.tcl draws
       the pair as four fingers a device in two rows, ABBA over BAAB, with a
       dummy at each row end, in its own well inside a guard ring, the two
       halves mirrored and Ctail on the axis. Every bench of pavoc.toml
       simulates the extracted comparator. The offset sigma over 40 samples
       at tt is 1.173 mV on it (signoff sim of offset on 180a1d7, and the CI run of edc58b4).
     - comparator_offset_stretch; comparator.toml (DRC, LVS with the planted
       input_finger_swapped, comparator_decision)
   * - G6
     - The leaf schematics are grids of devices joined by net labels, and
       bias_ref and ref_buffer are typed out by a script though they are not
       regular.
     - medium
     - bias_ref, ref_buffer and ref_divider are wired schematics drawn in
       their topology, with repeated units as vector instances, and their
       script is gone. make check compares each netlist with a device list of
       names, nets, models, widths and lengths. comparator, dac_switch,
       cm_switch and hold_cap followed, and dac_array is one vector instance
       a group, so its generator is gone. No script writes a leaf.
     - make's netlisting; the check of seven netlists against their device
       lists; LVS of dac_array and of comparator against their schematics
   * - G7
     - The control logic draws an estimated 1.35 to 1.40 uW, about a quarter
       of the macro's power, because the clock runs through the idle cycles of
       every frame and the wake count.
     - low
     - Open. Clock gating of the idle logic comes with the register bank.
     - the flow bench's power estimate
   * - G8
     - Analog power is 9.45 uW at ff_hot and 7.28 uW at the crossing
       ff_hot_low. The row holds at tt only.
     - low
     - With the class-AB output the analog power is at most 3.36 uW at every
       corner and crossing (ff_hot).
     - convert's power_uw at every corner; make crossings
   * - G9
     - Two conversions 19 cycles apart (the datasheet allowed 18) with a
       0.4 V step between their samples: the centre of code 191 converted as
       188 at ss_cold. The step's charge goes through the cm switches into
       vcm, and the loop pulls vrefp down.
     - medium
     - The spacing deck measured full-scale steps up and down at 27, 24, 22,
       20 and 18 cycles at every corner and crossing. Steps down converted
       exactly everywhere. A step up converted within 1 LSB from 22 cycles
       on, and at 20 cycles code 255's centre read 229 at ss_cold. The
       datasheet gave 22 cycles. With the class-AB reference the deck, now
       from 34 cycles down, gives 24 cycles at ss_cold, so the datasheet
       gives 24 and convert steps up at 24 at every corner. The 18-cycle aim
       is missed (signoff/pending, steps_below_spacing).
     - make spacing (all corners and crossings); convert's step_error_lsb at
       every corner
   * - G10
     - A reset asserted on a rising clock edge was lost in the whole-circuit
       co-simulation: with rst_n low from 135 to 145 us, cm, ready, pd_a and
       data kept their values. A trace of the Verilator library's inputs and
       outputs showed that the model did reset. ngspice's d_cosim posts the
       outputs of each input change it replays, and when two input changes
       that each move outputs fall in one analog step (rst_n and then clk,
       34 ps apart), the second posting marks the first one's outputs as
       unchanged. Those outputs never reach the circuit, and the model holds
       them, so they are never sent again.
     - medium
     - None in the design, which resets on the same edge in Icarus, in the
       Verilator library and on the routed netlist. The co-simulation's loss
       is an open tool item.
     - the logic testbench's mode changes on and between edges; the deck of
       pavoc_logic alone (tests/logic_modes.py, make check); the routed
       netlist with the coincident edge (make logic_gates); the whole-circuit
       case reset_on_edge, a listed miss of make check

Plan review of the reference's second design
--------------------------------------------

One reviewer, who had only the specification, the plan and the landed tree,
worked the revision of the reference by hand and with short ngspice runs of
copies of the project's benches. H1 bears on the first buffer as it stands,
and was fixed on it. The others apply to the second design and the drawn
comparator. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - H1
     - buffer_loop broke the loop at the amplifier's input, so the divider's
       fb tap drove nothing and the pole of its source resistance with the
       input pair's gate (about 0.1 pF) was missing. Measured with that load,
       the code-128 state gave 57.4 deg at ff_hot against 70.1 deg on the
       bench, so buffer_phase_margin failed there.
     - high
     - buffer_loop injects a series voltage and a shunt current at the break
       and combines the two AC runs (Middlebrook's double injection), and
       prints no margin for a state where a measure finds nothing. The
       nulling resistor of ref_buffer grows from 20 to 45 um of rhigh (65 to
       146 kOhm), so the smallest margin is 67.2 deg, at ff_hot. Fixed.
     - buffer_loop at every corner, supply end and crossing
       (buffer_phase_margin, buffer_phase_margin_supply); the known-answer
       cases buffer_loop_loaded, buffer_loop_unloaded, buffer_loop_inductor
       and buffer_loop_no_crossover in make check
   * - H2
     - An AC-coupled class-AB output with both devices off in power-down:
       the coupling capacitor holds 1.2 V asleep and 0.53 V awake and returns
       only through its high-value bias element, so nothing sources vrefp for
       160 us or more after pd falls.
     - medium
     - The bias element is a switch that ties the PMOS gate to the bias
       while cm is high, which covers power-down, the wake count and every
       tracking phase. A bias element alone did not wake at ss_cold within
       37 us, and the translinear form did not settle a trial (design notes,
       Class-AB output stage).
     - wake at every corner and crossing; the model bench's wake block run
   * - H3
     - In the AC-coupled form the loop controls only the NMOS, and a 0.6 uA
       stage that includes the 0.5 uA divider leaves the sink 6 nA at ss_cold.
     - medium
     - Nine source units of the bias mirror against a 0.25 uA divider leave
       the sink 0.39 uA at ss_cold and 0.64 uA at ss_cold_bcs, with the
       divider excluded, and the loop gain is at least 62.4 dB.
     - buffer_loop's loop gain and its current split at every corner and
       crossing
   * - H4
     - A longer input pair raises the kick: at 15.2 um2 a device, 4u/3.8u
       kicks 1.90 mV at tt against 0.93 mV for 4u/2u.
     - medium
     - The pair grew in width only, 4u/2u to 5u/2u. Seven sizings were
       compared on the schematic view: each um of pair width added about
       0.15 mV to kick_255_mv at tt, and a wider second-stage pair took
       kick off again. With 5u/2u and 3u/2u the schematic kicks 1.22, 0.82 and 1.41 mV (kick_255_mv) and 0.34, 0.22 and 0.37 mV (kick_128_mv) at tt, ss_cold and ff_hot,
       under the figures of the old sizing at every corner (design notes,
       Input pair for the stretch row).
     - comparator_offset_stretch; convert's kick_255_mv and kick_128_mv
   * - H5
     - The CPU table rested on the faster of two runs of the same benches,
       and a drawn comparator's configuration would run its 40 offset
       samples a second time.
     - medium
     - The README's bench table gives the CPU minutes of the clean-clone CI
       run. The offset rows stay in the locked pavoc limits, where the
       comparator's layout key makes the offset bench run its 40 samples
       once on the extracted comparator. comparator.toml holds only the
       decision time at half an LSB, in the project's own limits.
     - the README's bench table

Review of the sign-off made true
--------------------------------

After the landing of 72b76e1, CI was repeated on a clean clone and was green
with every row met. The reviewer then ran the whole circuit on stimuli of its
own, and one reviewer read the plan of the next three issues against the kit,
signoff, ngspice and OpenVAF (K1 to K5). J1 to J8, K1 and K4 bear on whether
a simulation finishes, and were fixed as below. K2, K3 and K5 apply to the
reference's second design and the drawn comparator. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - J1
     - A deck of thirteen conversions 22 cycles apart, with full-scale and
       over-range steps, stopped with a time step too small at tt, ss_cold
       and a slow, hot, low-supply crossing, each in the comparator's
       regeneration, and the comparator alone stopped at every corner (at
       ff_hot on its first clock edge).
     - high
     - The cause is J7. The sign-off keeps the kit's build, which runs every
       bench of pavoc.toml at its corners. Every other run takes the
       iterate-limited copy of PSP, with which the steps deck of fourteen
       conversions, the codes and spacing decks and the comparator over ten
       seeds ran through at every corner and crossing. Their codes that were
       not exact, each within 1 LSB, are listed as codes_after_step and
       step_up_ff_hot_wcs.
     - make robustness (steps, codes, spacing and comparator_steps over ten
       seeds); the comparator check of make check; psp_nan_step in
       signoff/pending
   * - J2
     - rshunt of 1e12 droops the floating top plate through the inner nodes
       of the 256 cap_cmim units and moved every residue error by about
       -0.5 LSB; a charge tolerance of 1e-16 left stops and took 1.8 times as
       long.
     - high
     - No option that loads every node is taken. Each setting a bench takes
       was run at tt and ss_cold against ngspice's own value, or a tighter
       one for a tolerance. Gear integration, reltol 1e-4 (against 1e-5),
       sleep's 100 ns step and offset's tolerances stay within the bound.
       convert's 20 ns step moves its residue errors by 0.058 LSB at tt, no
       code, and stays because the kit's build stops convert at tt and
       ss_cold with the default step; it is listed as convert_max_step.
       reltol 1e-3 put codes up to 4 off. wake's 10 ns step is ngspice's
       default for its 10 ns print step.
     - make settings, with the comparison in the README
   * - J3
     - The tool row psp_nan_step named the kit's PSP devices as the cause
       while the instance had not been isolated.
     - medium
     - The row names the mechanism that the diagnostic found (iterates beyond
       the rails, no limiting through OSDI, no non-finite result) and the
       limited copy's runs that stand in.
     - signoff/pending; make diagnostic
   * - J4
     - The README's crossing figures of wake, convert and the model came from
       62a5863, before the wake count of 8 and the longer nulling resistor.
     - medium
     - make crossings ran every bench of the crossing table again on the
       design as it stands, with the limited copy, and the table names that
       run.
     - make crossings
   * - J5
     - make, as a new user runs it, printed signoff's shortened line of
       convert and nothing during its 18 minutes.
     - low
     - make says what convert runs and about how long, and ends with a table
       of input, code on the transistors, code on the model and ideal code,
       and the rows. On a fresh clone with an empty HOME it took 15 min 55 s.
     - make on a fresh clone
   * - J6
     - The thirteen-conversion deck took the top plate to -0.266 V, below what
       the pending row top_plate_dip gave.
     - low
     - The row gives the lowest top plate of any deck, -0.339 V in the steps
       deck at ss_cold. The reference's second design aims at -0.1 V.
     - convert's top_min_v; the steps and codes decks' top_min_v
   * - J7
     - PSP's Newton iterates put up to 34 V across the comparator's tail
       stack in a fast edge, and PSP through OSDI limits none of them.
     - high
     - kit/psp103_limited.patch takes Vgs, Vds and Vsb through ngspice's
       logarithmic limiting with a 2.0 V step, built by make limited into a
       view of the kit. It gives the kit build's figures on every bench at tt
       and on convert, wake and the model bench at ss_cold and ff_hot, within
       each bench's own numerical resolution. The README tells an integrator
       how to load it.
     - make equality, with the comparison in the README; make diagnostic
   * - J8
     - The codes deck started a conversion every 19 cycles, below the
       datasheet's 22, and its one-high codes were taken for the spacing's
       doing.
     - medium
     - The codes deck converts every 22 cycles. Codes 8 and 36 still read one
       high at the three corners whose passives are at bcs, so the spacing
       was not the cause, and codes_after_step stays with the new figures.
     - make codes; codes_after_step in signoff/pending
   * - K1
     - A diagnostic build tested with x != x, loaded through a configuration,
       or built for the host CPU, prints nothing while the run stops as
       before.
     - high
     - The diagnostic tests !(abs(x) < 1e30) on currents, charges and their
       derivatives, is built for a generic target, and is loaded through a
       view of the kit in place of the kit's psp103.osdi. Its controls: the
       kit build's stop at ff_hot (2.0015 us) is reproduced, a copy with half
       the channel current moves it, and ngspice names each instance that
       reports.
     - make diagnostic
   * - K2
     - The reference's second design and the drawn comparator change vrefp's
       response and the comparator's fast edges, and nothing would show that
       a user's stimulus still runs after them.
     - high
     - After the class-AB reference, make crossings and make robustness's
       runs were made on it at every corner and crossing with the limited
       copy: offset, buffer_loop, bias_start, wake, convert and the model
       bench at the four crossings, the steps, codes and spacing decks, and
       the comparator alone over ten seeds. Every run went to its end. With
       the drawn comparator they were made again on 180a1d7 and edc58b4 with the limited copy, the steps
       and codes decks at the datasheet's 24 cycles, and every run went to
       its end. The steps deck gave every code exactly, the codes deck read
       two to seven of its sixteen codes one high at every corner and
       crossing (codes_one_high), the spacing deck's shortest spacings were
       those of the schematic comparator, and the comparator alone ran 70 of
       70 seeds and corners through.
     - the README's Crossings and Steps, codes and spacing sections
   * - K3
     - A wider pair kicks harder, so the stretch row and a kick no worse than
       before may not both hold by width alone, and a kick compared from the
       schematic to the extracted cell can read better from the change of
       view alone.
     - medium
     - The kicks were compared on one view at a time. On the schematic, the
       5u/2u pair with the 3u/2u second stage kicks 1.22, 0.82 and 1.41 mV
       (kick_255_mv) and 0.34, 0.22 and 0.37 mV (kick_128_mv) at tt, ss_cold
       and ff_hot, under the old sizing's 1.31, 0.97, 1.49 and 0.34, 0.25,
       0.37 mV. The lever was the second stage's width, not the match of
       hold_cap, which moved the kick by 0.02 mV for 1.5 %. On the extracted comparator (CI run) the kicks are 1.17, 0.78 and 1.35 mV and 0.32, 0.20 and 0.35 mV, under the resized schematic's at every corner, once the input buses had moved to Metal5; with the first routing they had been 1.51, 1.11 and 1.67 mV and 0.39, 0.28 and 0.42 mV.
     - convert's kicks on the schematic and on the extracted comparator
       (design notes, Input pair for the stretch row and Kick of the drawn
       comparator)
   * - K4
     - Nine comparator runs of 402 us in make check would take 12 to 14 CPU
       minutes once they run through, and the comparator's configuration
       would repeat the array's checks if it listed the array.
     - medium
     - make check runs 50 decisions of seed 1 at tt, ss_cold and ff_hot side
       by side with the limited copy, and the sweeps outside CI run seven
       side by side. comparator.toml includes the DAC array and hold_cap as
       plain subcircuits. convert at tt took 959 s on the extracted
       comparator against 955 s on its schematic (eight runs side by side),
       before pavoc.toml took the layout key.
     - the comparator check of make check, with its time in the README; the
       README's bench table
   * - K5
     - A decision-time row at 0.5 us sits at the offset deck's own horizon,
       so a comparator three times slower passes.
     - medium
     - comparator.toml's own limits hold the decision at half an LSB within
       200 ns at every corner and at the four crossings, on the extracted
       comparator: 113.7 ns at tt, 185.3 ns at ss_cold, 83.9 ns at ff_hot and 88.3 to 178.1 ns at the crossings. The first drawing took 240.8 ns at ss_cold and was
       redrawn (design notes, Decision time of the first drawing).
     - comparator.toml's comparator_decision
