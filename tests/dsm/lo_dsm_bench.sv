// Testbench top that feeds lo_dsm from the channel table and exposes its quantizer.
module lo_dsm_bench (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [3:0]         channel,
  input  logic               dither_en,
  input  logic               hold,
  output logic [19:0]        frac,
  output logic [3:0]         p,
  output logic               s,
  output logic               overload,
  output logic signed [25:0] x,
  output logic signed [25:0] quantizer_in
);

  assign frac = lo_channel_pkg::channel_frac(channel);

  lo_dsm dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .frac      (frac),
    .dither_en (dither_en),
    .hold      (hold),
    .p         (p),
    .s         (s),
    .overload  (overload)
  );

  assign x            = dut.x;
  assign quantizer_in = dut.quantizer_in;

endmodule
