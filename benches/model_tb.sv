`timescale 1ns / 1ps

module model_tb;

  // 50 cycles a frame: 10,001.4 S/s, so 4096 samples hold 103 cycles of 251.5 Hz
  localparam real PERIOD = 1999.72;
  localparam int FRAME = 50;
  localparam real VREF = 0.5;
  localparam real LSB = 0.8 / 256.0;
  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic pd = 1'b0;
  logic comp, smp, cm, comp_clk, pd_a, valid, ready;
  logic [7:0] dac, data;
  real vin = 0.0;

  sar_control control (.*);

  pavoc_model analog (
      .vin(vin), .vref_in(VREF), .smp(smp), .cm(cm), .comp_clk(comp_clk), .pd_a(pd_a),
      .d7(dac[7]), .d6(dac[6]), .d5(dac[5]), .d4(dac[4]), .d3(dac[3]), .d2(dac[2]), .d1(dac[1]), .d0(dac[0]),
      .comp(comp), .vdd(1.2), .vss(0.0)
  );

  always #(PERIOD / 2) clk = ~clk;

  string mode, record;
  int samples, file, converted;
  real frequency, level;

  // input at the next rising edge, which samples it
  function automatic real input_at(input int index, input real t);
    if (mode == "sine") return 0.4 + 0.4 * $sin(2.0 * PI * frequency * t);
    if (mode == "ramp") return (-1.0 + 258.0 * index / samples) * LSB;
    if ($sscanf(mode, "level=%g", level) != 1) $fatal(1, "model_tb: unknown mode %s", mode);
    return level;
  endfunction

  always @(posedge clk) if (valid) begin
    $fdisplay(file, "%0d", data);
    converted++;
  end

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode");
    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "model_tb: no +samples");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "model_tb: no +record");
    frequency = 251.5;
    file = $fopen(record, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", record);
    converted = 0;

    // reset, then the wake count
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait (ready);

    // one start a frame, raised on the falling edge before its sampling edge
    for (int n = 0; n < samples; n++) begin
      @(negedge clk);
      vin = input_at(n, $realtime * 1e-9 + PERIOD / 2 * 1e-9);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      repeat (FRAME - 2) @(negedge clk);
    end
    repeat (FRAME) @(negedge clk);
    $fdisplay(file, "end %0d", converted);
    $fclose(file);
    $finish;
  end

endmodule
