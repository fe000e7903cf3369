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

  localparam int SAMPLE_CYCLES   = 20;
  localparam int PHASES          = 8;
  localparam int EMPHASIS_CYCLES = 13;   // lo_preemph's y follows its sample by this many cycles

  // Index {older bit, current bit, newer bit, phase}, BT 0.5, peak deviation 1638 LSB (49.988 kHz).
  // Printed by rtl/lo_tx_fit.py. A case rather than an unpacked parameter, which Icarus can't read.
  function automatic logic signed [12:0] gaussian(input logic [5:0] index);
    case (index)
      6'd0:   gaussian = -13'sd1638;
      6'd1:   gaussian = -13'sd1638;
      6'd2:   gaussian = -13'sd1638;
      6'd3:   gaussian = -13'sd1638;
      6'd4:   gaussian = -13'sd1638;
      6'd5:   gaussian = -13'sd1638;
      6'd6:   gaussian = -13'sd1638;
      6'd7:   gaussian = -13'sd1638;
      6'd8:   gaussian = -13'sd1637;
      6'd9:   gaussian = -13'sd1634;
      6'd10:  gaussian = -13'sd1622;
      6'd11:  gaussian = -13'sd1583;
      6'd12:  gaussian = -13'sd1476;
      6'd13:  gaussian = -13'sd1248;
      6'd14:  gaussian = -13'sd853;
      6'd15:  gaussian = -13'sd305;
      6'd16:  gaussian = 13'sd305;
      6'd17:  gaussian = 13'sd849;
      6'd18:  gaussian = 13'sd1232;
      6'd19:  gaussian = 13'sd1421;
      6'd20:  gaussian = 13'sd1421;
      6'd21:  gaussian = 13'sd1232;
      6'd22:  gaussian = 13'sd849;
      6'd23:  gaussian = 13'sd305;
      6'd24:  gaussian = 13'sd305;
      6'd25:  gaussian = 13'sd853;
      6'd26:  gaussian = 13'sd1248;
      6'd27:  gaussian = 13'sd1476;
      6'd28:  gaussian = 13'sd1583;
      6'd29:  gaussian = 13'sd1622;
      6'd30:  gaussian = 13'sd1634;
      6'd31:  gaussian = 13'sd1637;
      6'd32:  gaussian = -13'sd305;
      6'd33:  gaussian = -13'sd853;
      6'd34:  gaussian = -13'sd1248;
      6'd35:  gaussian = -13'sd1476;
      6'd36:  gaussian = -13'sd1583;
      6'd37:  gaussian = -13'sd1622;
      6'd38:  gaussian = -13'sd1634;
      6'd39:  gaussian = -13'sd1637;
      6'd40:  gaussian = -13'sd305;
      6'd41:  gaussian = -13'sd849;
      6'd42:  gaussian = -13'sd1232;
      6'd43:  gaussian = -13'sd1421;
      6'd44:  gaussian = -13'sd1421;
      6'd45:  gaussian = -13'sd1232;
      6'd46:  gaussian = -13'sd849;
      6'd47:  gaussian = -13'sd305;
      6'd48:  gaussian = 13'sd1637;
      6'd49:  gaussian = 13'sd1634;
      6'd50:  gaussian = 13'sd1622;
      6'd51:  gaussian = 13'sd1583;
      6'd52:  gaussian = 13'sd1476;
      6'd53:  gaussian = 13'sd1248;
      6'd54:  gaussian = 13'sd853;
      6'd55:  gaussian = 13'sd305;
      6'd56:  gaussian = 13'sd1638;
      6'd57:  gaussian = 13'sd1638;
      6'd58:  gaussian = 13'sd1638;
      6'd59:  gaussian = 13'sd1638;
      6'd60:  gaussian = 13'sd1638;
      6'd61:  gaussian = 13'sd1638;
      6'd62:  gaussian = 13'sd1638;
      6'd63:  gaussian = 13'sd1638;
    endcase
  endfunction

  logic [4:0]         tick;        // ref_clk cycles within a sample
  logic [2:0]         phase;       // sample within a bit
  logic [2:0]         history;     // bit 0 is the newest
  logic [1:0]         filled;      // bits taken since run rose, up to 3
  logic               table_ready;
  logic signed [12:0] table_value;
  logic signed [12:0] emphasised;
  logic               run_last;
  logic               tx_clk;
  logic               table_clk;
  logic               sample_clk;
  logic               table_load;

  // CLOCK GATE
  // The edge after run falls clears every register here and in lo_preemph, and they stay clear
  // until run rises again, so the clock runs only for run and one cycle after it. run_last takes
  // the gated clock as well, because it can change only at an edge that the gate passes.
  lo_clock_gate clock_gate (
    .clk    (clk),
    .enable (!rst_n || run || run_last),
    .gated  (tx_clk)
  );

  always_ff @(posedge tx_clk or negedge rst_n)
    if (!rst_n) run_last <= 1'b0;
    else        run_last <= run;

  // BIT AND SAMPLE CLOCKS
  assign tx_strobe = run && tick == 5'(SAMPLE_CYCLES - 1) && phase == 3'(PHASES - 1);

  always_ff @(posedge tx_clk or negedge rst_n)
    if (!rst_n)                                tick <= '0;
    else if (!run)                             tick <= '0;
    else if (tick == 5'(SAMPLE_CYCLES - 1))    tick <= '0;
    else                                       tick <= tick + 5'd1;

  // The phase and the bit history move once a sample, so they take only that clock and the clear.
  lo_clock_gate sample_gate (
    .clk    (tx_clk),
    .enable (!rst_n || !run || tick == 5'(SAMPLE_CYCLES - 1)),
    .gated  (sample_clk)
  );

  always_ff @(posedge sample_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase   <= '0;
      history <= '0;
      filled  <= '0;
    end else if (!run) begin
      phase   <= '0;
      history <= '0;
      filled  <= '0;
    end else begin
      if (tick == 5'(SAMPLE_CYCLES - 1))
        phase <= phase + 3'd1;
      if (tx_strobe) begin
        history <= {history[1:0], tx_data};
        if (filled != 2'd3)
          filled <= filled + 2'd1;
      end
    end
  end

  // TABLE
  // The offset stays at zero until three bits have been taken, so the table never reads a
  // history that was cleared rather than sent. sample is raised in the cycle that the offset
  // changes, after the table's cycle and the pre-emphasis.
  assign table_load = tick == 5'd0 && filled == 2'd3;

  always_ff @(posedge tx_clk or negedge rst_n) begin
    if (!rst_n) begin
      table_ready <= 1'b0;
      sample      <= 1'b0;
    end else begin
      table_ready <= run && table_load;
      sample      <= run && tick == 5'(EMPHASIS_CYCLES + 1) && filled == 2'd3;
    end
  end

  // The table register loads once a sample, so it takes only that clock and the clear.
  lo_clock_gate table_gate (
    .clk    (tx_clk),
    .enable (!rst_n || !run || table_load),
    .gated  (table_clk)
  );

  always_ff @(posedge table_clk or negedge rst_n)
    if (!rst_n)          table_value <= '0;
    else if (!run)       table_value <= '0;
    else if (table_load) table_value <= gaussian({history, phase});

  // PRE-EMPHASIS
  lo_preemph preemph (
    .clk    (tx_clk),
    .rst_n  (rst_n),
    .clear  (!run),
    .sample (table_ready),
    .x      (table_value),
    .y      (emphasised)
  );

  assign shaped = run ? table_value : '0;
  assign offset = run ? emphasised : '0;

endmodule
