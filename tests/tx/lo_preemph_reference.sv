// The former single-cycle lo_preemph datapath, kept as the reference for lo_preemph_bench.
module lo_preemph_reference (
  input  logic               clk,      // ref_clk
  input  logic               rst_n,
  input  logic               clear,    // state and output to zero
  input  logic               sample,   // one cycle: take x, update y
  input  logic signed [12:0] x,        // LSB of the 20-bit fraction
  output logic signed [12:0] y         // held between samples, saturated
);

  // y = x + (1 - z^-1) (r1 / (1 - p1 z^-1) + r2 / (1 - p2 z^-1)) x, so the DC gain is 1 whatever
  // the coefficients. The values are printed by rtl/lo_tx_fit.py from rtl/lo_tx_loop.txt, and
  // tests/test_lo_tx_fit.py holds them equal to its output.
  localparam int COEF_FRACTION  = 14;
  localparam int STATE_FRACTION = 10;
  localparam int COEF_BITS      = 20;
  localparam int STATE_BITS     = 16 + STATE_FRACTION;
  localparam int PRODUCT_BITS   = COEF_BITS + STATE_BITS;

  localparam logic signed [COEF_BITS-1:0] P1 = 20'sd14162;   // pole of each section
  localparam logic signed [COEF_BITS-1:0] P2 = 20'sd0;
  localparam logic signed [COEF_BITS-1:0] Q1 = -20'sd4584;   // r p, the weight of each old state
  localparam logic signed [COEF_BITS-1:0] Q2 = 20'sd0;
  localparam logic signed [COEF_BITS-1:0] C0 = 20'sd18379;   // r1 + r2, the weight of the new difference

  localparam logic signed [PRODUCT_BITS-1:0] TRUNCATE = PRODUCT_BITS'((1 << COEF_FRACTION) - 1);
  localparam logic signed [PRODUCT_BITS-1:0] HALF     = PRODUCT_BITS'(1) <<< (COEF_FRACTION + STATE_FRACTION - 1);
  localparam logic signed [PRODUCT_BITS-1:0] Y_MAX    = PRODUCT_BITS'(4095);
  localparam logic signed [PRODUCT_BITS-1:0] Y_MIN    = -PRODUCT_BITS'(4096);

  logic signed [12:0]             x_last;
  logic signed [STATE_BITS-1:0]   state1, state2;
  logic signed [STATE_BITS-1:0]   state1_next, state2_next;
  logic signed [STATE_BITS-1:0]   step;
  logic signed [PRODUCT_BITS-1:0] decay1, decay2;
  logic signed [PRODUCT_BITS-1:0] sum;
  logic signed [PRODUCT_BITS-1:0] total;
  logic signed [12:0]             y_next;

  // DIFFERENCE
  assign step = STATE_BITS'(x - x_last) <<< STATE_FRACTION;

  // SECTIONS
  // Each product is truncated toward zero, so with no input the states shrink to exactly zero and
  // no rounding can hold a limit cycle or a DC offset.
  assign decay1 = PRODUCT_BITS'(P1) * PRODUCT_BITS'(state1);
  assign decay2 = PRODUCT_BITS'(P2) * PRODUCT_BITS'(state2);
  assign state1_next = STATE_BITS'(((decay1 < 0) ? decay1 + TRUNCATE : decay1) >>> COEF_FRACTION) + step;
  assign state2_next = STATE_BITS'(((decay2 < 0) ? decay2 + TRUNCATE : decay2) >>> COEF_FRACTION) + step;

  // OUTPUT
  always_comb begin
    sum   = PRODUCT_BITS'(Q1) * PRODUCT_BITS'(state1) + PRODUCT_BITS'(Q2) * PRODUCT_BITS'(state2)
          + PRODUCT_BITS'(C0) * PRODUCT_BITS'(step);
    total = PRODUCT_BITS'(x) + ((sum + HALF) >>> (COEF_FRACTION + STATE_FRACTION));
    if (total > Y_MAX)
      y_next = 13'sd4095;
    else if (total < Y_MIN)
      y_next = -13'sd4096;
    else
      y_next = 13'(total);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      x_last <= '0;
      state1 <= '0;
      state2 <= '0;
      y      <= '0;
    end else if (clear) begin
      x_last <= '0;
      state1 <= '0;
      state2 <= '0;
      y      <= '0;
    end else if (sample) begin
      x_last <= x;
      state1 <= state1_next;
      state2 <= state2_next;
      y      <= y_next;
    end
  end

endmodule
