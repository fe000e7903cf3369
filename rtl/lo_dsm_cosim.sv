// Modulator with channel table, packed into one input and one output vector for d_cosim.
module lo_dsm_cosim (
  input  logic [6:0] in,   // {channel[3:0], dither_en, rst_n, div_clk}
  output logic [5:0] out   // {overload, s, p[3:0]}
);

  logic [3:0] p;
  logic       s;
  logic       overload;

  lo_dsm modulator (
    .clk       (in[0]),
    .rst_n     (in[1]),
    .frac      (lo_channel_pkg::channel_frac(in[6:3])),
    .dither_en (in[2]),
    .hold      (1'b0),
    .p         (p),
    .s         (s),
    .overload  (overload)
  );

  assign out = {overload, s, p};

endmodule
