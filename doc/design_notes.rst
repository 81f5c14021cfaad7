Design notes
============

Each design failure met on the way, with its cause and its fix. Figures are
from the schematic unless a note says otherwise.

Control logic and co-simulation
-------------------------------

Top plate below ground before the MSB trial
   With the trial code set one cycle after the input gates open, every bottom
   plate fell from vin to vss for half a cycle, and the top plate went to
   0.4 V minus 0.75 vin (-0.19 V at vin = 0.78 V). The off cm_switch NMOS then
   conducted from vcm, since its gate sat above that source, and moved the top
   plate against the hold node by 8.1 mV at ff_hot. sar_control now loads the
   MSB trial on the sampling edge, where the closed input gates mask it, so the
   bottom plates go straight from vin to the first trial.

Top plate below ground at the end of a conversion
   The edge that closed cm at the end of a conversion also cleared the code,
   so every bottom plate fell to vss under a still floating top plate. At the
   centre of code 255 the top plate went to -0.22 V, dragged the hold node and
   vcm with it, and vrefp took 6.5 us to return within 2 mV. A pd or a reset
   during a conversion did the same through the asynchronous clear. At the
   crossing ss_cold_bcs (ss, 0 C, 1.08 V, passives at bcs) the wake bench
   stopped with a time step too small on vref_in in the conversion after the
   first valid code: the input gates lifted the top plate to about 0.93 V,
   which the cm_switch could not pull back before the next sample. The trial
   code register now has no asynchronous clear. cm closes on the final code,
   the input gates take the plates from the code to vin half a cycle later,
   and the code is cleared on the first clock edge while asleep and replaced
   at the next sampling edge. Reset holds the logic asleep, so a running clock
   clears the register during reset and Icarus sees no unknown output after
   it.

vrefp after a conversion
   With the code kept on the plates at the end of a conversion, convert
   still printed a vrefp_excursion_mv of 284 mV at tt (CI run of commit
   66a979e, extracted array): vrefp rose to 1.08 V 1.7 us after the
   conversion of code 255 ended, and fell to about 0.71 V after each of the
   seven lower levels. The bench sets each level while the conversion before
   it cycles, so when the input gates hand the plates from the code to vin
   they move by the next level's step (0.4 V from code 255 to 127), and the
   top plate's charge goes through the closed cm_switch into vcm. The divider
   carries that step to the buffer's feedback tap, and the loop moves vrefp
   the other way. At the next sampling edge vrefp is back within 0.5 mV of
   its value (vrefp_track). The wake bench, whose input stays put, shows the
   end of a conversion alone: at ss_cold vrefp moved by about 1 mV when cm
   closed on the code and the plates went back to vin (a run of the wake deck
   that saved every node). The figure is kept as the bench defines it.

vlnggen and a 22-bit output vector
   ngspice's vlnggen writes no width for a Verilator port of 17 to 32 bits, and
   the library then drove nothing. The wrapper's output vector is padded to 33
   bits, which Verilator keeps in a 64-bit word.

Bit order of the d_cosim vectors
   d_cosim maps the first node of an instance's vector to the top bit of the
   Verilog port. The first wiring listed the clock first and held the logic in
   reset. pavoc_logic lists both vectors from the top bit down.

Icarus and $isunknown
   Icarus 13 returned 1 from $isunknown on a concatenation of known bits, so the
   reset test failed on known outputs. The testbench gathers the outputs in one
   vector and tests its reduction XOR against x.

Real-number model
-----------------

Sampling noise in the ideal known-answer test
   The model driven as an ideal quantizer read 49.66 dB, not 49.8 dB, because
   the kT/C noise of its 256 fF array (0.17 mV at 0 C) was still drawn. The
   ideal parameter set in tests/cases/model_ideal.par takes the temperature to
   absolute zero, so the known answer has no noise at all, and then reads
   49.80 dB.

Charge of a trial from vrefp
   The first model took the charge that vrefp gives a trial as the change of
   charge on every plate that vrefp holds before and after it. A plate that
   leaves vrefp takes its charge to vss, so the net was about six times too
   small for the trial after a rejected MSB (0.085 pC against 0.5 pC), and the
   settling error was scaled from the wrong charge. The model now counts only
   the plates that vrefp holds after the edge, each from its previous voltage
   across the array.

A parameter given twice
   The parameter reader counted lines, so a file with c_b1 twice and no c_b0
   was read with c_b0 at zero. A mutated copy of the logic bench's parameter
   file showed it. The reader now stops at a name given twice, and
   tests/model_cases.py holds the case.

Settling instants of the block run
   The first block run read vrefp 1 us after the input gates open, but the MSB
   is decided a full cycle later. It now reads vrefp at the instants where
   sar_control decides the MSB and the trial after it.

The code vector in a deck
   The agreement deck named its rounded code code, which shadowed the code node
   that readout.spice builds, so every read after the first failed. It is now
   level_code. The spacing deck made the same slip in its first run at ss_cold,
   which read every conversion after the first as code 0 and the longest
   spacing as missed. Its rounded code is converted_code, and convert prints
   level_code.

Leakage over the longer conversion
   With two cycles a bit the top plate floats for 34 us instead of 18 us, and
   the model's SNDR at ff_hot fell from 49.0 dB to 47.7 dB, with INL 0.83 LSB.
   The block run had taken the leakage as the mean of two DC states, the
   comparator in reset and the comparator evaluating with its latch held in
   precharge, which gave up to 1.65 nA on the top plate at 0 V. A real
   evaluation does not stay in that state, because the stop devices cut the
   tail once the latch has decided. A transient of the comparator at ff_hot
   (outside CI) put the mean at tens of pA. The block run now clocks the
   comparator as a conversion does, 1 us of evaluation in every 4 us, and
   averages the input currents over whole periods. The top plate's current is
   then at most 0.13 nA at ff_hot, and the model reads 49.6 dB there.

Block runs at the crossing ss_cold_high
   The crossings run of the model bench (make crossings, commit 62a5863)
   stopped at ss_cold_high (ss, 1.32 V, 0 C): the capacitance run's DC solver
   failed on the comparator's floating tail nodes in reset and converged only
   by ngspice's transient fallback, which the block runs refused. The trial
   and noise runs did the same. The fallback's point is the state that a
   supply ramp reaches, and the trial run is already checked against the
   settled wake run, so the capacitance, trial and noise runs now accept it.
   The model then read 49.64 dB there. The case is a row, model_sndr_supply,
   at both supply ends of ss_cold and ff_hot.

Time step of the convert bench at ss_cold_bcs
   With two cycles a bit, the crossings run of convert at ss_cold_bcs (ss,
   1.08 V, 0 C, passives bcs; make crossings, commit 62a5863) stopped with a
   time step too small at 276.129 us, 129 ns after the comparator's clock rose
   for bit 5 of the sixth level, while its latch regenerated. This is the
   collapse that the wake bench met at ss_cold. With the wake bench's 10 ns
   maximum step the crossing ran and every level converted exactly (commit
   2a366fa), but the CI run of that commit then stopped convert at ss_cold in
   the same way, at 390.138 us, 138 ns after the clock rose for bit 5 of the
   ninth level. The collapse moves with the step rather than going away, so
   convert keeps the 20 ns step with which the CI run of f851c0e passed every
   corner, and the crossing stays listed in signoff/pending. The cause is given
   under Time step collapse in the comparator's fast edges.

Hardened control logic
----------------------

Input delay of pd and rst_n
   The first flow run missed setup by 0.39 ns with a 50 % input delay on every
   host input, because pd and rst_n also release the register that drives smp
   on the falling edge. Their input delay is 25 % of the period.

Logic power
   The flow's power report gives 1.38 uW at 10 kS/s against the 0.7 uW budget
   line. With no data activity at all it is still 1.28 uW: the 34 flip-flops'
   clock pins take about 51 fJ a cycle each, not 35 fJ, and the clock tree
   0.38 uW. No row covers the logic power. With the analog figure the macro
   stays under 8 uW at tt.

Wake count in the logic testbench
   The testbench accepted ready one cycle late after the first reset. The
   planted fault ready_one_cycle_late passed it. Every rise of ready is now
   checked to come exactly 26 clock edges after its release.

Decision on the edge that stops the clock
   With two cycles a bit, the testbench's stopped-clock case raised pd in the
   same instant as a comparator clock edge, and its check of decisions outside
   a conversion counted one. pd now rises a tenth of a cycle after that edge,
   as a host's asynchronous pd would.

Control logic against the clock
-------------------------------

