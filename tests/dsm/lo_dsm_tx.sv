// Modulator fed with a fraction offset through the pre-emphasis, one sample every 20 clock edges.
module lo_dsm_tx (
  input  logic               clk,        // div_clk
  input  logic               rst_n,
  input  logic [3:0]         channel,
  input  logic               dither_en,
  input  logic signed [12:0] offset,     // LSB of the 20-bit fraction, before the pre-emphasis
  output logic [3:0]         p,
  output logic               s,
  output logic               overload
);

  localparam int SAMPLE_CYCLES = 20;

  logic [4:0]         phase;
  logic               sample;
  logic signed [12:0] shaped;

  // SAMPLE TIMING
  // The samples are counted on div_clk, which in lock runs at the reference's rate. The harness,
  // the settling run and the model then share one ratio sequence whatever the order of their
  // reference and divider edges.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      phase <= '0;
    else
      phase <= (phase == 5'(SAMPLE_CYCLES - 1)) ? '0 : phase + 5'd1;
  end

  assign sample = phase == 5'(SAMPLE_CYCLES - 1);

  // PRE-EMPHASIS AND MODULATOR
  lo_preemph preemph (
    .clk    (clk),
    .rst_n  (rst_n),
    .clear  (1'b0),
    .sample (sample),
    .x      (offset),
    .y      (shaped)
  );

  lo_dsm modulator (
    .clk       (clk),
    .rst_n     (rst_n),
    .frac      (lo_channel_pkg::channel_frac(channel) + 20'(shaped)),
    .dither_en (dither_en),
    .hold      (1'b0),
    .p         (p),
    .s         (s),
    .overload  (overload)
  );

endmodule
