`timescale 1ns / 1ps

module sar_control_gates_tb;

  localparam real HALF = 1000.0;
  localparam int SYNC_CYCLES = 2;
  localparam int WAKE_CYCLES = 26;
  localparam int CONVERSION_CYCLES = 17;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       pd = 1'b0;
  logic       comp = 1'b0;
  logic       smp, cm, comp_clk, pd_a, valid, ready;
  logic [7:0] dac, data;

  int passed = 0;
  int failed = 0;

  sar_control dut (.*);

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // the clock is driven here, so that an edge and another input can change in one assignment
  task automatic rise;
    #(HALF) clk = 1'b1;
  endtask

  task automatic fall;
    #(HALF) clk = 1'b0;
  endtask

  task automatic cycles(input int count);
    repeat (count) begin
      fall;
      rise;
    end
  endtask

  // rising edges until ready, the last one included
  task automatic edges_to_ready(output int count);
    count = 0;
    while (!ready && count < 4 * (SYNC_CYCLES + WAKE_CYCLES)) begin
      cycles(1);
      count++;
      #1;
    end
  endtask

  // comp is held low, so every trial is kept and a conversion gives 255
  task automatic convert(input string name);
    int count;
    fall;
    start = 1'b1;
    rise;
    #1;
    check(!cm, {name, ": the conversion was not taken"});
    fall;
    start = 1'b0;
    rise;
    count = 1;
    #1;
    while (!valid && count < 2 * CONVERSION_CYCLES) begin
      cycles(1);
      count++;
      #1;
    end
    check(valid && count == CONVERSION_CYCLES && data == 255,
          $sformatf("%s: valid %b after %0d cycles with data %0d", name, valid, count, data));
  endtask

  // a conversion abandoned by rst_n or pd changing on the edge that sets its second trial
  task automatic abandon(input bit by_reset);
    string name;
    int    count, held;
    bit    saw_valid;

    if (by_reset) name = "rst_n on a rising edge";
    else name = "pd on a rising edge";
    held = data;
    fall;
    start = 1'b1;
    rise;
    fall;
    start = 1'b0;
    rise;
    cycles(1);
    #1;
    check(!cm && dac == 8'h80, $sformatf("%s: dac %0d, cm %b before the edge", name, dac, cm));

    fall;
    if (by_reset) #(HALF) {clk, rst_n} = 2'b10;
    else #(HALF) {clk, pd} = 2'b11;
    #1;
    check(cm && !smp && pd_a && !ready && !valid,
          $sformatf("%s: cm %b, smp %b, pd_a %b, ready %b, valid %b", name, cm, smp, pd_a, ready, valid));
    check(data == (by_reset ? 0 : held), $sformatf("%s: data %0d", name, data));
    check(dac == 8'hc0 || dac == 0, $sformatf("%s: dac %0d after the asserting edge", name, dac));
    cycles(1);
    #1;
    check(dac == 0, $sformatf("%s: dac %0d after the next edge", name, dac));

    // released on a rising edge as well; the edge may or may not count
    saw_valid = 1'b0;
    cycles(2);
    fall;
    if (by_reset) #(HALF) {clk, rst_n} = 2'b11;
    else #(HALF) {clk, pd} = 2'b10;
    #1;
    check(!ready && pd_a, {name, ": awake at the release"});
    count = 0;
    while (!ready && count < 4 * (SYNC_CYCLES + WAKE_CYCLES)) begin
      cycles(1);
      count++;
      #1;
      saw_valid |= valid;
    end
    check(count == SYNC_CYCLES + WAKE_CYCLES || count == SYNC_CYCLES + WAKE_CYCLES - 1,
          $sformatf("%s: ready %0d edges after a release on an edge", name, count));
    check(!saw_valid, {name, ": a valid followed the abandoned conversion"});
    check(data == (by_reset ? 0 : held), $sformatf("%s: data %0d after the wake", name, data));
  endtask

  int count;

  initial begin
    $timeformat(-9, 0, "", 0);

    // reset, released between edges
    cycles(3);
    #1;
    check(pd_a && cm && !smp && !ready && !valid && dac == 0 && data == 0, "reset state");
    #(HALF * 0.3) rst_n = 1'b1;
    edges_to_ready(count);
    check(count == SYNC_CYCLES + WAKE_CYCLES, $sformatf("ready %0d edges after reset", count));

    convert("first conversion");
    abandon(1'b1);
    convert("conversion after reset");
    abandon(1'b0);
    convert("conversion after pd");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