Wake count from the measured wake time
   With 24 wake cycles the first valid code came 87 us after the release of
   pd at every corner, a 13 % margin to the 100 us row that the logic spent
   while the analog part had long been ready. The model bench's wake block run
   gives 4.06 to 10.01 us from pd_a's release to vrefp within 0.1 LSB over the
   three corners and four crossings, the slowest at ss_cold and at 1.08 V of
   ss_cold_high. WAKE_CYCLES is now 8, which holds that time and half again.
   The planted fault compared the counter with WAKE_CYCLES instead of
   WAKE_CYCLES - 1. The counter is now 3 bits wide, so that value would be 0
   and ready would rise early, not late. The fault now raises WAKE_CYCLES by
   one.

Reset on a clock edge in the co-simulation
   In a whole-circuit run at tt with rst_n falling at 135 us, on the rising
   edge that ends a valid, pd_a stayed low, ready high and data at its code.
   A copy of the Verilator library whose input and step functions logged
   their calls showed that the model took rst_n 34 ps before the clock's
   input change and reset at once, so its outputs changed twice within one
   analog step. ngspice's d_cosim posts outputs after each replayed input
   change, and the second posting marks every output it does not change
   itself as unchanged, so the first change never reaches the circuit. The
   model keeps the new values, and the library reports a change only against
   its own last value, so they are never sent again. The same deck with the
   d_cosim delay at 25 ns, above the 20 ns maximum step, lost the reset in
   the same way. pavoc_logic alone, with its kit buffers and the same
   sources, reset at every offset of rst_n from the edge between -0.5 and
   +0.05 ns, also on an edge that ends a valid. The loss needs both input
   changes in one analog step, which the whole circuit's time steps gave.
   The RTL resets on the same edge in Icarus, in the Verilator library and on
   the routed netlist, so no change to it is made. The whole-circuit case
   stays in the measurement cases as a listed miss.

Benches
-------

Measures in a control section
   A deck with both a .tran line and a control section that runs ran its
   transient twice, and the results of .meas lines are not vectors there. The
   wake bench measures inside its control section, with its own tran command.

Operating point of the whole circuit
   With the comparator's latches in, the operating point failed (timestep too
   small in the transient fallback). The whole-circuit benches ramp both
   supplies from 0 V in 1 us, so the operating point at t = 0 is trivial and
   the circuit powers up as on a chip, with rst_n low.

Operating point of the wake and sleep benches
   Although both decks start with every supply at 0 V, their operating point
   failed gmin and source stepping and converged only in ngspice's transient
   fallback. Both held vin at its level from t = 0 (0.8 V in wake, 0.4 V in
   sleep), so the input gates' PMOS, with their gates and wells at 0 V,
   conducted into the bottom plates and their junctions into the unpowered
   well were forward-biased. Short runs at tt (0.2 us) showed that ramping vin
   with the supplies cleared the fallback in both decks, while ramping vref_in
   or pd alone did not. vin now rises with the supplies in 1 us, as in
   convert, whose input starts at 1.6 mV.

Time step of the convert bench on the extracted array
   With the extracted array, convert at tt stopped with a time step too small
   on vref_in at 304.1 us, at the MSB evaluation of the 10 kS/s frame. A 20 ns
   maximum step in place of 50 ns let the same run finish (838 s), and so did
   a 200 fF load on vref_in in place of 50 fF (786 s). The bench takes the
   shorter step, as the wake bench does, and the wire estimate stays. A
   charge tolerance of 1e-16 also cleared a similar stop of a probe deck at
   ff_hot, but slowed convert past 15 minutes at tt.

Figures given by valid count
   The first residue and kick measures gave the k-th valid pulse to the k-th
   level. A stand-in whose first conversion gave no valid moved every later
   figure onto the wrong level and hid a planted 3.7 mV kick. Each valid now
   goes to the level whose start pulse matches its sampling edge, and a figure
   is printed only when every conversion it needs gave a valid.

Run time of the convert bench
   Ten conversions at the 10 kS/s rate (1.03 ms) took about 27 CPU minutes at
   one corner. The levels now convert one after another after ready (every
   38 us since the bits take two cycles), each its own conversion with its
   level settled before the sample, and the last of them sits alone in one
   100 us frame at 10 kS/s for the active power.

   The agreement bench converted the same levels on the whole circuit a second
   time (about 19 minutes a corner), and the sign-off runs took 143 to 189 CPU
   minutes. convert now runs the model on its own levels, adds the full-scale
   step and converts the levels downwards so that no level follows a large
   step, in 520 us. The sign-off runs of the CI run of be7dfc9 took about
   110 CPU minutes, convert 18 to 19 minutes a corner.

Latch decisions and the time step
   With ngspice's truncation tolerance raised (xtrtol=7, which halved the time
   points of the whole circuit) and a 50 ns maximum step, the comparator's latch
   could resolve inside one long step and land on the wrong side at 1.3 mV of
   overdrive. The project keeps ngspice's XSPICE default (a truncation
   tolerance of 1), and the offset bench adds reltol=1e-5, which resolves
   decisions down to 0.1 mV.

vref_in and the time step
   Whole-circuit runs with the real comparator stopped with a time step too
   small on vref_in, at tt near 186 us and at ss_cold near 240 us, each within
   100 ns of a comparator evaluation. vref_in reached the buffer's input and
   output-cascode gates through the bench's 10 kOhm and nothing else, so the
   kick of each decision through vrefp and the cascode landed on a node of a few
   tens of fF. A 50 fF wire load alone cured tt but not ss_cold. The level above
   now feeds the buffer through a low-pass of its own (rhigh of about 100 kOhm
   and a 0.94 pF cap_cmim), which also keeps those kicks off the reference pin.

Time step of the wake bench at ss_cold
   At ss_cold the wake bench stopped with a time step too small (cause
   unrecorded) 206 ns after the first conversion's input gates opened, in the
   CI run. Tighter reltol and a second-order gear method did not help; a 20 ns
   maximum step in place of 50 ns did, and the first code came out right
   (71.0 us from pd release).

   With the common-mode switches stacked and the array extracted, the CI run
   of commit 66a979e stopped the same bench at ss_cold again, at 226.213 us,
   naming vref_in. A run of the same deck that saved every node placed the
   stop 213 ns after the clock fell for the MSB decision of the first
   conversion, while the latch was regenerating (its node y going from 1.14
   to 0.75 V in the last 50 ns). vref_in and the filter node sat still at
   0.5000 V, so the named node is not where the trouble starts; the collapse
   coincides with the latch's fast edge. Up to 50 Newton iterations a time
   point (itl4=50) stopped at the same instant. A maximum step of 15 ns and
   one of 10 ns each gave the right first code at ss_cold, tt and ff_hot
   (71.0 us from pd release, signoff sim at commit 66a979e with the step
   changed). The bench now takes 10 ns, for margin against the same collapse
   elsewhere; it runs beside convert in CI, which takes longer.

