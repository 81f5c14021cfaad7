`timescale 1ns / 1ps

module sar_control_tb;

  localparam real PERIOD = 2000.0;

  logic       clk = 1'b0;
  logic       clk_run = 1'b1;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       pd = 1'b0;
  logic       comp;
  logic       smp, cm, comp_clk, pd_a, valid, ready;
  logic [7:0] dac, data;

  int         passed = 0;
  int         failed = 0;
  int         unknown = 0;
  int         level = 0;
  int         evaluations = 0;
  int         held_code = 0;

  sar_control dut (.*);

  always #(PERIOD / 2) if (clk_run) clk = ~clk;

  // ideal comparator: the top plate is above vcm when the trial exceeds the sampled level
  always @(posedge comp_clk) begin
    evaluations++;
    comp = (int'(dac) * 2 > level * 2 + 1);
  end

  always @(negedge cm) if (!pd_a) held_code = level;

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
      end
    end
  endtask

  task automatic convert(input int value, output int code, output bit seen);
    level = value;
    evaluations = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    first_valid(14, code, seen);
  endtask

  int code;
  int value;
  int levels[] = '{0, 1, 36, 73, 109, 127, 128, 146, 182, 219, 254, 255};
  bit seen;
  time cm_fall, smp_fall;

  initial begin
    comp = 1'b0;

    // reset
    #(PERIOD * 2.3);
    check_known("in reset");
    check(pd_a && cm && !smp && !ready && dac == 0, "reset holds the analog part asleep");
    rst_n = 1'b1;

    // wake from reset with pd low
    cycles(25);
    check(!ready, "ready rose before the wake count");
    cycles(2);
    check(ready && !pd_a && smp && cm, "ready, tracking after wake");
    check_known("after wake");

    // codes across the range, each its own conversion
    foreach (levels[i]) begin
      value = levels[i];
      convert(value, code, seen);
      check(seen && code == value, $sformatf("level %0d converted to %0d", value, code));
      check(evaluations == 8, $sformatf("%0d comparator decisions, not 8", evaluations));
      cycles(2);
      check(!valid, "valid lasted more than one cycle");
    end

    // the top plate opens first, the input gates half a cycle later
    level = 77;
    @(negedge clk) start = 1'b1;
    @(negedge cm) cm_fall = $time;
    @(negedge smp) smp_fall = $time;
    start = 1'b0;
    check(smp_fall - cm_fall > PERIOD * 0.4 && smp_fall - cm_fall < PERIOD * 0.6, "smp did not fall half a cycle after cm");
    cycles(12);

    // pd during a conversion abandons it
    level = 200;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles(3);
    pd = 1'b1;
    #10;
    check(pd_a && !ready && !smp && cm && dac == 0, "pd did not stop the conversion at once");
    cycles(12);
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
    level = 150;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    check(!ready && dac == 0, "conversion began before ready");
    first_valid(40, code, seen);
    check(seen && code == 150, "the waiting start was lost or wrong");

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
    level = 255;
    start = 1'b1;
    first_valid(45, code, seen);
    start = 1'b0;
    check(seen && code == 255, $sformatf("first code after a stopped-clock sleep is %0d", code));

    // reset in the middle of a conversion
    level = 20;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles(4);
    rst_n = 1'b0;
    #10;
    check_known("in a second reset");
    check(pd_a && data == 0 && !valid, "reset did not clear the state");

    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
