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
     - the flow's power report (not built yet)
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
