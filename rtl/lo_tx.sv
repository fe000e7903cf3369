// GFSK transmit datapath: bit clock, Gaussian table and pre-emphasis of the fraction offset.
module lo_tx (
  input  logic               clk,        // ref_clk, 32 MHz
  input  logic               rst_n,
  input  logic               run,        // lo_ctrl's tx_en while tx_valid
  input  logic               tx_data,    // sampled at the clock edge where tx_strobe is high
  output logic               tx_strobe,  // one cycle every 160 ref_clk cycles (200 kb/s)
  output logic               sample,     // one cycle every 20 ref_clk cycles, offset takes a new value
  output logic signed [12:0] shaped,     // Gaussian table value before pre-emphasis (for benches)
  output logic signed [12:0] offset      // pre-emphasised fraction offset, LSB of the 20-bit fraction
);

  localparam int SAMPLE_CYCLES = 20;
  localparam int PHASES        = 8;

  // Index {older bit, current bit, newer bit, phase}, BT 0.5, peak deviation 1638 LSB (49.988 kHz).
  // Printed by rtl/lo_tx_fit.py.
  localparam logic signed [12:0] GAUSSIAN [64] = '{
    -13'sd1638, -13'sd1638, -13'sd1638, -13'sd1638, -13'sd1638, -13'sd1638, -13'sd1638, -13'sd1638,
    -13'sd1637, -13'sd1634, -13'sd1621, -13'sd1580, -13'sd1471, -13'sd1241,  -13'sd846,  -13'sd303,
      13'sd302,   13'sd842,  13'sd1224,  13'sd1413,  13'sd1413,  13'sd1224,   13'sd842,   13'sd302,
      13'sd303,   13'sd846,  13'sd1241,  13'sd1471,  13'sd1580,  13'sd1621,  13'sd1634,  13'sd1637,
     -13'sd303,  -13'sd846, -13'sd1241, -13'sd1471, -13'sd1580, -13'sd1621, -13'sd1634, -13'sd1637,
     -13'sd302,  -13'sd842, -13'sd1224, -13'sd1413, -13'sd1413, -13'sd1224,  -13'sd842,  -13'sd302,
     13'sd1637,  13'sd1634,  13'sd1621,  13'sd1580,  13'sd1471,  13'sd1241,   13'sd846,   13'sd303,
     13'sd1638,  13'sd1638,  13'sd1638,  13'sd1638,  13'sd1638,  13'sd1638,  13'sd1638,  13'sd1638
  };

  logic [4:0]         tick;        // ref_clk cycles within a sample
  logic [2:0]         phase;       // sample within a bit
  logic [2:0]         history;     // bit 0 is the newest
  logic [1:0]         filled;      // bits taken since run rose, up to 3
  logic               table_ready;
  logic signed [12:0] table_value;
  logic signed [12:0] emphasised;

  // BIT AND SAMPLE CLOCKS
  assign tx_strobe = run && tick == 5'(SAMPLE_CYCLES - 1) && phase == 3'(PHASES - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick    <= '0;
      phase   <= '0;
      history <= '0;
      filled  <= '0;
    end else if (!run) begin
      tick    <= '0;
      phase   <= '0;
      history <= '0;
      filled  <= '0;
    end else begin
      if (tick == 5'(SAMPLE_CYCLES - 1)) begin
        tick  <= '0;
        phase <= phase + 3'd1;
      end else begin
        tick <= tick + 5'd1;
      end
      if (tx_strobe) begin
        history <= {history[1:0], tx_data};
        if (filled != 2'd3)
          filled <= filled + 2'd1;
      end
    end
  end

  // TABLE
  // The offset stays at zero until three bits have been taken, so the first shaped sample is a
  // full pattern rather than one padded with zeros.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      table_value <= '0;
      table_ready <= 1'b0;
      sample      <= 1'b0;
    end else begin
      table_ready <= run && tick == 5'd0 && filled == 2'd3;
      sample      <= run && table_ready;
      if (!run)
        table_value <= '0;
      else if (tick == 5'd0 && filled == 2'd3)
        table_value <= GAUSSIAN[{history, phase}];
    end
  end

  // PRE-EMPHASIS
  lo_preemph preemph (
    .clk    (clk),
    .rst_n  (rst_n),
    .clear  (!run),
    .sample (table_ready),
    .x      (table_value),
    .y      (emphasised)
  );

  assign shaped = run ? table_value : '0;
  assign offset = run ? emphasised : '0;

endmodule