Time step collapse in the comparator's fast edges
   The stops of the whole-circuit benches are not a slow node starving the
   step. A copy of the convert deck at ss_cold_bcs that saved every
   comparator node stopped at 276.129 us as convert does, and a deck that
   converts code 182 first stopped in 136 s at 90.136 us, 130 ns after the
   comparator's clock rose for bit 1. ngspice gave the cause as unrecorded.
   After the stop every device of the vdd domain showed NaN currents, and in
   the comparator-alone deck below ngdebug printed the first node of the
   matrix as NaN at every retry. So one Newton iteration returns NaN, each
   retry at a shorter step evidently starts from it, and the step falls to
   2.5e-20 s. The node that a stop names is only the first one checked.

   At the last accepted point every node lay within the rails, and each stop
   fell in a fast edge of the comparator. x and y are kicked
   about 80 mV above vdd when the clock rises and float there, and the stops
   came as the latch regenerated out of that state (x at 0.99 V and y at
   0.81 V at the last point of the code-182 deck). In the comparator alone,
   other stops came 1.5 to 2.2 ns into the clock's fall, when the precharge devices start to conduct
   while the foot's clock switch is still on.

   The comparator alone reproduces it in seconds. The comparator_steps deck
   drives it through 200 decisions at random overdrives with convert's step
   setting. It stopped at ss_cold_bcs (123.0 us) and at tt (26.1 us), and
   six stimuli each stopped under every change tried.

   .. list-table::
      :header-rows: 1

      * - Change to the comparator-alone deck at ss_cold_bcs
        - Stimuli that stopped
      * - none, trapezoidal method, reltol 1e-3, maxord 1, KLU, cshunt 1 fF,
          trtol 1, gmin 1e-9 or the kit's NQS model (rfmode=1)
        - every one (3 to 6 a change)
      * - the tt corner
        - 5 of 6
      * - ideal clock, or output buffer replaced by a resistor
        - 6 of 6
      * - 1 fF on x and y, on sx and sy, on foot and sink, on limit, stop and
          switched, or on qstack and qbstack
        - 6 of 6 each
      * - 10 fF on x and y
        - 4 of 4
      * - plain capacitor for the tail's cap_cmim, resistor for the limiter,
          or output latch removed
        - 6, 6 and 5 of 6
      * - one group of devices in ngspice's built-in level 1 MOS (clock
          inverter, tail, input pair, latch, second stage or output latch)
        - 2 or 3 of 3 each
      * - latch and second stage (12 devices) in the level 1 MOS
        - 1 of 6
      * - every device of the comparator in the level 1 MOS
        - 1 of 3

   The built-in MOS limits each iteration's voltage step, and the kit's PSP
   103.6 has no such limiting in its Verilog-A, so the likely mechanism is an
   unlimited iteration through a fast regenerative edge. The instance was not
   isolated at first; the diagnostic copy of the next note found that PSP
   returns finite values throughout, and that the iterates handed to it leave
   the rails by up to 34 V. A copy of
   the kit's model files without induced gate noise (swign=0) stopped at the
   same instants.

   In the whole circuit, 1 fF on sx and sy, on foot and sink, on limit, stop
   and switched, or on all nine inner nodes let the code-182 deck run to
   140 us, while the same changes left the comparator alone stopping. A deck
   that runs therefore shows only that its stimulus missed the fault. No
   circuit or deck change was found that removes it, so the comparator and
   the step settings are unchanged. The deck runs with `signoff sim
   signoff/crossings/pavoc.toml comparator_steps --corner tt`. A charge
   tolerance of 1e-16 let that deck run its 402 us at tt, in 92 s where it
   stopped after 5 s, and moved the stop at ss_cold_bcs from 123.0 to
   185.0 us, so it is not taken either.

   The codes deck converts sixteen codes drawn with a fixed seed, one
   conversion every 38 us from reset as in convert, with convert's step
   setting (make codes, one run folder a corner in build/crossings/codes). Its runs on
   the unchanged circuit are below.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Result
        - Run time
      * - tt
        - every code exact
        - 1466 s
      * - ss_cold
        - stopped at 310.152 us, about 150 ns after the comparator's clock
          rose in the seventh conversion (code 210)
        - 648 s
      * - ff_hot
        - ran, codes 8 and 36 read 9 and 37
        - 1308 s
      * - ss_cold_high
        - stopped at 584.085 us, naming vref_in, about 80 ns after the
          comparator's clock rose in the fourteenth conversion (code 211)
        - 1120 s
      * - ss_cold_bcs
        - ran, codes 8, 36 and 69 read 9, 37 and 70
        - 1464 s
      * - ff_hot_low
        - ran, codes 8, 36 and 69 read 9, 37 and 70
        - 1287 s
      * - ff_hot_wcs
        - every code exact
        - 1316 s

Iterates beyond the rails in the kit's PSP
   A diagnostic copy of the kit's PSP 103.6 source (kit/psp103_diagnostic.patch,
   make diagnostic) prints every evaluation whose terminal lies below -0.5 V or
   above 1.8 V, and every channel current, gate current, charge or derivative
   that is not finite. The test is written !(abs(x) < 1e30), because OpenVAF
   compiles x != x on reals to an ordered compare, which is false for NaN, and
   the derivatives are taken before the test, since OpenVAF allows no analog
   operator inside a condition. A copy is loaded through a view of the kit
   under build/ whose psp103.osdi is that copy's build and whose other files
   link to the kit. signoff writes the start-up file with the view's osdi
   lines into its own folder, and ngspice runs where there is no .spiceinit.
   A first build printed %m in each report, which OpenVAF fills with the
   module's name (PSP103VA) for every device; ngspice's OSDI debug prefix
   names the instance, so the reports leave %m out and are counted by that
   prefix.
   A control copy with half the channel current ran the comparator_steps deck
   of seed 1 at ff_hot through its 402 us, where the kit's build and the
   diagnostic copy both stop at 2.0015 us, so the view's copy is the one
   loaded.

   At that stop the diagnostic printed 4175 evaluations beyond the rails
   (make diagnostic on 700f61a):
   1157 of Mlimit, 1027 of Mtail, 1016 of Mstop_x and 339 of Mstop_y, about
   100 each of the output latch, the latch's drop device and the output
   buffers, and a few each of the input pair, the cascodes, the clock
   inverter and the kit clock buffer. The largest put 34.0 V across Mlimit,
   its source at -31.9 V. No current, charge or derivative was non-finite.
   The solver hands PSP Newton iterates far outside the rails in the fast edge
   of the tail stack, PSP through OSDI limits none of them, and every shorter
   retry is rejected in the same way until the step falls to 2.5e-20 s. The
   ngspice log prints the NaN of the matrix that follows, which the earlier
   note took for a NaN from the model.

Limited copy of PSP
   kit/psp103_limited.patch passes Vgs, Vds and Vsb of the kit's PSP 103.6
   through ngspice's logarithmic limiting (limitlog) with a 2.0 V step, taken
   ahead of the NMOS and PMOS branches. make limited builds it with openvaf-r
   for a generic target, with the kit's own flags, into the view
   build/kit_limited. A 0.5 V step, tried at review, moved the model's trial
   block run, which starts from an operating point, by 1.0 mV in its first
   microsecond; 2.0 V does not. The sign-off keeps the kit's build. The runs
   outside CI and the comparator check of make check take the copy.

Resolution of the model's block runs
   On the equality runs the limited copy moved single 4 us averages of the
   leakage block run by up to 41 pA (leak_top_a_0 at tt, -18.9 against
   -59.5 pA) and the model's DNL and INL by about 0.03 LSB, while the
   transistor figures of convert moved by under 0.001 LSB. The kit's own build
   moved the same figures by as much when the supply was raised by 0.1 mV
   (signoff sim of the model bench at tt and 1.2001 V on 3937afc with make
   targets uncommitted): leak_top_a_0 went to -59.7 pA, DNL from 0.150 to
   0.182 LSB and INL from 0.170 to 0.137 LSB, the limited copy's figures at
   1.2 V. Each average spans 3.8 us and leans on the charge of the clock edges
   cancelling, so 0.15 fC of integration error in one period reads as 40 pA.
   The block runs resolve the leakage to about 40 pA a period and the model's
   DNL and INL to about 0.03 LSB, and the SNDR moved by 0.007 dB. Every row
   holds with margin, so the block run is unchanged.

Simulator settings of the benches
   rshunt is never taken: it loads the 256 inner nodes of the cap_cmim units
   at the floating top plate and moved every residue error by about
   -0.5 LSB (design review, J2). Each setting that a bench does take was run
   against ngspice's own value, or against a tighter one where the setting is
   a tolerance, with the limited copy at tt and ss_cold (make settings on
   4edbece, 8c0fe61 and 1f0221d), and compared with the same bench as it
   stands on the limited copy. The bound is the same codes, residue errors
   within 0.05 LSB, kicks within 0.1 mV and power within 1 %.

   .. list-table::
      :header-rows: 1

      * - Setting
        - Run against
        - Result at tt and ss_cold
      * - gear integration (every bench)
        - trapezoidal
        - codes equal, residue errors +0.026 and -0.044 LSB at most, kicks
          within 0.005 mV, power within 0.004 %
      * - reltol 1e-4 (every bench)
        - 1e-3
        - up to 4 codes off and residue errors off by 2 LSB, so the
          tolerance is needed
      * - reltol 1e-4 (every bench)
        - 1e-5
        - codes equal, residue errors within 0.003 LSB, kicks within
          0.004 mV, power within 0.001 %, in twice the time
      * - 20 ns maximum step (convert)
        - the default, the 10 ns print step
        - codes equal, kicks within 0.003 mV, power within 0.001 %, but
          residue errors +0.058 LSB at tt and -0.033 LSB at ss_cold
      * - 100 ns maximum step (sleep)
        - the default, 10 ns
        - sleep current within 0.013 %
      * - reltol 1e-5, trtol 1 and a 20 ns step (offset)
        - reltol 1e-6 and the default 5 ns step
        - nominal offset within 1.3 uV against the search's 5 to 8 uV
          resolution, decision time within 0.07 ns, kick residue within
          2 uV
      * - 10 ns maximum step (wake)
        - none
        - ngspice's default for a 10 ns print step, so no setting

   The maximum step of convert moves its residue errors by just over the
   bound at tt, though no code. Three attempts followed, each signoff sim of
   a copy of the deck with another step.

   1. The default step on the kit's build stopped convert with a time step
      too small at tt (138.09 us) and ss_cold (44.12 us), and ran through at
      ff_hot (on 1f0221d).
   2. A 15 ns step on the kit's build ran through at tt, ss_cold and ff_hot,
      with every code, kick and power as at 20 ns. Its residue errors lie
      within 0.033 LSB of the default step's and within 0.044 LSB of 20 ns's
      (on 6a99064; the limited copy gives the same within 0.0002 LSB at tt).
   3. A 5 ns step on the limited copy at tt gave a largest residue error of
      0.023 LSB, against 0.047 at 20 ns, 0.073 at 15 ns and 0.105 at 10 ns
      (on 6a99064). 20 ns is within 0.032 LSB of 5 ns at every level, while
      the default is 0.09 LSB away.

   The residue errors thus scatter by up to 0.09 LSB with the step, with no
   trend from 20 to 5 ns, and are good to about 0.04 LSB at any of them; the
   20 ns step stays inside the bound against the finest step, and only the
   default, which is no better a reference, puts it over. No code, kick or
   power moved at any step. convert keeps 20 ns, the step of the CI run, and
   the row stays in signoff/pending with these figures.

