module sar_control #(
    // vrefp settles within 0.1 lsb 34.0 us after pd_a falls at ss_cold, the slowest corner
    // or crossing. Half again is 51.0 us, so 26 cycles of 2 us.
    parameter int WAKE_CYCLES = 26
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       pd,
    input  logic       comp,
    output logic       smp,
    output logic       cm,
    output logic       comp_clk,
    output logic       pd_a,
    output logic [7:0] dac,
    output logic [7:0] data,
    output logic       valid,
    output logic       ready
);

  // pd acts without a clock, so the macro sleeps even if the host stops clk first;
  // only the release of pd and rst_n is synchronised
  logic awake_n;
  assign awake_n = rst_n & ~pd;

  logic [1:0] sleep_sync;
  logic       asleep;

  always_ff @(posedge clk or negedge awake_n) begin
    if (!awake_n) sleep_sync <= 2'b11;
    else sleep_sync <= {sleep_sync[0], 1'b0};
  end

  assign asleep = sleep_sync[1];

  // wake count
  logic [$clog2(WAKE_CYCLES)-1:0] wake_count;

  always_ff @(posedge clk or negedge awake_n) begin
    if (!awake_n) begin
      wake_count <= '0;
      ready      <= 1'b0;
    end else if (!asleep && !ready) begin
      if (wake_count == $bits(wake_count)'(WAKE_CYCLES - 1)) ready <= 1'b1;
      else wake_count <= wake_count + 1'b1;
    end
  end

  // conversion
  logic       busy;
  logic       pending;
  logic       eval;
  logic       cm_hold;
  logic       take;
  logic [4:0] step;
  logic [7:0] code;
  logic [2:0] decided;

  assign take = !busy && ready && (start || pending);

  // Each bit takes two cycles: the trial is set on a rising edge, and the comparator
  // evaluates in the low half of the next cycle, so vrefp has 3 us to recover from the
  // trial's charge (4 us for the msb). The bit decided on an even step, 7 down to 0:
  assign decided = 3'(4'd8 - step[4:1]);

  always_ff @(posedge clk or negedge awake_n) begin
    if (!awake_n) begin
      busy    <= 1'b0;
      pending <= 1'b0;
      eval    <= 1'b0;
      cm_hold <= 1'b1;
      step    <= '0;
      valid   <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (take) begin
        // sampling instant: the top plate leaves vcm
        busy    <= 1'b1;
        pending <= 1'b0;
        cm_hold <= 1'b0;
        step    <= '0;
      end else if (!busy) begin
        if (start) pending <= 1'b1;
      end else begin
        step <= step + 1'b1;
        eval <= step[0];
        if (step == 5'd16) begin
          busy    <= 1'b0;
          eval    <= 1'b0;
          cm_hold <= 1'b1;
          valid   <= 1'b1;
        end
      end
    end
  end

  // trial code
  // No asynchronous clear here, because dropping every bottom plate to vss under a
  // floating top plate pulls it below ground. pd and reset close cm at once, and the
  // code is cleared on the first clock edge while asleep. Reset holds asleep, so the
  // register needs no reset of its own.
  always_ff @(posedge clk) begin
    if (asleep) code <= '0;
    else if (take) code <= 8'h80;
    else if (busy && step != 0 && !step[0]) begin
      // the top plate rises above vcm when the trial exceeds vin
      code[decided] <= ~comp;
      if (step != 5'd16) code[decided-1'b1] <= 1'b1;
    end
  end

  // data is held through sleep and cleared only by reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) data <= '0;
    else if (busy && step == 5'd16) data <= {code[7:1], ~comp};
  end

  // the input gates open half a cycle after the top plate, and close half a cycle after it
  logic smp_hold;

  always_ff @(negedge clk or negedge awake_n) begin
    if (!awake_n) smp_hold <= 1'b0;
    else smp_hold <= !busy && !asleep;
  end

  // comparator clock
  // The kit's clock gate on the inverted clock passes the low half of each cycle while
  // eval is held. An AND of eval and the clock could glitch as eval rises just after clk.
  logic clk_n;
  assign clk_n = ~clk;

  sg13g2_lgcp_1 comparator_gate (
      .GCLK(comp_clk),
      .CLK (clk_n),
      .GATE(eval)
  );

  // outputs
  assign smp      = smp_hold;
  assign cm       = cm_hold;
  assign pd_a     = asleep;
  assign dac      = code;

endmodule
