// d_cosim takes one input and one output vector, since vlnggen reorders ports.
// vlnggen writes no width for a port of 17 to 32 bits, so dout is padded to 33.
module pavoc_cosim (
    input  logic [4:0]  din,
    output logic [32:0] dout
);

  logic       smp, cm, comp_clk, pd_a, valid, ready;
  logic [7:0] dac, data;

  sar_control control (
      .clk     (din[0]),
      .rst_n   (din[1]),
      .start   (din[2]),
      .pd      (din[3]),
      .comp    (din[4]),
      .smp     (smp),
      .cm      (cm),
      .comp_clk(comp_clk),
      .pd_a    (pd_a),
      .dac     (dac),
      .data    (data),
      .valid   (valid),
      .ready   (ready)
  );

  assign dout = {11'b0, ready, valid, data, dac, pd_a, comp_clk, cm, smp};

endmodule