Comparator over ten seeds
   The comparator alone, on its input resistors and capacitors, went through
   200 decisions at random overdrives for each of ten seeds at every corner
   and crossing with the limited copy, 70 runs of 51 to 90 s, and every one
   ran its 402 us through (make comparator_seeds on 1f0221d). With the kit's
   build seed 1 stops at tt at 26.08 us and at ff_hot on its first clock
   edge. make check runs a deck of 50 decisions drawn with seed 1 at tt,
   ss_cold and ff_hot side by side with the limited copy, about 13 s each; the
   same check with the kit's build stopped at ff_hot at 2.0015 us, so it
   also shows that the copy is loaded.

Commit of a run
   The rule that runs one bench at one corner wrote the commit that the tree
   had when the run ended, so runs that outlasted a commit were labelled with
   a commit they did not run on. It now records the commit at the start.

Codes one high after a full-scale step
   In the codes deck at ff_hot, ss_cold_bcs and ff_hot_low, code 8 read 9
   after code 243, and code 36 read 37 in the conversion after that. At
   ss_cold_bcs and ff_hot_low code 69 also read 70, two conversions after
   code 222 (make codes on c6cff75, one start every 19 cycles). A deck of the
   same spacing that converted 243, 8 and 36 at ff_hot read 243, 9 and 37,
   while 8 and 36 from reset read exactly (signoff sim of probe decks).

   The design review took these for the spacing's doing, since 19 cycles is
   below the datasheet's 22. The codes deck now starts every 22 cycles, and
   with the limited copy it ran through at every corner and crossing (make
   codes on 4edbece). Codes 8 and 36 still read 9 and 37 at ff_hot,
   ff_hot_low and ss_cold_bcs, and code 65 read 66 at ff_hot and code 69 read
   70 at ff_hot_low, while every code was exact at tt, ss_cold, ss_cold_high
   and ff_hot_wcs. So the spacing is not the cause. Every miss is one code
   high, on a low code, within two conversions of a step down of more than
   half the range, and only at the three corners whose passives are at bcs
   (ff_hot, ff_hot_low and ss_cold_bcs), with slow and fast devices alike.
   Not mended here.

   With the drawn comparator and the deck 24 cycles apart (make codes on
   180a1d7 with the limited copy), codes 8 and 36 read 9 and 37 at every
   corner and crossing, and at ff_hot, ff_hot_low and ss_cold_bcs codes 108,
   69, 65 and 104 also read one high (131 too at ff_hot_low), where the
   schematic comparator had given them exactly. The misses are no longer
   tied to a step down. Every one is one code high, and the drawn
   comparator kicks more than its schematic (Kick of the drawn comparator),
   which may be the cause; no probe was run to show it. Not mended here.

Steps between conversions at the shortest spacing
   The steps deck converts fourteen inputs 22 cycles apart from reset: code
   centres with full-scale steps both ways, mid-scale codes, and inputs 0.1 V
   below and above the range, which must give 0 and 255. With the limited
   copy it ran through at every corner and crossing (make steps on 4edbece,
   1053 to 1139 s). Every conversion was exact at six of them. At ff_hot_wcs
   code 255 read 254 twice, after the step up from code 0 and after the input
   at -0.1 V, the 1 LSB that the spacing deck gives there at 22 cycles. The
   top plate fell to between -0.299 and -0.339 V, lowest at ss_cold, either
   when the input gates handed the plates from code 255 to -0.1 V (ss_cold,
   ff_hot_low, ss_cold_bcs) or at the MSB trial of the input at 0.9 V (tt,
   ff_hot, ss_cold_high, ff_hot_wcs). That is below what convert shows, whose
   inputs stay in the range. Not mended here: the reference's second
   design takes the step and the dip.

Late decisions in the offset search
   A stand-in comparator that decided 600 ns after its clock edge, after the
   bench reads it, or a whole cycle late, let the search settle 8 mV off, and
   the offset bench printed offset_mv = 7.99 for a comparator of 1.3 mV. Only
   the failing decision-time measure voided the run. The offset is now printed
   only when decisions 18 to 20, at 1.56 mV on either side of the trip point,
   come out right.

Open DAC groups
   With no capacitance on its groups the DNL arithmetic divided by zero, and
   dac_dnl still printed major_carry_dnl_lsb = 0 after the errors. A group
   below 1 aF now leaves the figure out.

Data bits left mid-rail
   The read-out compared each data bit with half of vdd, so a bit held at
   0.65 V read as 1 and one at 0.55 V as 0, and the wake bench printed a wake
   time for a macro with a broken output. Any data bit between 10 % and 90 %
   of vdd now reads as code -1000. The convert bench's measures cannot leave a
   figure out, so there max_error_lsb comes out at 1000 or more and fails both
   level rows.

Sleep checked at one instant
   The wake bench read ready and pd_a only at the release (170 us), so a macro
   whose analog part slept for the last 10 us, or whose ready fell 5 us before
   the release, still gave a wake time. Both are now checked over the whole
   sleep from 75 us.

Stand-ins of the measurement cases
   A ternary in braces on a B-source line (v={k == 7 ? a : 0}) came out false,
   where the same braces on a V or E source gave the right value, so the
   stand-in macro sets its pins with V and E sources. Data bits made by floor()
   of a ramped code stepped a B-source into the 10 fF pin loads and stopped
   the transient (timestep too small), so the stand-ins drive each bit from a
   PWL source of its own.

Time-out of the measurement cases
   tests/bench_cases.py gave each case 300 s of wall-clock time. The
   whole-circuit case reset_on_edge, 137 us of transient with d_cosim, ran in
   under that on the machine of one CI run and in 419 to 432 s on another
   (ecd743c and d3bfb9d by hand, 18,835 points), so the check failed with no
   change to the circuit. Each analysis of a case now stops after 500,000
   points, about ten times the 43,123 of the longest case, and a case that
   stops there fails; the time-out of 1200 s only ends a hang. With the limit
   set to 1,000 points by hand, offset_positive and wake_first_valid failed
   with the stop and the AC cases passed.

Figures of a shortened line
   The first crossings table gave error for every convert figure, because
   signoff prints a bench's figures on one line that it shortens to the first
   twenty or so ("and 16 more"), and the table read only that line. The table
   now drops that ending and reads the remaining figures from the lines that
   the deck itself echoes into its run log.

Reference
---------

Start-up at ss_cold
   A first start-up with a diode-stack pull-up was too weak at ss_cold to fire
   and drew about 0.4 uA at tt. The start node is now precharged while pd is
   high, and the start-up device pulls the mirror gates down on release until
   the core current empties it, drawing no static current.

Loop gain of the reference buffer
   The first buffer reached 57 dB of loop gain, because the kit's NMOS output
   conductance limits both stages (an Early voltage of 2 to 4 V even at L of 4
   to 16 um). Longer channels and a cascode under the output stage, biased from
   vref_in, raise it to 64.7 dB at tt, still short of the 70 dB design target.

Systematic offset of the reference buffer
   Code 255's centre converted as 254 at ff_hot, with the top plate 0.89 mV
   below the hold node before the LSB decision. An operating point of the
   reference alone (schematic) put vrefp 0.31 mV high at tt, 0.27 mV at
   ss_cold and 0.83 mV at ff_hot. Leakage into the vref_in low-pass and out of
   fb was 4 to 15 pA, which is negligible. The error was the buffer's own
   offset: o1 sat 8 to 11 mV above d1, because the twelve sink units carried
   0.23 uA each against 0.2 uA in m3 once the divider took its 0.5 uA. With
   fourteen units the offset fell to 14 uV at tt and 43 uV at ss_cold, but
   ff_hot kept 0.41 mV with o1 and d1 equal. The rest was the off-leakage of
   MOFF, the power-down switch on o1, some nA at 70 C against 0.34 uA in each
   side of the pair. MOFFD, the same device on d1, balances it. vrefp is now
   2 uV, 42 uV and 13 uV off at tt, ss_cold and ff_hot, with the phase margin
   (70.1 deg at worst) and loop gain unchanged. In a convert run at ff_hot
   (schematic, before the end-of-conversion repair) every level converted
   exactly and max_residue_error_lsb was 0.135, at code 255.

