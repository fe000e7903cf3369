// Binary search of the oscillator band against the channel's count target.
module lo_band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cancel,       // back to idle, unless start
  input  logic [19:0] frac,
  output logic        count_start,
  input  logic        count_valid,
  input  logic [13:0] count,
  output logic [3:0]  band,
  output logic        done,
  output logic        fail
);

  typedef enum logic [1:0] {IDLE, SETTLE, MEASURE, NEIGHBOUR} phase_t;

  localparam logic [4:0]  SETTLE_CYCLES = 5'd31;
  localparam logic [26:0] CLOSE_ENOUGH  = 27'd2 << 13;   // 2 counts, about 0.5 MHz of the oscillator

  phase_t      phase;
  logic        neighbour_next;      // the next count is the neighbour
  logic [4:0]  settle_timer;
  logic [3:0]  trial_bit;
  logic [3:0]  first_band;
  logic [13:0] first_count;
  logic        first_above;
  logic        awake;
  logic        search_clk;

  logic [26:0] target;
  logic [26:0] scaled;
  logic        above;
  logic [3:0]  decided;
  logic [26:0] distance;
  logic [26:0] first_distance;
  logic        bracketed;
  logic        near;

  // COMPARE
  // A set band bit adds capacitance and lowers the frequency, so a bit is kept while the count
  // is still above the target. The target is 128 x (12 + frac) counts, held here in units of
  // 2^-13 count so the fraction is kept whole.
  assign target         = {3'd0, 4'd12, frac};
  assign scaled         = {count, 13'd0};
  assign above          = scaled > target;
  assign decided        = above ? band : band & ~trial_bit;
  assign distance       = above ? scaled - target : target - scaled;
  assign first_distance = first_above ? {first_count, 13'd0} - target : target - {first_count, 13'd0};

  // The band with the lower index runs faster, so it must be the one above the target.
  assign bracketed = (first_band < band) ? (first_above && !above) : (above && !first_above);

  // A band whose count sits within a count of the target can read on either side of it from one
  // count to the next, so a pair that fails to bracket it still passes when the nearer band is
  // this close.
  assign near = first_distance <= CLOSE_ENOUGH || distance <= CLOSE_ENOUGH;

  // CLOCK GATE
  // Every register holds while the search is idle, so its clock stops from the cycle after done
  // until the next start.
  assign awake = !rst_n || start || phase != IDLE || count_start || done;

  lo_clock_gate clock_gate (
    .clk    (clk),
    .enable (awake),
    .gated  (search_clk)
  );

  // SEARCH
  always_ff @(posedge search_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= IDLE;
      neighbour_next <= 1'b0;
      settle_timer   <= '0;
      trial_bit      <= '0;
      first_band     <= '0;
      first_count    <= '0;
      first_above    <= 1'b0;
      band           <= 4'd8;
      count_start    <= 1'b0;
      done           <= 1'b0;
      fail           <= 1'b0;
    end else begin
      count_start <= 1'b0;
      done        <= 1'b0;

      if (start) begin
        phase          <= SETTLE;
        neighbour_next <= 1'b0;
        settle_timer   <= SETTLE_CYCLES;
        trial_bit      <= 4'b1000;
        band           <= 4'd8;
        fail           <= 1'b0;
      end else if (cancel) begin
        phase <= IDLE;
      end else begin
        case (phase)
          SETTLE: begin
            if (settle_timer == '0) begin
              if (neighbour_next)
                phase <= NEIGHBOUR;
              else
                phase <= MEASURE;
              count_start <= 1'b1;
            end else begin
              settle_timer <= settle_timer - 5'd1;
            end
          end

          MEASURE: begin
            if (count_valid) begin
              settle_timer <= SETTLE_CYCLES;
              if (trial_bit != 4'b0001) begin
                trial_bit <= trial_bit >> 1;
                band      <= decided | (trial_bit >> 1);
                phase     <= SETTLE;
              end else begin
                // The last trial band is odd. Its neighbour across the target is the band
                // below it when the count fell short, and the band above it otherwise.
                first_band  <= band;
                first_count <= count;
                first_above <= above;
                if (above && band == 4'd15) begin
                  fail  <= 1'b1;
                  done  <= 1'b1;
                  phase <= IDLE;
                end else begin
                  band           <= above ? band + 4'd1 : band - 4'd1;
                  neighbour_next <= 1'b1;
                  phase          <= SETTLE;
                end
              end
            end
          end

          NEIGHBOUR: begin
            if (count_valid) begin
              // a tie goes to the faster band
              if (first_distance < distance || (first_distance == distance && first_band < band))
                band <= first_band;
              fail  <= !bracketed && !near;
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
