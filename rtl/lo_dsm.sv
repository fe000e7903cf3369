// Third-order feedforward delta-sigma modulator that sets the divider's P and S.
module lo_dsm (
  input  logic        clk,        // div_clk
  input  logic        rst_n,
  input  logic [19:0] frac,       // fraction of 2^20
  input  logic        dither_en,
  input  logic        hold,
  output logic [3:0]  p,
  output logic        s,
  output logic        overload    // sticky until reset
);

  // The datapath carries one bit below the frac LSB, so the dither can be +-2^-21 with zero mean
  // and the channel frequency does not move when it is enabled.
  localparam int FRACTION = 21;
  localparam int WIDTH    = FRACTION + 5;  // integer part -16..15
  localparam int Y_BITS   = WIDTH - FRACTION;

  localparam logic [22:0]        LFSR_SEED = 23'h5A5A5A;
  localparam logic [WIDTH-1:0]   HALF      = WIDTH'(1) << (FRACTION - 1);
  localparam logic signed [Y_BITS-1:0] Y_MIN = -Y_BITS'(3);
  localparam logic signed [Y_BITS-1:0] Y_MAX = Y_BITS'(4);

  logic [22:0]              lfsr;          // x^23 + x^18 + 1
  logic signed [WIDTH-1:0]  integrator1, integrator2, integrator3;
  logic signed [WIDTH-1:0]  base;
  logic signed [WIDTH-1:0]  x;
  logic signed [WIDTH-1:0]  quantizer_in;
  logic signed [WIDTH-1:0]  feedback;
  logic signed [Y_BITS-1:0] level;
  logic signed [Y_BITS-1:0] y;
  logic [4:0]               ratio;
  logic                     out_of_range;

  // INPUT AND DITHER
  assign base = signed'(WIDTH'({frac, 1'b0}));
  assign x    = !dither_en ? base : lfsr[0] ? base + WIDTH'(1) : base - WIDTH'(1);

  // LOOP FILTER AND QUANTIZER
  // Delaying integrators with feedforward weights 3, 3, 1 and a direct input path,
  // so STF = 1 and NTF = (1 - z^-1)^3.
  always_comb begin
    quantizer_in = x + WIDTH'(3) * integrator1 + WIDTH'(3) * integrator2 + integrator3;
    level        = Y_BITS'((quantizer_in + signed'(HALF)) >>> FRACTION);
    out_of_range = (level < Y_MIN) || (level > Y_MAX);
    if (level < Y_MIN)
      y = Y_MIN;
    else if (level > Y_MAX)
      y = Y_MAX;
    else
      y = level;
    feedback = WIDTH'(y) <<< FRACTION;
    ratio    = 5'(12 + y);              // N = 2P + S
  end

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr        <= LFSR_SEED;
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
      p           <= 4'd6;
      s           <= 1'b0;
      overload    <= 1'b0;
    end else begin
      lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
      if (hold) begin
        p <= 4'd6;
        s <= 1'b0;
      end else begin
        integrator1 <= integrator1 + x - feedback;
        integrator2 <= integrator2 + integrator1;
        integrator3 <= integrator3 + integrator2;
        p           <= ratio[4:1];
        s           <= ratio[0];
        overload    <= overload | out_of_range;
      end
    end
  end

endmodule
