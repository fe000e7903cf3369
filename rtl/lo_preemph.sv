// Pre-emphasis of the transmit fraction offset against the loop's low-pass response.
module lo_preemph (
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

  // SCHEDULE
  // The products are formed over DIGITS cycles after each sample, one radix-4 Booth digit of the
  // state and of the input difference a cycle, low digit first. y therefore takes its new value
  // DIGITS cycles after the sample, and the next sample must not come sooner. A sample that
  // arrives while the products are being formed is ignored.
  localparam int DIGITS        = STATE_BITS / 2;
  localparam int LAST          = DIGITS - 1;
  localparam int DIFF_BITS     = 14;
  localparam int DIFF_FIRST    = STATE_FRACTION / 2;                    // digit of weight 2^STATE_FRACTION
  localparam int CARRY_DIGIT   = COEF_FRACTION / 2;                     // digit of weight 2^COEF_FRACTION
  localparam int ROUND_DIGIT   = (COEF_FRACTION + STATE_FRACTION) / 2 - 1;
  localparam int MULTIPLE_BITS = COEF_BITS + 2;
  localparam int COUNT_BITS    = $clog2(DIGITS);

  function automatic int span(input int largest);
    return $clog2(largest + 1) + 3;
  endfunction

  function automatic int magnitude(input logic signed [COEF_BITS-1:0] coefficient);
    return (coefficient < 0) ? -int'(coefficient) : int'(coefficient);
  endfunction

  // The accumulators are sized to hold every partial sum exactly, so they give the same bits as
  // the full-width products did as long as those never wrapped.
  localparam int SUM_BITS   = span(magnitude(Q1) + magnitude(Q2) + magnitude(C0));
  localparam int TOTAL_BITS = SUM_BITS + 2;

  if (STATE_BITS % 2 != 0 || COEF_FRACTION % 2 != 0 || STATE_FRACTION % 2 != 0
      || ROUND_DIGIT + 1 != LAST || DIFF_FIRST + DIFF_BITS / 2 > LAST
      || SUM_BITS + 2 * LAST > PRODUCT_BITS) begin : schedule_check
    $error("lo_preemph: the fractions and widths do not fit the serial schedule");
  end

  // Booth digit {b(2k+1), b(2k), b(2k-1)} times a coefficient
  function automatic logic signed [MULTIPLE_BITS-1:0] multiple(input logic signed [COEF_BITS-1:0] coefficient,
                                                               input logic [2:0] digit);
    logic signed [MULTIPLE_BITS-1:0] single;
    single = MULTIPLE_BITS'(coefficient);
    case (digit)
      3'b001, 3'b010: multiple = single;
      3'b011:         multiple = single <<< 1;
      3'b100:         multiple = -(single <<< 1);
      3'b101, 3'b110: multiple = -single;
      default:        multiple = '0;
    endcase
  endfunction

  logic                          busy;
  logic [COUNT_BITS-1:0]         count;
  logic                          start;
  logic                          finish;
  logic signed [12:0]            x_last;
  logic signed [DIFF_BITS-1:0]   diff;          // rotates back to its value by the last digit
  logic                          diff_low;
  logic                          diff_window;
  logic [2:0]                    diff_digit;
  logic signed [MULTIPLE_BITS-1:0] weighted [2];
  logic signed [SUM_BITS-1:0]    sum, sum_next;
  logic                          round_up;
  logic signed [TOTAL_BITS-1:0]  total;
  logic signed [DIFF_BITS-1:0]   step;
  logic signed [SUM_BITS-1:0]    sum_last;
  logic                          busy_clk;      // datapath and control
  logic                          diff_clk;
  logic                          edge_clk;      // x_last and y

  // CONTROL
  assign start  = sample && !busy;
  assign finish = busy && count == COUNT_BITS'(LAST);

  // CLOCK GATES
  // Each bank takes a clock only in the cycles that can change it: the serial datapath while busy,
  // the difference through its window, and x_last and y at a sample and at the last digit. Every
  // register holds outside those cycles, so the gates change no value.
  lo_clock_gate busy_gate (
    .clk    (clk),
    .enable (!rst_n || clear || sample || busy),
    .gated  (busy_clk)
  );

  lo_clock_gate diff_gate (
    .clk    (clk),
    .enable (!rst_n || clear || start || diff_window),
    .gated  (diff_clk)
  );

  lo_clock_gate edge_gate (
    .clk    (clk),
    .enable (!rst_n || clear || start || finish),
    .gated  (edge_clk)
  );

  always_ff @(posedge busy_clk or negedge rst_n) begin
    if (!rst_n) begin
      busy  <= 1'b0;
      count <= '0;
    end else if (clear || finish) begin
      busy  <= 1'b0;
      count <= '0;
    end else if (start) begin
      busy  <= 1'b1;
      count <= '0;
    end else if (busy) begin
      count <= count + 1'b1;
    end
  end

  // OPERAND ISOLATION
  // The step reaches the decay adders only at the last digit and the running sum reaches the output
  // adder only at finish, so neither adder follows the rotating difference or the partial sums in
  // the cycles between.
  assign step     = count == COUNT_BITS'(LAST) ? diff : '0;
  assign sum_last = finish ? sum_next : '0;

  // DIFFERENCE
  assign diff_window = busy && count >= COUNT_BITS'(DIFF_FIRST) && count < COUNT_BITS'(DIFF_FIRST + DIFF_BITS / 2);
  assign diff_digit  = diff_window ? {diff[1:0], diff_low} : 3'b000;

  always_ff @(posedge edge_clk or negedge rst_n)
    if (!rst_n)     x_last <= '0;
    else if (clear) x_last <= '0;
    else if (start) x_last <= x;

  always_ff @(posedge diff_clk or negedge rst_n) begin
    if (!rst_n) begin
      diff     <= '0;
      diff_low <= 1'b0;
    end else if (clear) begin
      diff     <= '0;
      diff_low <= 1'b0;
    end else if (start) begin
      diff     <= DIFF_BITS'(x) - DIFF_BITS'(x_last);
      diff_low <= 1'b0;
    end else if (diff_window) begin
      diff     <= {diff[1:0], diff[DIFF_BITS-1:2]};
      diff_low <= diff[1];
    end
  end

  // SECTIONS
  // The state register shifts its own digits out and the decay's low bits in, and the new state is
  // its upper bits under the last partial sum. The truncation toward zero is a carry into the new
  // state's LSB, added once the decay bits below it are known, and the step is added at the last
  // digit, when the difference has rotated back into place.
  for (genvar section = 0; section < 2; section++) begin : sections
    localparam logic signed [COEF_BITS-1:0] POLE   = (section == 0) ? P1 : P2;
    localparam logic signed [COEF_BITS-1:0] WEIGHT = (section == 0) ? Q1 : Q2;
    localparam int KEPT_BITS   = STATE_BITS - STATE_FRACTION;                // from the last partial sum
    localparam int DECAY_BITS  = (span(magnitude(POLE)) > KEPT_BITS) ? span(magnitude(POLE)) : KEPT_BITS;

    if (WEIGHT == 0) begin : unused
      // the state never reaches y
      assign weighted[section] = '0;
    end else begin : used
      logic signed [STATE_BITS-1:0] state;
      logic                         state_low;
      logic [2:0]                   digit;
      logic signed [DECAY_BITS-1:0] decay, decay_next;
      logic                         negative;    // the decay is below zero
      logic                         sticky;      // a decay bit below 2^COEF_FRACTION is set
      logic                         carry;

      assign digit = {state[1:0], state_low};
      assign weighted[section] = multiple(WEIGHT, digit);
      assign carry = count == COUNT_BITS'(CARRY_DIGIT) && negative && sticky;

      always_comb begin
        decay_next = decay + DECAY_BITS'(multiple(POLE, digit)) + DECAY_BITS'({1'b0, carry}) + DECAY_BITS'(step);
      end

      always_ff @(posedge busy_clk or negedge rst_n) begin
        if (!rst_n) begin
          state     <= '0;
          state_low <= 1'b0;
          decay     <= '0;
          negative  <= 1'b0;
          sticky    <= 1'b0;
        end else if (clear) begin
          state     <= '0;
          state_low <= 1'b0;
          decay     <= '0;
          negative  <= 1'b0;
          sticky    <= 1'b0;
        end else if (start) begin
          state_low <= 1'b0;
          decay     <= '0;
          negative  <= state[STATE_BITS-1] ^ (POLE < 0);
          sticky    <= 1'b0;
        end else if (finish) begin
          state     <= {decay_next[KEPT_BITS-1:0], state[STATE_BITS-1 -: STATE_FRACTION]};
          state_low <= 1'b0;
          decay     <= '0;
        end else if (busy) begin
          state     <= {decay_next[1:0], state[STATE_BITS-1:2]};
          state_low <= state[1];
          decay     <= decay_next >>> 2;
          if (count < COUNT_BITS'(CARRY_DIGIT))
            sticky <= sticky | (|decay_next[1:0]);
        end
      end
    end
  end

  // OUTPUT
  // Adding half an LSB and truncating is the same as adding the bit just below the LSB.
  assign sum_next = sum + SUM_BITS'(weighted[0]) + SUM_BITS'(weighted[1]) + SUM_BITS'(multiple(C0, diff_digit));

  always_comb begin
    total = TOTAL_BITS'(x_last) + TOTAL_BITS'(sum_last) + TOTAL_BITS'({1'b0, round_up});
  end

  always_ff @(posedge busy_clk or negedge rst_n) begin
    if (!rst_n) begin
      sum      <= '0;
      round_up <= 1'b0;
    end else if (clear || start) begin
      sum      <= '0;
      round_up <= 1'b0;
    end else if (busy && !finish) begin
      sum <= sum_next >>> 2;
      if (count == COUNT_BITS'(ROUND_DIGIT))
        round_up <= sum_next[1];
    end
  end

  always_ff @(posedge edge_clk or negedge rst_n) begin
    if (!rst_n)
      y <= '0;
    else if (clear)
      y <= '0;
    else if (finish && !start) begin
      if (total > TOTAL_BITS'(4095))
        y <= 13'sd4095;
      else if (total < -TOTAL_BITS'(4096))
        y <= -13'sd4096;
      else
        y <= 13'(total);
    end
  end

endmodule
