// Sets the pump code from the oscillator's count difference between vlo and vhi.
module lo_gain_trim #(
  parameter int TRIM_K = 1676
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cancel,       // back to idle, forces off, unless start
  input  logic        short_count,  // held through the trim: counts of 256 cycles, not 1024
  output logic        force_lo,
  output logic        force_hi,
  output logic        count_start,
  input  logic        count_valid,
  input  logic [13:0] count,
  output logic [4:0]  code,
  output logic        done,
  output logic        fail
);

  typedef enum logic [2:0] {IDLE, LOW_SETTLE, LOW_COUNT, HIGH_SETTLE, HIGH_COUNT, DIVIDE} phase_t;

  localparam logic [4:0]  SETTLE_CYCLES = 5'd31;
  localparam logic [4:0]  CODE_DEFAULT  = 5'd16;
  localparam logic [19:0] TWICE_K       = 20'(2 * TRIM_K);
  localparam logic [19:0] TWICE_K_SHORT = 20'(TRIM_K / 2);    // 2K / 4, for a quarter of the count

  phase_t      phase;
  logic [4:0]  settle_timer;
  logic [13:0] count_low;
  logic [14:0] difference;
  logic [19:0] remainder;
  logic [19:0] divisor;
  logic [5:0]  quotient;
  logic        awake;
  logic        trim_clk;

  // code = round(K / difference) = floor((2K + difference) / (2 difference)), by repeated
  // subtraction that stops at 32
  assign difference = {1'b0, count} - {1'b0, count_low};

  // CLOCK GATE
  // Idle with both forces off and done low, every register holds, so the clock stops until the
  // next start.
  assign awake = !rst_n || start || phase != IDLE || count_start || done || force_lo || force_hi;

  lo_clock_gate clock_gate (
    .clk    (clk),
    .enable (awake),
    .gated  (trim_clk)
  );

  // TRIM
  always_ff @(posedge trim_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      settle_timer <= '0;
      count_low    <= '0;
      remainder    <= '0;
      divisor      <= '0;
      quotient     <= '0;
      force_lo     <= 1'b0;
      force_hi     <= 1'b0;
      count_start  <= 1'b0;
      code         <= CODE_DEFAULT;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else begin
      count_start <= 1'b0;
      done        <= 1'b0;

      if (start) begin
        phase        <= LOW_SETTLE;
        settle_timer <= SETTLE_CYCLES;
        force_lo     <= 1'b1;
        force_hi     <= 1'b0;
        fail         <= 1'b0;
      end else if (cancel) begin
        phase    <= IDLE;
        force_lo <= 1'b0;
        force_hi <= 1'b0;
      end else begin
        // vhi stays forced until the cycle after done, when the sequencer closes the loop
        if (done)
          force_hi <= 1'b0;

        case (phase)
          LOW_SETTLE, HIGH_SETTLE: begin
            if (settle_timer == '0) begin
              if (phase == LOW_SETTLE)
                phase <= LOW_COUNT;
              else
                phase <= HIGH_COUNT;
              count_start <= 1'b1;
            end else begin
              settle_timer <= settle_timer - 5'd1;
            end
          end

          LOW_COUNT: begin
            if (count_valid) begin
              count_low    <= count;
              force_lo     <= 1'b0;
              force_hi     <= 1'b1;
              settle_timer <= SETTLE_CYCLES;
              phase        <= HIGH_SETTLE;
            end
          end

          HIGH_COUNT: begin
            if (count_valid) begin
              if (difference[14] || difference == '0) begin
                code  <= CODE_DEFAULT;
                fail  <= 1'b1;
                done  <= 1'b1;
                phase <= IDLE;
              end else begin
                remainder <= (short_count ? TWICE_K_SHORT : TWICE_K) + 20'(difference);
                divisor   <= {4'd0, difference, 1'b0};
                quotient  <= '0;
                phase     <= DIVIDE;
              end
            end
          end

          DIVIDE: begin
            if (remainder >= divisor && quotient != 6'd32) begin
              remainder <= remainder - divisor;
              quotient  <= quotient + 6'd1;
            end else begin
              // A code at either end of its range may have been clamped, so it is not trusted.
              if (quotient <= 6'd1 || quotient >= 6'd31) begin
                code <= CODE_DEFAULT;
                fail <= 1'b1;
              end else begin
                code <= quotient[4:0];
              end
              done  <= 1'b1;
              phase <= IDLE;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
