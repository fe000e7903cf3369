// Compares divider edges with reference cycles and watches the vwin flags.
module lo_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,        // low clears the detector
  input  logic [2:0] div_gray,      // synchronised Gray count of divider edges
  input  logic       vwin_flag,     // synchronised vlow or vhigh
  output logic       locked
);

  // The divider edges sit on the reference edges that sample them, so two can fall in one
  // reference cycle and none in the next. A Gray count rather than a single toggle keeps both.
  logic [2:0]        div_count;
  logic [2:0]        div_count_last;
  logic [2:0]        edges;
  logic signed [4:0] difference;
  logic signed [4:0] difference_next;
  logic [9:0]        window;
  logic              slipped;
  logic              clear;
  logic              window_wake;
  logic              window_clk;

  // EDGES THIS CYCLE
  assign div_count[2] = div_gray[2];
  assign div_count[1] = div_gray[2] ^ div_gray[1];
  assign div_count[0] = div_gray[2] ^ div_gray[1] ^ div_gray[0];
  assign edges        = div_count - div_count_last;

  // RUNNING DIFFERENCE
  assign difference_next = difference + signed'({2'b00, edges}) - 5'sd1;
  assign slipped         = difference_next > 5'sd1 || difference_next < -5'sd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      div_count_last <= '0;
      difference     <= '0;
    end else begin
      div_count_last <= div_count;
      if (clear)
        difference <= '0;
      else
        difference <= difference_next;
    end
  end

  // WINDOW
  // Once locked, the window and the flag hold until a slip, a flag or the enable clears them, so
  // their clock stops in lock. Before the loop is enabled they are already clear and stop as well.
  assign clear       = !enable || slipped || vwin_flag;
  assign window_wake = !rst_n || (clear ? window != '0 || locked : !locked);

  lo_clock_gate window_gate (
    .clk    (clk),
    .enable (window_wake),
    .gated  (window_clk)
  );

  always_ff @(posedge window_clk or negedge rst_n) begin
    if (!rst_n) begin
      window <= '0;
      locked <= 1'b0;
    end else if (clear) begin
      window <= '0;
      locked <= 1'b0;
    end else if (!locked) begin
      window <= window + 10'd1;
      if (window == 10'd1023)
        locked <= 1'b1;
    end
  end

endmodule
