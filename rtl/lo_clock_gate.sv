// Integrated clock gate for a clock that stops between uses.
module lo_clock_gate (
  input  logic clk,
  input  logic enable,     // synchronous to clk
  output logic gated
);

  // A two-state simulator starts in reset with no falling edge of rst_n, so a gated register takes
  // its reset value only at a clock edge. The ref_clk and div_clk enables are held high in reset.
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
