// Bit-true behavioural pulse-swallow divider with its modulator, for d_cosim in behavioural loop runs.
module lo_divider_cosim (
  input  logic [6:0] in,   // {channel[3:0], dither_en, rst_n, vco_clk}
  output logic [6:0] out   // {overload, s, p[3:0], div_out}
);

  logic       vco_clk;
  logic       rst_n;
  logic [3:0] p;
  logic       s;
  logic       overload;
  logic [4:0] count;       // vco_clk edges left in the period
  logic [4:0] fall_count;  // count at which div_out falls
  logic       div_out;

  assign vco_clk = in[0];
  assign rst_n   = in[1];

  // DIVIDER
  // The counter reloads N = 2P + S from the P and S present at terminal count, and div_out rises on
  // the same edge. The modulator is clocked by that edge, so its new P and S set the next period.
  // div_out stays high for P vco_clk cycles, the first half of the period rounded down.
  always_ff @(posedge vco_clk or negedge rst_n) begin
    if (!rst_n) begin
      count      <= 5'd1;
      fall_count <= 5'd0;
      div_out    <= 1'b0;
    end else if (count == 5'd1) begin
      count      <= {p, 1'b0} + 5'(s);
      fall_count <= 5'(p) + 5'(s);
      div_out    <= 1'b1;
    end else begin
      count <= count - 5'd1;
      if (count - 5'd1 == fall_count)
        div_out <= 1'b0;
    end
  end

  // MODULATOR
  lo_dsm modulator (
    .clk       (div_out),
    .rst_n     (rst_n),
    .frac      (lo_channel_pkg::channel_frac(in[6:3])),
    .dither_en (in[2]),
    .hold      (1'b0),
    .p         (p),
    .s         (s),
    .overload  (overload)
  );

  assign out = {overload, s, p, div_out};

endmodule
