// Real-number model of the tri-state phase-frequency detector.
`timescale 1ns/1fs
module lo_pfd_model (
  input  logic ref_clk,
  input  logic fb_clk,
  output logic up,
  output logic dn
);

  logic resetting;

  initial begin
    up        = 1'b0;
    dn        = 1'b0;
    resetting = 1'b0;
  end

  // FLOPS
  // An edge that arrives while the reset pulse is on is lost, as in the TSPC flops.
  always @(posedge ref_clk)
    if (!resetting)
      up = 1'b1;

  always @(posedge fb_clk)
    if (!resetting)
      dn = 1'b1;

  // RESET PULSE
  always @(posedge (up & dn)) begin
    resetting = 1'b1;
    #(lo_params::pfd_reset * 1.0e9);
    up        = 1'b0;
    dn        = 1'b0;
    resetting = 1'b0;
  end

endmodule
