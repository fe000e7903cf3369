// Integrated clock gate for a clock that stops between uses.
module lo_clock_gate (
  input  logic clk,
  input  logic enable,     // synchronous to clk
  output logic gated
);

  // Synthesis instantiates the kit's gate and simulation models its latch, so yosys infers none.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated = clk && enable_latched;
`endif

endmodule