Corner spread of the bias
   A single wide test device against the unit mirror showed a spread of 0.49
   to 2.4 times across corners, from the narrow-width effect. Every copy of the
   bias is now built from repeated unit instances, and the spread is 0.64 to
   1.8 times.

Tracking load on vcm
   While cm is high the top plate and the hold capacitor (about 4.6 pF) hang on
   vcm and cut the buffer's feedback factor above about 200 kHz, so tracking was
   the worst of the load states on the bench with the inductor break.
   buffer_loop includes it. With the amplifier input loaded, code 128 is the
   worst state at most corners, and tracking at ss_cold.

Full-scale steps between conversions
   The end of a conversion hands the bottom plates from the code to the next
   vin while cm is closed, so a step between two samples pushes its charge
   through the cm switches into vcm (about 0.8 pC for a full-scale step), and
   the buffer's loop answers through fb. The spacing deck (make spacing)
   converts the centres of codes 0 and 255 in turn, with a step up and a step
   down at 27, 24, 22, 20 and 18 cycles between starts. Every step down
   converted exactly, at every corner and crossing. A step up at 18 cycles
   converted code 255's centre as 236 at tt, 68 at ss_cold, 237 at
   ss_cold_high and 89 at ss_cold_bcs, and at 20 cycles as 229 at ss_cold.
   From 22 cycles on every step converted within 1 LSB (code 254 once, at
   ff_hot_wcs and 22 cycles). The shortest start spacing for a full-scale step
   is therefore 22 cycles, set by ss_cold, and the datasheet gives it, while
   the logic still takes a start 18 cycles after the one before. A path from
   vcm to the top and hold nodes that takes the step's charge faster is left to
   the reference's second design. convert keeps one step up at 22 cycles at
   every corner (step_error_lsb).

   The class-AB reference made it longer, not shorter. While cm is high its
   PMOS gate is held at the bias, so the step arrives at a class-A source of
   0.9 uA where it found 3.3 uA before, which is the likely cause; no run
   isolated it. The spacing
   deck, now with steps at 34 and 30 cycles as well, gives 24 cycles at
   ss_cold (12 codes low at 22), 22 at ss_cold_bcs and 20 or less elsewhere
   (make robustness's runs on 7bddc1d, limited copy). The datasheet gives
   24 cycles and convert steps up at 24; the steps and codes decks still run
   at 22 (signoff/pending, steps_below_spacing).

Phase margin with the amplifier input loaded
   buffer_loop broke the loop at the amplifier's input with an inductor and a
   large capacitor, so the divider's fb tap drove nothing, and the pole of its
   source resistance (about 375 kOhm) with the input pair's gate (about 0.1 pF)
   was missing. The bench now breaks the loop between the tap and the gate and
   injects there twice, once with a series voltage source and once with a shunt
   current source, and combines the two AC runs into the loop gain with both
   sides loaded (Middlebrook's double injection). Its known-answer cases run a
   linear stand-in whose margin follows from its poles, and the inductor break
   reads that stand-in 24.7 deg high. On the loaded bench the buffer as it was
   (Miller capacitor of 18 um square, about 0.49 pF, nulling resistor of 20 um
   of rhigh, 65 kOhm) gave 63.9, 68.5 and 57.4 deg at tt, ss_cold and ff_hot,
   58.3 deg at ff_hot at 1.08 V and 60.4 deg at the crossing ss_cold_bcs at
   1.32 V, each at code 128.

   The nulling resistor is now 45 um long (146 kOhm). Its zero moves down
   towards the crossover and returns the phase that the tap's pole takes.
   The crossover rises by 6 % at ff_hot, and the operating point and the loop
   gain stay where they were, because the resistor carries no DC current. A larger Miller capacitor pulls the crossover down towards the lag that
   vcm's load puts into the tracking state, so tracking became the worst state
   there. A longer resistor costs gain margin instead. The attempts, as the
   smallest margin of the four load states with its corner:

   .. list-table::
      :header-rows: 1

      * - Miller capacitor
        - nulling resistor
        - corners run
        - smallest margin
        - crossover at code 128
        - gain margin at code 128
      * - 18 um
        - 20 um
        - all, and the crossings
        - 57.4 deg, ff_hot
        - 1.39 MHz
        - 14.1 dB
      * - 24 um
        - 20 um
        - ff_hot
        - 64.9 deg, ff_hot at 1.08 V, tracking
        - 0.84 MHz
        -
      * - 22 um
        - 30 um
        - ff_hot
        - 67.7 deg, ff_hot at 1.08 V, tracking
        - 1.00 MHz
        -
      * - 18 um
        - 30 um
        - ff_hot
        - 61.4 deg, ff_hot
        - 1.42 MHz
        -
      * - 18 um
        - 35 um
        - all, and the crossings
        - 63.4 deg, ff_hot
        - 1.44 MHz
        -
      * - 18 um
        - 40 um
        - all, and the crossings
        - 65.3 deg, ff_hot
        - 1.46 MHz
        -
      * - 18 um
        - 45 um
        - all, and the crossings
        - 67.2 deg, ff_hot
        - 1.48 MHz
        - 12.6 dB
      * - 18 um
        - 50 um
        - ff_hot, ss_cold
        - 69.0 deg, ff_hot
        - 1.51 MHz
        -
      * - 18 um
        - 60 um
        - ff_hot, ss_cold
        - 72.2 deg, ff_hot
        - 1.58 MHz
        - 9.9 dB

   The gain margins are the ff_hot figures. 45 um meets the 65 deg aim at
   every corner, crossing and supply end with 2 deg to spare and keeps more
   than 12 dB of gain margin. The smallest loop gain is still 62.2 dB, at
   ff_hot and 1.08 V.

   The model bench's block runs of the reference moved little (schematic
   cells, extracted array, before and after the change, at the corner's own
   supply):

   .. list-table::
      :header-rows: 1

      * - corner
        - vrefp_error_128_mv
        - vrefp_error_64_mv
        - t_ready_us
      * - tt
        - 0.0055, then 0.0058
        - 0.0080, then 0.0090
        - 6.50, then 6.64
      * - ss_cold
        - 0, then 0.0006
        - 0.0071, then -0.0078
        - 10.01, then 10.09
      * - ss_cold at 1.32 V
        - -0.153, then -0.166
        - -0.159, then -0.175
        - 8.11, then 7.80
      * - ff_hot
        - 0.0080, then 0.0079
        - 0.0083, then 0.0083
        - 4.06, then 4.17
      * - ff_hot at 1.08 V
        - 0.0030, then 0.0031
        - 0.0036, then 0.0039
        - 4.72, then 4.82

   model_sndr kept its figures (49.70, 49.67 and 49.61 dB).

vrefp after the trial that follows a rejected MSB
   The model bench's block run of the reference with the real DAC load (schematic
   cells, extracted array) found vrefp 8.3 mV low at tt and 117 mV high at
   ss_cold 1 us after the trial that follows a rejected MSB, which draws about
   0.5 pC. At ss_cold the class-A output stage slews vrefp down to 0.6 V for
   0.3 us, and the NMOS sink, cut off meanwhile, lets it overshoot to 0.92 V
   before the loop recovers. With one clock cycle a bit that trial had only
   1 us. The model gave 31.6 dB at ss_cold with 80 missing codes, and
   whole-circuit runs of four levels each (extracted array, made outside CI
   with the agreement deck's stimulus) converted 63.5 LSB as 64 and 159.5 LSB as 160 at tt, and
   64.5 LSB as 63 at ss_cold. The eight levels of convert sit away from those
   thresholds, which is why they all converted exactly. Two attempts on the
   buffer itself, both on the block run at ss_cold: twice the input pair's tail
   current left 106 mV, and half as much again of the output stage's current
   left 15 mV and, by estimate, would have raised the analog power to about
   6.5 uW. Each bit now
   takes two clock cycles instead, which the 50-cycle frame allows: the trial
   is set on a rising edge and the comparator evaluates in the low half of the
   next cycle, so each trial has 3 us and the MSB 4 us. The same block run then
   reads 0.008 mV at tt and 0.007 mV at ss_cold, and the model gives 49.7 dB at
   both. A conversion takes 17 cycles, and the first valid code after pd
   release comes about 16 us later.

Class-AB output stage
   The class-A stage's fixed 3.3 uA pull-up could not source a trial's charge
   and was most of the analog power. The output stage is now class AB: the
   NMOS sink's gate (gn) is the first stage's output as before, and the PMOS
   source's gate (gp) follows gn through a 0.6 pF capacitor (CAC), so a trial
   that pulls vrefp down turns the sink off and the source on together. While
   cm is high (power-down, the wake count and every tracking phase) a small
   switch ties gp to the bias gate vb, so CAC is set again before each
   conversion and gp starts every conversion at the mirror's bias. A
   0.3u/100u PMOS beside the switch gives the held gate a DC path for the
   operating point. The nine source units carry 0.9 uA at tt, of which the
   divider takes 0.25 uA, and the sink keeps 0.39 uA at ss_cold, where a unit
   gives 64 nA. The divider runs at 0.25 uA with units of 123 um and a
   0.45 pF capacitor across its upper three units, which cancels the pole of
   the tap's 750 kOhm with the input pair's gate. The first stage runs at
   0.2 uA with a Miller capacitor of 0.6 pF, which puts the loop's crossover
   at 0.31 to 0.69 MHz, and its mirror has 18 um channels for the loop gain.
   The sink's four 1u/8u units carry the density of the mirror at the sink's
   standing current, so the systematic offset stays within 0.3 mV at vrefp
   (operating points at the corners and crossings, run by hand).

   On the loaded loop bench (signoff sim of buffer_loop and bias_start on
   dd80770, schematic) the smallest phase margin is 69.2 deg at ff_hot and
   68.8 deg at ff_hot at 1.08 V, every state at every corner above 68 deg,
   and the smallest loop gain 62.4 dB at ff_hot at 1.08 V. The reference takes
   0.20 uA of bias, 0.85 uA in the buffer and 0.25 uA in the divider at tt.
   convert on the same commit gave 1.60 uW of analog power at tt and 3.36 uW
   at ff_hot, against 4.69 and 9.45 uW before.

   The bias start-up at ss_cold rose from 4.1 us to 17.6 us, against the
   20 us row, because while pd is high and through the wake count CAC hangs
   on vb and the beta multiplier's 65 nA branches must charge it. With CAC at
   14 um square it was 5.9 us, with the trial errors within 0.1 mV of the
   20 um ones at tt, ss_cold and ff_hot and 1.0 mV at ff_hot_wcs, by hand on
   the candidate netlist; that size was not taken further, and CAC stays at
   20 um.

   Attempts that did not hold, on candidate netlists that are not committed,
   each with the kit's build of PSP, from copies of buffer_loop and of the
   model bench's trial and wake block runs at the three corners and four
   crossings, run by hand outside the sign-off:

   - A floating translinear control (a Monticelli-type NMOS and PMOS pair
     between the two output gates, their gates on two diode stacks of 50 nA,
     fed by a half unit into the PMOS gate node, with a replica of the pair in
     the first stage's diode branch so that both branches carry the same
     current) met the small-signal rows: 65.2 to 70.9 deg, 66.3 to 71.2 dB,
     -0.51 to +0.32 mV of systematic offset, 0.24 uA of sink current at
     ss_cold and 1.56 uA of reference current at tt. The trial block run read
     vrefp 5.8 mV low at tt and 24 mV low at ss_cold 3 us after the trial that
     follows a rejected MSB. The first stage drives only the NMOS gate, so
     the PMOS gate follows through the floating pair with no more than its
     50 nA, and after a trial both output devices stayed near 1.7 uA, a state
     that holds vrefp's net current while vrefp sits 15 mV low. Split Miller
     capacitors, a capacitor between the output gates, a full unit into the
     PMOS gate node and smaller output devices left 2.5 to 23 mV at ss_cold.
   - The AC-coupled gate with the 0.3u/100u element alone and no switch
     settled the trial to 0.07 mV at tt, ss_cold and ff_hot with thirteen
     units, but after pd the capacitor starts near the supply, and at ss_cold
     vrefp had not woken 37 us after pd_a fell, since the element's
     resistance is far higher there than at tt (the plan review's H2).
   - The switch driven by the macro's ready instead of cm, so that tracking
     is class AB too, settled every trial to 0.3 mV at the hot corners. But
     0.1 to 0.2 nA then flows through the element at the operating point,
     so gp is held only against that leak for as long as the macro stays
     awake, and at ss_cold at 1.32 V the operating point put gp 130 mV
     below vb with gn at 0.46 V, both output devices far above their
     quiescent current. Refreshing gp each frame bounds that drift to a
     conversion.
   - The 0.5 uA divider, nine or ten units and the same first stage gave
     55.0 to 57.8 dB of loop gain and 59.9 deg in the tracking state.

   Still missed: at ff_hot and ff_hot_wcs the trial block run reads vrefp
   0.54 and 0.93 mV above its tracking value at the decision instant, against
   the 0.31 mV of 0.1 LSB. The gp node drifts through the conversion with the
   source units' gate leakage and the element's pull, and both are largest
   there. With the switch alone and no element it read 0.42 mV at
   ff_hot_wcs, but the loop bench's conversion states then found no
   operating point at the hot corners. A 0.3u/300u element left 2.7 mV, and
   the element's gate on vref_in instead of vss 0.94 mV, with no operating
   point at the cold corners.

Wake time of the class-AB reference
   The model bench's wake block run puts vrefp within 0.1 LSB 10.5 to 34.0 us
   after pd_a falls, 34.0 us at ss_cold (signoff sim of the model bench on
   dd80770), against 4.1 to 10.0 us with the class-A stage. While cm holds
   gp, vrefp rises at the slew rate of the first stage into the Miller
   capacitor (0.13 uA into 0.6 pF at ss_cold), overshoots by 0.1 to 0.2 V
   while vcm's 4.6 pF charges through the divider, and recovers as the first
   stage walks gn back. The block run lasted 40 us, which left vrefp still
   settling at ss_cold and read 29.7 us there; it now lasts 60 us. WAKE_CYCLES
   is 26 (52 us, the slowest time and half again), so the first valid code
   comes about 91 us after pd falls, against 55.0 us before and the 100 us
   row, and convert's first start moved from 34 us to 62 us so that it comes
   after ready. Attempts on the wake, with the same tools as above, read on
   the 40 us block run: a refresh that ends 2, 4 or 8 us after pd_a's
   release, so that the stage is class AB for the rest of the wake, left 27
   to 32 us at ss_cold; the 0.5 uA divider left 27.8 us; two or four more
   tail units while cm is high left 27.6 to 28.3 us and raised the trial
   errors to 0.7 to 3.2 mV; source resistors of 40 and 66 um of rhigh in
   the input pair with twice its tail current left 29.0 to 35.7 us and cost
   3 to 7 dB of loop gain and up to 2.9 mV of systematic offset. The 70 us
   aim is missed.

Time step stops on the class-AB reference
   With the kit's build of PSP, convert at the crossing ss_cold_bcs stopped
   with a time step too small at 162.111 us (signoff sim on 7bddc1d), where
   it stopped at 276.129 us with the class-A reference, and the model bench's
   wake block run at ss_cold_bcs, run by hand on the candidate netlist,
   stopped at 0.44 us on vref_in. Both ran through with the limited copy of
   PSP, convert with every level exact (make crossings on ed64d08) and the
   wake block in 16.9 us. They are the kit model's failure of psp_nan_step
   (signoff/pending).

Operating point of the trial block run
   At ss_cold and 1.32 V the trial block run's operating point converged,
   for some orders of the same netlist, with fb 5 mV above vref_in and vrefp
   14 mV high, a point that the transient left within 2 us, so the run read
   -3.9 mV against +0.25 mV with another order. The run now tracks for 6 us
   before the MSB trial and takes its drift over the last microsecond of
   tracking.

Comparator
----------

Offset and gain of the first stage
   The second stage's input pair first added 0.69 mV of offset sigma. Its common
   source now sits on a diode-connected NMOS until the decision, so the latch
   trips at about 0.65 V on the first-stage outputs instead of about 0.3 V, and
   the first stage's gain ahead of it roughly doubles (0.40 mV).

Kickback and energy
   Two series PMOS in the first stage's tail, gated by the buffered latch nodes,
   stop the first stage once either side decides, so the input pair never
   reaches strong inversion. The common-mode kick at the end of evaluation is
   1.5 mV at tt and 2.7 mV at ss_cold, and the differential kick stays within
   35 uV.

Differential kick through vrefp
   In the whole circuit the comparator kicked both inputs up by several mV at
   the start of each evaluation, and the top plate, which reaches AC ground
   partly through the units on vrefp, rose more than the hold node. At trial
   255 the top rose 5.0 mV against 3.0 mV on hold, the last decision flipped,
   and codes 182, 219 and 255 read one low at tt. Only the charge of the first
   100 ns matters, while vrefp is still moving. The clock switch of the first
   stage now sits above the current limiter, so no precharged node is dumped
   onto the tail at the edge; a 152 fF cap_cmim slows the tail; the input pair
   went from 12u/2u to 4u/2u; and PMOS cascodes with their gates at vss hold
   the pair's drains still. The differential kick at trial 255 fell to 0.77 mV
   at tt and 0.47 mV at ss_cold, and those codes convert correctly. It is still
   above the 0.2 mV budget line.

Tried and dropped for the kick
   Capacitors from the inverted clock onto each input (2 and 4 fF) landed in
   2 ns while the kick builds over 50 ns, so the peak stayed at 3.2 mV. A
   smaller input pair alone let the precharged feed node jump a smaller tail
   further. A longer limiter left the fast part, which comes from the edge,
   unchanged. Clocked switches isolating the pair's drains in reset let the
   tail leak up to vdd and kicked the inputs by 38 mV at reset.

Cost of the lower kick
   The offset sigma rose from 0.73 to 1.19 mV (40 samples at tt), the energy
   from 79 to about 104 fJ a decision at tt, and the leakage with the clock low
   from 0.4 to 2.6 nA at tt. The tail capacitor also carries a little history
   from one decision to the next: one of the 40 offset samples repeated its
   test point with about 20 uV of hysteresis (repeat_ok = 0). These stay open.

Kick figure of the whole circuit
   convert prints kick_128_mv (the MSB decision at the centre of code 128) and
   kick_255_mv (the LSB decision at the centre of code 255). Each is the
   largest departure of the top plate against the hold node, with its sign,
   from its value 20 ns before the evaluation to its end. A probe deck of the
   analog part driven by kit buffers (schematic, tt) showed where it comes
   from. Both inputs rise by about 15 mV in common mode during an evaluation,
   and vrefp rises by 1.5 mV with them, so the top plate, which reaches AC
   ground partly through the units on vrefp, rises more than the hold node.
   At the LSB trial of code 255 the residue went from -1.43 mV to a peak of
   +0.04 mV about 220 ns after the clock edge, after the latch had decided
   (about 130 ns), and the decision was right. Three attempts were made to
   bring the peak under the 0.2 mV budget line, each in the same probe:

   1. A 2.4 pF cap_cmim on vrefp left the vrefp kick at 1.26 mV and the peak
      at 1.25 mV, because at the kick's time scale vrefp already looks like
      about 20 pF through the buffer's Miller capacitor. A run of eight trials
      stopped with a time step too small on vref_in.
   2. Half of hold_cap on vrefp matched the two inputs at trial 128 and
      halved the mismatch at trial 255 (peak 0.52 mV at 255, 0.02 mV at 128),
      but it moved the residue of trial 128 from -1.41 to -1.18 mV, because
      the hold node then follows vrefp between the sample and the decision,
      and it added 1 pF to the buffer's load.
   3. An input pair of 2.5u/2u in place of 4u/2u lowered the peak at 255 to
      0.62 mV but raised it at 128 to 0.34 mV, and the offset sigma would rise
      by about 1.26 times, past the 1.2 mV stretch row.

   None was kept, and the kick stays open against its budget line.

Offset sigma after the array's ring was added
   The comparator's offset sigma over 40 samples at tt rose from 1.19 mV
   (schematic array without its ring, CI run of commit 7f2c770) to 1.33 mV
   (extracted array), past the 1.2 mV stretch row. The offset bench at the
   same seeds on the schematic array of today, with its ring, gave 1.31 mV
   over 39 samples (signoff sim offset --schematic, commit ecbd0dd; sample 22
   stopped with a time step too small on the clock buffer's inner node, at
   6.6 us, during the search). The extracted array's load is therefore not the
   cause. ngspice draws the kit's mismatch parameters in the order of the
   deck, and the offset deck places the array and the hold capacitor ahead of
   the comparator, so the ring's 68 dummy units and the resized hold capacitor
   most likely shift every draw of the comparator's transistors and make the
   40 samples a new set. The old deck was not run again to show it. The sigma of 40 samples has a
   standard error of about 11 %, and 1.19 and 1.33 mV lie within about one
   standard error of their mean. The comparator is unchanged, the 2 mV row
   holds, and the stretch row is listed as missed with its figure. Sample 22's
   time step was met only on the schematic array, which CI does not run.

Input pair for the stretch row
   The pair was widened at its 2 um length, as a longer pair kicks harder for
   the same area. Each candidate ran the offset bench over 40 samples at tt and
   convert at tt, ss_cold and ff_hot, with the schematic comparator on the
   extracted array (signoff sim on fd85e86 with the sizes changed, kit build of
   PSP). The bound was convert's kicks on the same view before the resizing,
   kick_255_mv 1.31, 0.97 and 1.49 mV and kick_128_mv 0.34, 0.25 and 0.37 mV at
   tt, ss_cold and ff_hot (CI run of e6db95e).

   .. list-table::
      :header-rows: 1

      * - Input pair, second-stage pair
        - Offset sigma
        - kick_255_mv, tt, ss_cold, ff_hot
        - kick_128_mv, tt, ss_cold, ff_hot
      * - 4u/2u, 1u/2u (before)
        - 1.334 mV
        - 1.31, 0.97, 1.49
        - 0.34, 0.25, 0.37
      * - 6u/2u, 1u/2u
        - 1.126 mV (39 samples)
        - not run
        - not run
      * - 6u/2u, 2u/2u
        - 1.064 mV
        - 1.49, 1.07, 1.60
        - 0.41, 0.29, 0.43
      * - 5u/2u, 2u/2u
        - 1.161 mV
        - 1.35, stopped, 1.47
        - 0.36, stopped, 0.39
      * - 8u/2u, 2u/2u
        - 0.930 mV
        - not run
        - not run
      * - 4u/2u, 2u/2u
        - 1.295 mV
        - 1.19, 0.82, 1.37
        - 0.32, 0.21, 0.34
      * - 5u/2u, 4u/2u
        - 1.145 mV
        - 1.14, 0.73 (limited copy), 1.41
        - 0.31, 0.19 (limited copy), 0.34
      * - 6u/2u, 4u/2u
        - 1.046 mV
        - 1.25, stopped, 1.54
        - 0.35, stopped, 0.38

   A wider input pair kicked harder at every corner, by about 0.15 mV at tt
   for each um of width. A wider second-stage pair lowered the kick instead,
   by 0.12 to 0.15 mV from 1u to 2u with the 4u pair and by 0.06 to 0.21 mV
   from 2u to 4u with the 5u pair, and it lowered the offset a little, since
   its own offset is divided by the first stage's gain. Why the second stage
   lowers the kick was not probed. 5u/2u with the 4u/2u second stage was the
   widest pair whose kicks stayed under the bound at tt and ff_hot, and at
   ss_cold, where its convert stopped with the kit's build (below), the
   limited copy of PSP gave 0.73 and 0.19 mV. Drawn, it decided too slowly
   (Comparator layout), and the second stage became 3u/2u.

   Failures on the way:

   - 6u/2u with the 1u/2u second stage: sample 31 of the offset bench stopped
     with a time step too small on the kit clock buffer's inner node at
     11.6 us, with the kit's build of PSP. The same seed ran through with
     every other sizing.
   - 6u/2u with the 2u/2u second stage: at ss_cold the model's leakage block
     run found its operating point only through ngspice's transient fallback,
     and convert's command refused it. Code 255 read 254 at ff_hot.
   - 5u/2u with the 2u/2u second stage: convert at ss_cold stopped with a time
     step too small at 368.2 us on a node of the logic's comparator input
     buffer, with the kit's build.
   - 5u/2u and 6u/2u with the 4u/2u second stage: convert at ss_cold stopped
     at 462.2 us with the kit's build, with no node named.
   - Half of the kick at trial 255 is the top plate's rise through vrefp, not
     the mismatch of hold_cap, which is already matched within 0.1 % without
     the shared loads (dac_dnl). hold_cap 1.5 % smaller (units of 9.2 um in
     place of 9.27 um) with the 6u/2u pair lowered kick_255_mv by only 0.02 mV
     at tt and ff_hot and kick_128_mv by 0.02 mV, so the match is no lever
     for this kick, and hold_cap stays as it was.

DAC and switches
----------------

Top plate below ground at the MSB trial
   When the input gates hand the plates to the MSB trial, the groups on vss
   fall from vin in about 1 ns, while b7 must be held on vrefp by a buffer
   that sources a few uA. b7 is dragged down with the top plate and recovers
   over some 100 ns, and at code 255's centre the top plate dips to about
   -0.22 V (convert, extracted array, every corner). On the extracted array
   this put code 255's centre at 254 at ff_hot, with max_residue_error_lsb at
   0.318. A probe of the analog part driven by kit buffers (extracted array,
   ff_hot) placed the cause in the off cm_switch on the top plate, which
   conducts from vcm while its source is below ground: the residue before the
   LSB decision was -0.51 mV against about -1.44 mV ideal. Two attempts:

   1. A slower pull-down in dac_switch (the vss NMOS at l = 1 um) made the dip
      -0.19 V and the residue -0.81 mV.
   2. Two switches in series for each of top and hold, which hold the off
      stack shut, gave -1.05 mV, and -1.15 mV with the slower pull-down as
      well. At tt and ss_cold the residue moved by under 0.05 mV.

   The stacked switches are kept, with the dummies unchanged, since the
   device on the top-plate side still returns half of its channel charge
   there. The pull-down stays as it was, because the gain was small and it
   slows every trial. The dip itself is still there and is listed.

Switch leakage at ff_hot
   Each dac_switch leaks about 2.9 nA at ff_hot (26 nA for nine). Narrower
   logic NMOS and longer PMOS changed little, and longer NMOS leak more in this
   kit, so the sizes stay and the leakage takes about 9 % of the sleep row.

DAC array layout
----------------

Bus coupling through the plate gaps
   The first drawing ran the bottom-plate buses on Metal4 straight under the
   plates, with every strap crossing over a plate. Magic still found about
   12 aF between the straps and each bus for every 0.6 um gap between plates
   that the bus passed, so a bus coupled to top by its length and not by its
   group's size. The small groups, whose single units lie far from the exit,
   gained the most, and the MSB carry came out 0.55 LSB off at tt without
   mismatch. Metal5 strips on vss down the gaps, with the pitch widened to
   4.2 um to fit them, changed the coupling very little. The buses now run on
   Metal3 under a Metal4 plane on vss, which each unit passes through a pad in
   a hole, and the carry is 0.03 LSB off.

Orientation of the ring units
   Magic's getcell turns a cell by 90 so that its west side faces south, not
   north. The first ring rows therefore had their TopMetal1 on the inner half,
   about 1 um from the bars, and failed TM1.b and MIM.e. The top row is placed at
   90 and the bottom row at 270.

Room for the bars
   The bars that join the straps need 1.64 um of TopMetal1 and 1.64 um of
   space to the ring's own TopMetal1, which a 0.6 um gap cannot give. The end
   rows of the ring sit 5.8 um from the last active rows, while the side
   columns keep the array's pitch.

hold_cap in the array's own configuration
   A cell without a layout in a configuration of kind analog stands every row
   of its bench on the schematic, so dac_major_carry failed in dac_array.toml
   once dac_dnl loaded the hold node. That configuration includes hold_cap as a
   plain subcircuit instead, while pavoc.toml keeps it in its library.

Comparator layout
-----------------

Decision time of the first drawing
   layout/comparator.tcl first drew every routing channel with vss and vdd
   shield tracks between neighbours, and x, y and the first-stage outputs dm
   and dp on several tracks each. With the 5u/2u pair and the 4u/2u second
   stage the extracted comparator decided at half an LSB in 240.8 ns at
   ss_cold and 233.9 ns at ss_cold_bcs (comparator.toml), against 200 ns, and
   141.7 ns at tt, where the schematic took 104 to 111 ns. x and y carried
   16.7 fF of wiring each, 6.7 fF of it to vss, and dm and dp 6.9 fF.
   Deleting one net's extracted capacitors from the netlist and running the
   deck again at ss_cold gave 204 ns without those of x and y and 207 ns
   without those of dm and dp, and 230 to 248 ns for each of the others
   (drain_m and drain_p, xb and yb, clkb, foot, q and qb, the tail stack).
   Three attempts:

   1. The latch, its buffers and the NOR latch at twice the width: 236.7 ns.
      The time is spent discharging x and y through the second stage, which
      a stronger latch does not shorten.
   2. The first stage's current limiter at 7 um in place of 10 um: 195.1 ns,
      but the offset deck's common-mode kick at ss_cold doubled (1.46 to
      2.94 mV), which the limiter is there to prevent.
   3. The shield tracks removed, x and y crossing once on the axis with a
      Metal4 bridge each, and dm and dp on one track each: x and y 7.9 fF,
      dm and dp 4.0 fF, and 205.2 ns at ss_cold, 198.0 ns at ss_cold_bcs.

   The routing of the third attempt is kept, with the second-stage pair at
   3u/2u in place of 4u/2u, which lowers the load on dm and dp: 188.7 ns at
   ss_cold, 181.5 ns at ss_cold_bcs and 115.6 ns at tt. With the first drawing
   the 2u/2u second stage had given 207.9 ns. The twins stay within 1 % of
   each other (x and y 7.88 and 7.80 fF), and inp and inm within 0.7 %.

Block runs of the model with the larger comparator
   With the 5u/2u pair and the 4u/2u second stage at ss_cold (schematic,
   limited copy of PSP), the noise block run found no decision of its free
   comparator within the 595 ns of its clock pulse, because both inputs sat
   on one node and the latch could hang at its metastable point. The free
   comparator now sees half an LSB, the decision row's overdrive, and its
   integration time is taken there.

   At ss_cold and 1.32 V (and with the 6u/2u pair at 1.08 V) the leakage
   block run found its operating point only through ngspice's transient
   fallback, which the model bench refuses, and with the drawn comparator so
   did the trial block run at ss_cold and both block runs at the crossings
   ss_cold_high and ss_cold_bcs. A first mend set nodesets on the
   comparator's tail stack, which floats between off devices in reset. It
   let the leakage run converge on the schematic, but it picked another of
   the tail's DC points: run by hand with the limited copy, two of the 18
   leakage figures at tt moved by 5 % and 13 % (-23.9 against -25.0 pA and
   -9.5 against -10.8 pA), and at ss_cold and 1.32 V some moved by up to a
   factor of two, because the floating tail keeps some of its history
   through the first period. With the extracted comparator the trial run
   still failed with nodesets on every comparator node at the schematic's
   solution. It converges without the extracted devices' pre_layout=0, and
   with it once the DC solver may take 1000 Newton iterations in place of
   100. Both block runs now set itl1=1000 and no nodeset on the tail. Run by
   hand on the same extracted netlists at tt, the trial figures and all 18
   leakage figures were the same with and without the limit, and at
   ss_cold_high and ss_cold_bcs both runs then converged directly.

   The CI run of edc58b4 then failed model_sndr_supply at ss_cold and 1.32 V
   with the kit's build: the trial run found no operating point there with
   1000 iterations, nor by hand with 5000 or 20000, and from the transient
   fallback's point vrefp was still 3.6 mV low and moving 1.4 mV a
   microsecond at the trial. The trial run now tracks for 30 us in place of
   6 us, and from that point vrefp is 0.15 mV from the settled wake run with
   no drift. At tt, where the DC point converges, every trial figure was the
   same as with 6 us (run by hand on that CI run's netlist), and the model
   bench's runs took 136 to 160 s in place of 85 to 96 s.

Kick of the drawn comparator
   With the routing above, convert's kicks on the extracted comparator were
   kick_255_mv 1.51, 1.11 and 1.67 mV and kick_128_mv 0.39, 0.28 and 0.42 mV
   at tt, ss_cold and ff_hot (signoff sim on 4e491c8, kit build), against
   1.22, 0.82 and 1.41 mV and 0.34, 0.22 and 0.37 mV for the same sizes on
   the schematic (fd85e86 with the sizes changed). The offset deck's
   common-mode kick at tt was 0.456 mV against 0.176 mV. Each input bus ran
   on Metal2 beside the other device's drain track, meant to cancel the
   pair's gate-drain capacitance in the differential kick, and each input
   coupled about 3.6 fF to the pair's drains and tail. Those nodes swing by
   hundreds of mV when the comparator fires, and the whole circuit's
   differential kick follows the common-mode kick through vrefp. The gates
   now rise to input buses on Metal5: about 1.3 fF to the drains and tail,
   and a common-mode kick of 0.258 mV at tt.

Metal1 beside the dummies
   Each dummy of the input rows had a Metal1 plate over its source and drain
   only, 1.11 um wide, with its gate contacts 0.21 um above and below on the
   same vdd metal. M1.e asks 0.22 um beside a line wider than 0.3 um over a
   run of more than 1 um, and the eight notches broke it. The kit's KLayout
   deck (run_drc.py, full rule set) reported nothing there; each gap lay
   inside one polygon. The plate now covers the dummy from one gate contact
   to the other. In the extracted comparator (signoff's pex on ecd743c and on
   this change) drain_m and drain_p each gained 0.04 fF to vdd and inm and
   inp each 0.03 fF, vdd gained 0.13 fF to vss, and no other capacitor moved
   by more than 0.001 fF. The offset deck at tt on the extracted comparator
   (signoff sim, kit build) read an offset of 0.204 mV against 0.203 mV, a
   decision at half an LSB in 113.70 ns against 113.66 ns, and a common-mode
   kick of 0.259 mV against 0.258 mV.
