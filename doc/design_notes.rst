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

Run time of the convert bench
   Ten conversions at the 10 kS/s rate (1.03 ms) took about 27 CPU minutes at
   one corner against the 6-minute budget. The levels now convert every 24 us
   after ready, each its own conversion with its level settled before the
   sample, and one 100 us frame at 10 kS/s follows for the active power. The
   option xtrtol=7 restores ngspice's analog truncation tolerance, which it
   tightens to 1 when XSPICE devices are present, and halves the time points.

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

Corner spread of the bias
   A single wide test device against the unit mirror showed a spread of 0.49
   to 2.4 times across corners, from the narrow-width effect. Every copy of the
   bias is now built from repeated unit instances, and the spread is 0.64 to
   1.8 times.

Tracking load on vcm
   While cm is high the top plate and the hold capacitor (about 4.6 pF) hang on
   vcm and cut the buffer's feedback factor above about 200 kHz, so tracking is
   the worst of the load states. buffer_loop includes it.

DAC and switches
----------------

Switch leakage at ff_hot
   Each dac_switch leaks about 2.9 nA at ff_hot (26 nA for nine). Narrower
   logic NMOS and longer PMOS changed little, and longer NMOS leak more in this
   kit, so the sizes stay and the leakage takes about 9 % of the sleep row.
