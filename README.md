# pavoc

pavoc is an 8-bit successive-approximation ADC macro for IHP SG13G2. It converts 0 to 0.8 V at 10 kS/s from a 1.2 V supply (1.08 to 1.32 V, 0 to 70 C) in under 8 uW, and sleeps between bursts. It serves the biopotential channel of a wearable or implantable monitor.

The input is sampled on the bottom plates of a binary-weighted DAC of 256 cap_cmim units while the top plate is held at the 0.4 V common mode. A PMOS-input double-tail dynamic latched comparator compares the top plate, once per bit, with a copy of the common mode that a second switch samples onto a matched capacitor at the same instant. Both comparator inputs are then equal floating nodes, so kickback, switch injection and gate leakage act on them alike. A two-stage Miller buffer lifts the chip's 0.5 V reference to the 0.8 V full scale through an rhigh divider whose 0.4 V tap is the common mode, and a beta-multiplier current reference biases it. One SystemVerilog module, sar_control, runs the conversion and the power-down and wake sequence.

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

RESULTS_TABLE

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | analog supply, 1.08 to 1.32 V |
| vddd, vssd | supply | control logic supply, same level |
| vin | input | 0 to 0.8 V, from a source of up to 1 kOhm |
| vref_in | input | 0.5 V chip reference, gate load only |
| clk | input | 500 kHz; may be stopped while pd is high |
| rst_n | input | reset, asynchronous assert |
| start | input | conversion request, sampled on the rising edge of clk |
| pd | input | power-down, high sleeps; acts without a clock |
| data[7:0] | output | last code, held through sleep |
| valid | output | high for one cycle when data is new |
| ready | output | high once the wake time has elapsed |

A conversion takes 10 clock cycles. The rising edge that takes start opens the common-mode switches (the sampling instant) and sets the MSB trial, which the input gates release half a cycle later. Each bit takes one cycle, with the comparator evaluating in the low half. After pd falls, or rst_n rises with pd low, ready rises after 2 synchroniser cycles and 24 wake cycles (52 us). A start that arrives earlier waits for ready. pd raised during a conversion abandons it, and no valid follows.

## Building and testing

The project needs these tools, all on the chip machine image:

- `signoff`, the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.
- ngspice 45 with d_cosim and `vlnggen`, Verilator, Icarus Verilog, xschem, and the IHP SG13G2 kit (ihp-sg13g2 0.3.0) under `$PDK_ROOT`.

`make` netlists the leaf cells from cells/, builds the Verilator library of sar_control and converts the eight levels at the typical corner, printing the codes. `make test` is the test command: the project's own checks (`make check`: generated schematics against their generators, Verilator lint, and the sar_control testbench in Icarus), then `signoff run` on each configuration in signoff/, then the open items. `.ci/run` installs what CI needs and calls `make test`.

One bench at one corner runs with `signoff sim signoff/pavoc.toml BENCH --corner tt`.

## Verification

VERIFICATION

## Tree

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics, with the generators of the DAC array and of the reference cells |
| spice/ | the hand-written level above the leaves (pavoc.spice) and the estimated wire loads |
| rtl/ | sar_control and the d_cosim wrapper |
| benches/ | ngspice decks, one a bench |
| signoff/ | the configuration, the copied locked limits and the open items |
| tests/ | the sar_control testbench, planted faults (tests/faults/), test inputs (tests/cases/) and outside files (tests/fixtures/) |
| doc/ | design review and design notes |
