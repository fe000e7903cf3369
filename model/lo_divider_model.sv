// Real-number model of the pulse-swallow divider, 2/3 prescaler and P and S counters.
`timescale 1ns/1fs
module lo_divider_model (
  input  logic       clk,       // oscillator
  input  logic       rst_n,
  input  logic [3:0] p,
  input  logic       s,
  output logic       pre_clk = 1'b0,  // prescaler output
  output logic       div_clk = 1'b0   // div_out
);

  int   prescaler_left = 1;  // oscillator cycles left in this prescaler cycle
  int   p_left = 1;          // prescaler cycles left in this divider period
  int   s_left = 0;          // of which divide by 3
  int   high_left = 0;       // oscillator cycles until div_out falls
  logic div_raw = 1'b0;

  // COUNTERS
  // A period is P prescaler cycles, the first S of them by 3 and the rest by 2, so N = 2P + S.
  // P and S are sampled on the prescaler edge that reloads the counter and raises div_out.
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prescaler_left = 1;
      p_left         = 1;
      s_left         = 0;
      high_left      = 0;
      pre_clk        = 1'b0;
      div_raw        = 1'b0;
    end else begin
      if (high_left > 0) begin
        high_left--;
        if (high_left == 0)
          div_raw = 1'b0;
      end
      prescaler_left--;
      if (prescaler_left == 0) begin
        pre_clk = 1'b1;
        p_left = (p_left - 1) & 15;  // 4-bit down counter, so a P of 0 gives 16
        if (p_left == 0) begin
          p_left    = int'(p);
          s_left    = int'(s);
          high_left = int'(p);  // div_out high for P oscillator cycles
          div_raw   = 1'b1;
        end
        prescaler_left = s_left > 0 ? 3 : 2;
        if (s_left > 0)
          s_left--;
      end else begin
        pre_clk = 1'b0;
      end
    end
  end

  // OUTPUT DELAY
  // One process for each edge, as a delay line needs in Verilator. div_out stays high for at least
  // four oscillator cycles, far longer than div_delay, so no edge is lost while one waits.
  always @(posedge div_raw) begin
    #(lo_params::div_delay * 1.0e9);
    div_clk = 1'b1;
  end

  always @(negedge div_raw) begin
    #(lo_params::div_delay * 1.0e9);
    div_clk = 1'b0;
  end


endmodule
