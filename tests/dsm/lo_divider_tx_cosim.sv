// Bit-true pulse-swallow divider with the transmit modulator, for d_cosim in the settling run.
module lo_divider_tx_cosim (
  input  logic [19:0] in,   // {offset[12:0], channel[3:0], dither_en, rst_n, vco_clk}
  output logic [6:0]  out   // {overload, s, p[3:0], div_out}
);

  logic       vco_clk;
  logic       rst_n;
  logic [3:0] p;
  logic       s;
  logic       overload;
  logic [4:0] count;
  logic [4:0] fall_count;
  logic       div_out;

  assign vco_clk = in[0];
  assign rst_n   = in[1];

  // DIVIDER
  // The counter of rtl/lo_divider_cosim.sv: N = 2P + S reloads at terminal count with div_out
  // rising, and div_out stays high for P cycles.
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
  lo_dsm_tx modulator (
    .clk       (div_out),
    .rst_n     (rst_n),
    .channel   (in[6:3]),
    .dither_en (in[2]),
    .offset    (signed'(in[19:7])),
    .p         (p),
    .s         (s),
    .overload  (overload)
  );

  assign out = {overload, s, p, div_out};

endmodule
