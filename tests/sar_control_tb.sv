`timescale 1ns / 1ps

module sar_control_tb;

  localparam real PERIOD = 2000.0;
  localparam real LSB = 0.8 / 256.0;
  localparam int SYNC_CYCLES = 2;
  localparam int WAKE_CYCLES = 26;

  logic       clk = 1'b0;
  logic       clk_run = 1'b1;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       pd = 1'b0;
  logic       comp;
  logic       smp, cm, comp_clk, pd_a, valid, ready;
  logic [7:0] dac, data;
  real        vin = 0.0;

  int         passed = 0;
  int         failed = 0;
  int         unknown = 0;
  int         level = 0;
  int         evaluations = 0;

  sar_control dut (.*);

  pavoc_model analog (
      .vin(vin), .vref_in(0.5), .smp(smp), .cm(cm), .comp_clk(comp_clk), .pd_a(pd_a),
      .d7(dac[7]), .d6(dac[6]), .d5(dac[5]), .d4(dac[4]), .d3(dac[3]), .d2(dac[2]), .d1(dac[1]), .d0(dac[0]),
      .comp(comp), .vdd(1.2), .vss(0.0)
  );

  always #(PERIOD / 2) if (clk_run) clk = ~clk;

  // input at the centre of a code
  task automatic set_level(input int value);
    level = value;
    vin = (value + 0.5) * LSB;
  endtask

  // all outputs in one vector, for the unknown-value checks
  logic [21:0] outputs;
  assign outputs = {smp, cm, comp_clk, pd_a, dac, data, valid, ready};

  // reduction xor is x where any bit is x or z
  function automatic bit known(input logic [21:0] bits);
    return (^bits) !== 1'bx;
  endfunction

  task automatic check_known(input string what);
    if (!known(outputs)) unknown++;
    check(known(outputs), $sformatf("an output is unknown %s: %b", what, outputs));
  endtask

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // outputs on every clock, pd and rst_n edge once the first reset is released
  bit    released = 1'b0;
  int    unknown_edges = 0;
  string first_unknown = "none";

  always @(clk or pd or rst_n) begin
    #1;
    if (released && !known(outputs)) begin
      if (unknown_edges == 0) first_unknown = $sformatf("at %0t ns: %b", $time, outputs);
      unknown_edges++;
    end
  end

  // every decision falls in a conversion, with the input gates shut and the analog part awake
  int stray_decisions = 0;

  // the msb is decided 2.5 cycles after the sampling edge, every later bit 2 cycles after
  // the one before, so that vrefp has settled from each trial
  time   sample_edge;
  int    decisions_since_sample = 0;
  int    timing_errors = 0;
  string first_timing_error = "none";
  time   last_decision;

  always @(posedge comp_clk) begin
    time expected;
    evaluations++;
    expected = decisions_since_sample == 0 ? sample_edge + 5 * PERIOD / 2 : last_decision + 2 * PERIOD;
    if ($time != expected) begin
      if (timing_errors == 0)
        first_timing_error = $sformatf("decision %0d at %0t ns, expected at %0t ns", decisions_since_sample, $time, expected);
      timing_errors++;
    end
    decisions_since_sample++;
    last_decision = $time;
    #1;
    if (pd_a || cm || smp) stray_decisions++;
  end

  // Rising edges from each release of pd or rst_n to ready, counted strictly after the
  // release. A release on a rising edge may or may not be seen by that edge, as with any
  // synchroniser, so ready then rises one edge earlier or on time.
  logic awake;
  int   release_edges = 0;
  int   releases = 0;
  int   wakes = 0;
  time  ready_rose;
  time  release_time = 0;
  bit   release_on_edge = 1'b0;

  assign awake = rst_n && !pd;

  always @(posedge awake) begin
    releases++;
    release_time  = $time;
    release_edges = 0;
  end

  always @(posedge clk) if ($time > release_time && !ready) release_edges++;

  always @(posedge ready) begin
    ready_rose = $time;
    #1;
    wakes++;
    if (release_on_edge)
      check(release_edges == SYNC_CYCLES + WAKE_CYCLES || release_edges == SYNC_CYCLES + WAKE_CYCLES - 1,
            $sformatf("ready rose %0d clock edges after a release on an edge, not %0d or %0d", release_edges,
                      SYNC_CYCLES + WAKE_CYCLES - 1, SYNC_CYCLES + WAKE_CYCLES));
    else
      check(release_edges == SYNC_CYCLES + WAKE_CYCLES,
            $sformatf("ready rose %0d clock edges after the release, not %0d", release_edges, SYNC_CYCLES + WAKE_CYCLES));
  end

  always @(negedge ready) check(!awake, "ready fell while awake");

  always @(negedge cm) begin
    sample_edge = $time;
    decisions_since_sample = 0;
  end

  // end of a conversion: cm closes on the final code and the input gates follow it
  int    ends = 0;
  int    valids = 0;
  int    final_code = -1;
  int    end_code = -1;
  int    smp_code = -1;
  bit    end_smp, end_valid;
  time   cm_rose, smp_rose;
  int    sequence_errors = 0;
  string first_sequence_error = "none";
  bit    cm_was = 1'b1;

  task automatic sequence_error(input string what);
    if (sequence_errors == 0) first_sequence_error = $sformatf("at %0t ns: %s", $time, what);
    sequence_errors++;
  endtask

  always @(posedge cm) begin
    cm_rose = $time;
    #1;
    if (!pd_a) begin
      ends++;
      end_code  = dac;
      end_smp   = smp;
      end_valid = valid;
      if (!(valid && !smp && dac == data))
        sequence_error($sformatf("cm rose with dac %0d, data %0d, smp %b", dac, data, smp));
    end
  end

  always @(posedge smp) begin
    smp_rose = $time;
    #1;
    smp_code = dac;
  end

  // plates on every clock edge: a trial while converting, the last code while tracking,
  // and 0 only after a sleep
  always @(clk) begin
    #1;
    if (valid && clk) valids++;
    if (!cm && pd_a) sequence_error("pd_a high during a conversion");
    if (pd_a) final_code = -1;
    else if (cm && !cm_was) final_code = dac;
    else if (cm && final_code >= 0 && dac != final_code)
      sequence_error($sformatf("dac went from %0d to %0d while tracking", final_code, dac));
    else if (cm && final_code < 0 && dac != 0)
      sequence_error($sformatf("dac %0d while tracking after a sleep", dac));
    else if (!cm && dac == 0) sequence_error("dac is 0 during a conversion");
    cm_was = cm;
  end

  task automatic report;
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // first code that comes with valid within a number of cycles, and ready then
  task automatic first_valid(input int count, output int code, output bit seen);
    seen = 1'b0;
    code = -1;
    repeat (count) begin
      @(posedge clk);
      #1;
      if (valid && !seen) begin
        seen = 1'b1;
        code = data;
        check(ready, "valid without ready");
        check($time - 1 - sample_edge == 17 * PERIOD,
              $sformatf("valid %0t ns after the sampling edge, not 17 cycles", $time - 1 - sample_edge));
      end
    end
  endtask

  task automatic convert(input int value, output int code, output bit seen);
    set_level(value);
    evaluations = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    first_valid(22, code, seen);
  endtask

  // reset and pd asserted and released on a rising edge, on a falling edge or between edges
  typedef enum {RISING, FALLING, BETWEEN} instant_t;

  function automatic string instant_name(input instant_t instant);
    case (instant)
      RISING:  return "on a rising edge";
      FALLING: return "on a falling edge";
      default: return "between edges";
    endcase
  endfunction

  // the next rising edge, the falling edge after it, or a point in between
  task automatic wait_instant(input instant_t instant);
    @(posedge clk);
    case (instant)
      RISING:  ;
      FALLING: @(negedge clk);
      default: #(PERIOD * 0.3);
    endcase
  endtask

  // A conversion is abandoned on the edge that sets its second trial, which changes the
  // plates, or in the cycle after it. The assertions avoid the comparator's evaluation
  // half-cycle, because a falling edge there latches eval into the clock gate at the same
  // instant as the clear. An edge that coincides with the assertion may clear the code.
  task automatic mode_change(input bit by_reset, input instant_t asserted, input instant_t released_at,
                             input int value);
    string name;
    int    held, valids_before, result, trial;
    bit    converted;

    if (by_reset) name = "rst_n";
    else name = "pd";
    name = $sformatf("%s asserted %s and released %s", name, instant_name(asserted), instant_name(released_at));
    check(ready && !pd_a, {name, ": not awake before the case"});
    held = data;
    set_level(value);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles(2);
    check(!cm && !smp && dac != 0, {name, ": not converting before the assertion"});
    valids_before = valids;
    trial = dac;

    wait_instant(asserted);
    if (asserted != RISING) trial = dac;
    if (by_reset) rst_n = 1'b0;
    else pd = 1'b1;
    #1;
    check(cm && !smp && pd_a && !ready && !valid,
          $sformatf("%s: cm %b, smp %b, pd_a %b, ready %b, valid %b at once", name, cm, smp, pd_a, ready, valid));
    if (asserted == RISING) check(dac != trial, {name, ": the asserting edge neither set the trial nor cleared it"});
    else check(dac == trial, {name, ": the code left the plates before the next clock edge"});
    check(data == (by_reset ? 0 : held), $sformatf("%s: data %0d at once, not %0d", name, data, by_reset ? 0 : held));
    check_known({"with ", name});
    cycles(1);
    check(dac == 0, $sformatf("%s: dac %0d after the next clock edge, not 0", name, dac));
    cycles(2);

    wait_instant(released_at);
    release_on_edge = released_at == RISING;
    if (by_reset) rst_n = 1'b1;
    else pd = 1'b0;
    #1;
    check(!ready && pd_a && cm, {name, ": awake at the release"});
    cycles(SYNC_CYCLES + WAKE_CYCLES - 2);
    check(!ready, {name, ": ready rose before the wake count"});
    cycles(2);
    check(ready && !pd_a, {name, ": not ready after the wake count"});
    release_on_edge = 1'b0;
    check(valids == valids_before, {name, ": a valid followed the abandoned conversion"});
    check(data == (by_reset ? 0 : held), $sformatf("%s: data %0d after the wake, not %0d", name, data, by_reset ? 0 : held));

    convert(value, result, converted);
    check(converted && result == value, $sformatf("%s: the next conversion of %0d gave %0d", name, value, result));
    cycles(2);
  endtask

  int code;
  int value;
  int levels[] = '{0, 1, 36, 73, 109, 127, 128, 146, 182, 219, 254, 255};
  bit seen;
  int trial;
  time cm_fall, smp_fall;

  initial begin
    $timeformat(-9, 0, "", 0);

    // reset
    #(PERIOD * 2.3);
    check_known("in reset");
    check(pd_a && cm && !smp && !ready && dac == 0, "reset holds the analog part asleep");
    rst_n = 1'b1;
    released = 1'b1;

    // wake from reset with pd low
    cycles(SYNC_CYCLES + WAKE_CYCLES - 1);
    check(!ready, "ready rose before the wake count");
    cycles(1);
    check(ready && !pd_a && smp && cm, "ready, tracking after wake");
    check_known("after wake");

    // codes across the range, each its own conversion
    foreach (levels[i]) begin
      value = levels[i];
      convert(value, code, seen);
      check(seen && code == value, $sformatf("level %0d converted to %0d", value, code));
      check(evaluations == 8, $sformatf("%0d comparator decisions, not 8", evaluations));
      check(end_valid && !end_smp && end_code == value,
            $sformatf("level %0d: cm rose on dac %0d, smp %b", value, end_code, end_smp));
      cycles(2);
      check(smp_rose - cm_rose == PERIOD / 2, $sformatf("smp rose %0d ns after cm", $signed(smp_rose - cm_rose)));
      check(smp_code == value, $sformatf("level %0d: smp rose on dac %0d", value, smp_code));
      check(!valid, "valid lasted more than one cycle");
    end

    // the top plate opens first, the input gates half a cycle later, and the input
    // moves once they have shut
    set_level(77);
    @(negedge clk) start = 1'b1;
    @(negedge cm) cm_fall = $time;
    @(negedge smp) smp_fall = $time;
    start = 1'b0;
    check(smp_fall - cm_fall > PERIOD * 0.4 && smp_fall - cm_fall < PERIOD * 0.6, "smp did not fall half a cycle after cm");
    #(PERIOD * 0.2);
    vin = 180.5 * LSB;
    first_valid(20, code, seen);
    check(seen && code == 77, $sformatf("level 77, moved to 180 after sampling, converted to %0d", code));

    // pd during a conversion abandons it
    set_level(200);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles(3);
    #(PERIOD * 0.3);
    trial = dac;
    check(!pd_a && !cm && !smp, "not converting before pd");
    pd = 1'b1;
    #10;
    check(pd_a && !ready && !smp && cm, "pd did not stop the conversion at once");
    check(trial != 0 && dac == trial, $sformatf("pd changed dac from %0d to %0d before a clock edge", trial, dac));
    cycles(1);
    check(dac == 0, "the code outlived the first clock edge in power-down");
    cycles(11);
    check(!valid, "valid after an abandoned conversion");
    check(data == 77, "data not held through sleep");

    // a start in sleep is not taken
    @(negedge clk) start = 1'b1;
    cycles(4);
    check(!valid && !ready && dac == 0, "a start converted in sleep");
    start = 1'b0;

    // wake, with a start that comes before ready and waits for it
    pd = 1'b0;
    cycles(5);
    set_level(150);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    check(!ready && dac == 0, "conversion began before ready");
    first_valid(48, code, seen);
    check(seen && code == 150, "the waiting start was lost or wrong");
    check(sample_edge - ready_rose == PERIOD,
          $sformatf("the waiting start was sampled %0d ns after ready rose", $signed(sample_edge - ready_rose)));

    // sleep with the clock stopped: the logic must still see pd
    check(ready, "not ready before the stopped-clock sleep");
    @(negedge clk) clk_run = 1'b0;
    #(PERIOD * 3);
    pd = 1'b1;
    #10;
    check(pd_a && !ready, "pd was missed with the clock stopped");
    #(PERIOD * 5);
    pd = 1'b0;
    #(PERIOD * 2);
    clk_run = 1'b1;
    set_level(255);
    start = 1'b1;
    first_valid(55, code, seen);
    start = 1'b0;
    check(seen && code == 255, $sformatf("first code after a stopped-clock sleep is %0d", code));

    // a start held high converts again at the end of each conversion, so the last one ends first
    cycles(18);

    // pd during a conversion with the clock stopped: the code stays until the clock returns
    set_level(90);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles(3);
    @(negedge clk) clk_run = 1'b0;
    trial = dac;
    #(PERIOD * 0.1) pd = 1'b1;
    #(PERIOD * 5);
    check(pd_a && cm && !smp && trial != 0 && dac == trial,
          $sformatf("stopped clock: pd left cm %b, dac %0d from %0d", cm, dac, trial));
    pd = 1'b0;
    #(PERIOD * 2);
    check(dac == trial, "the code changed with the clock stopped");
    clk_run = 1'b1;
    @(posedge clk) #1;
    check(pd_a && dac == 0, "the first clock edge after a stopped-clock sleep left the code");
    cycles(SYNC_CYCLES + WAKE_CYCLES);
    check(ready, "not ready after the stopped-clock sleep");
    convert(90, code, seen);
    check(seen && code == 90, $sformatf("first code after a sleep in a conversion is %0d", code));
    cycles(2);

    // reset in the middle of a conversion
    set_level(20);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles(4);
    #(PERIOD * 0.3);
    trial = dac;
    rst_n = 1'b0;
    #10;
    check_known("in a second reset");
    check(pd_a && cm && !smp && data == 0 && !valid, "reset did not clear the state");
    check(trial != 0 && dac == trial, $sformatf("reset changed dac from %0d to %0d before a clock edge", trial, dac));
    cycles(1);
    check(dac == 0, "the code outlived the first clock edge in reset");
    check_known("after a clock edge in reset");

    // the conversion after that reset
    rst_n = 1'b1;
    cycles(SYNC_CYCLES + WAKE_CYCLES + 1);
    check(ready, "not ready after the second reset");
    convert(20, code, seen);
    check(seen && code == 20, $sformatf("first code after a reset in a conversion is %0d", code));
    cycles(2);

    // mode changes against the clock
    mode_change(1'b1, RISING, RISING, 45);
    mode_change(1'b1, FALLING, FALLING, 210);
    mode_change(1'b1, BETWEEN, BETWEEN, 3);
    mode_change(1'b0, RISING, RISING, 133);
    mode_change(1'b0, FALLING, FALLING, 250);
    mode_change(1'b0, BETWEEN, RISING, 64);

    check(ends == valids && ends > 0, $sformatf("%0d ends of conversion for %0d valid pulses", ends, valids));
    check(sequence_errors == 0,
          $sformatf("%0d errors in the end-of-conversion sequence, first %s", sequence_errors, first_sequence_error));
    check(stray_decisions == 0, $sformatf("%0d decisions outside a conversion", stray_decisions));
    check(timing_errors == 0, $sformatf("%0d decisions off their edge, first %s", timing_errors, first_timing_error));
    check(wakes == releases && releases == 11, $sformatf("ready rose %0d times after %0d releases", wakes, releases));
    unknown += unknown_edges;
    check(unknown_edges == 0, $sformatf("%0d edges with an unknown output, first %s", unknown_edges, first_unknown));
    report();
  end

  // a sequence that waits for an edge that never comes still ends with the figures
  initial begin
    #(PERIOD * 1600);
    check(1'b0, "the testbench did not finish within 1600 cycles");
    report();
  end

endmodule
