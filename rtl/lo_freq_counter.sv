// Counts pre_clk cycles over a gate of 256 or 1024 reference cycles.
module lo_freq_counter (
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic        pre_clk,
  input  logic        pre_rst_n,
  input  logic        run,          // SEARCH or TRIM, else the pre_clk side is stopped
  input  logic        start,        // ignored while counting
  input  logic        cancel,
  input  logic        long_gate,    // 1024 cycles, else 256
  output logic        valid,        // one cycle, with count
  output logic [13:0] count
);

  // A dead oscillator never answers, so the reference side gives up after this many cycles
  // and reports a count of 0.
  localparam logic [4:0] ANSWER_TIMEOUT = 5'd24;

  logic        gate;                // request level into pre_clk
  logic [9:0]  gate_timer;
  logic        waiting;
  logic [4:0]  wait_timer;
  logic [2:0]  done_sync;
  logic        done_seen;
  logic        awake;
  logic        ref_awake;
  logic        ref_gated;

  // The count is split to shorten its carry chain for 230 MHz at the slow corner. The high part
  // takes each carry of the low part through a register, one cycle late, so done waits one
  // pre_clk cycle more.
  localparam int LOW_BITS = 6;

  logic [1:0]           awake_sync;
  logic                 pre_gated;
  logic [1:0]           gate_sync;
  logic                 gate_last;
  logic                 stopping;
  logic [LOW_BITS-1:0]  count_low;
  logic [13-LOW_BITS:0] count_high;
  logic                 carry;          // count_low wrapped at the last edge
  logic [13:0]          pre_count;
  logic                 done_toggle;

  // REFERENCE SIDE
  // The timers, the count and awake hold between counts, so their clock stops then. done_sync
  // stays on ref_clk, because the pre_clk side can still toggle done after a cancel.
  assign done_seen = done_sync[2] ^ done_sync[1];
  assign ref_awake = !ref_rst_n || run || start || gate || waiting || valid || awake;

  lo_clock_gate ref_gate (
    .clk    (ref_clk),
    .enable (ref_awake),
    .gated  (ref_gated)
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) done_sync <= '0;
    else            done_sync <= {done_sync[1:0], done_toggle};

  always_ff @(posedge ref_gated or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gate       <= 1'b0;
      gate_timer <= '0;
      waiting    <= 1'b0;
      wait_timer <= '0;
      valid      <= 1'b0;
      count      <= '0;
      awake      <= 1'b0;
    end else begin
      valid     <= 1'b0;
      awake     <= run || gate || waiting;

      if (cancel) begin
        gate    <= 1'b0;
        waiting <= 1'b0;
      end else if (gate) begin
        if (gate_timer == '0) begin
          gate       <= 1'b0;
          waiting    <= 1'b1;
          wait_timer <= ANSWER_TIMEOUT;
        end else begin
          gate_timer <= gate_timer - 10'd1;
        end
      end else if (waiting) begin
        // The pre_clk side froze pre_count before it toggled done, so the count is stable here.
        if (done_seen) begin
          waiting <= 1'b0;
          valid   <= 1'b1;
          count   <= pre_count;
        end else if (wait_timer == '0) begin
          waiting <= 1'b0;
          valid   <= 1'b1;
          count   <= '0;
        end else begin
          wait_timer <= wait_timer - 5'd1;
        end
      end else if (start) begin
        gate       <= 1'b1;
        gate_timer <= long_gate ? 10'd1023 : 10'd255;
      end
    end
  end

  // PRESCALER CLOCK GATE
  // awake falls a reference cycle after a cancelled gate, so the pre_clk side sees the gate fall
  // before its clock stops.
  always_ff @(posedge pre_clk or negedge pre_rst_n)
    if (!pre_rst_n) awake_sync <= '0;
    else            awake_sync <= {awake_sync[0], awake};

  lo_clock_gate pre_gate (
    .clk    (pre_clk),
    .enable (awake_sync[1]),
    .gated  (pre_gated)
  );

  // PRESCALER SIDE
  assign pre_count = {count_high, count_low};

  always_ff @(posedge pre_gated or negedge pre_rst_n) begin
    if (!pre_rst_n) begin
      gate_sync   <= '0;
      gate_last   <= 1'b0;
      stopping    <= 1'b0;
      count_low   <= '0;
      count_high  <= '0;
      carry       <= 1'b0;
      done_toggle <= 1'b0;
    end else begin
      gate_sync <= {gate_sync[0], gate};
      gate_last <= gate_sync[1];
      stopping  <= gate_last && !gate_sync[1];

      if (gate_sync[1] && !gate_last) begin
        count_low  <= LOW_BITS'(1);
        count_high <= '0;
        carry      <= 1'b0;
      end else begin
        if (gate_sync[1])
          count_low <= count_low + LOW_BITS'(1);
        carry <= gate_sync[1] && count_low == '1;
        if (carry)
          count_high <= count_high + (14 - LOW_BITS)'(1);
      end

      if (stopping)
        done_toggle <= ~done_toggle;
    end
  end

endmodule
