// Testbench top with lo_tx feeding lo_dsm directly, for bit-true checks without a loop.
module lo_fsk_bench (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               run,
  input  logic               tx_data,
  input  logic [3:0]         channel,
  output logic               tx_strobe,
  output logic               sample,
  output logic signed [12:0] shaped,
  output logic signed [12:0] offset,
  output logic [3:0]         p,
  output logic               s,
  output logic               overload
);

  logic [19:0] frac;

  lo_tx tx (
    .clk       (clk),
    .rst_n     (rst_n),
    .run       (run),
    .tx_data   (tx_data),
    .tx_strobe (tx_strobe),
    .sample    (sample),
    .shaped    (shaped),
    .offset    (offset)
  );

  // the modulator sees the new offset one cycle after sample, as through a register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      frac <= lo_channel_pkg::channel_frac(channel);
    else
      frac <= lo_channel_pkg::channel_frac(channel) + 20'(offset);
  end

  lo_dsm dsm (
    .clk       (clk),
    .rst_n     (rst_n),
    .frac      (frac),
    .dither_en (1'b1),
    .hold      (1'b0),
    .p         (p),
    .s         (s),
    .overload  (overload)
  );

endmodule
