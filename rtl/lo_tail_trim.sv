// Steps the oscillator's tail current down until the amplitude detector drops, then backs off.
module lo_tail_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,          // tail code back to 15 and no ramp, as while disabled
  input  logic       start,
  input  logic       cancel,         // ramp abandoned at 15, unless start
  input  logic       amp_ok,         // synchronised
  input  logic       tail_override,
  input  logic [3:0] tail_value,
  output logic [3:0] tail,           // the ramp's code or the override
  output logic       done,
  output logic       fail
);

  localparam logic [4:0] STEP_CYCLES = 5'd31;   // 1 us a code
  localparam logic [3:0] CODE_FULL   = 4'd15;

  logic [3:0] code;
  logic       ramping;
  logic [4:0] timer;
  logic       read_now;

  assign read_now = ramping && timer == '0;

  // RAMP
  // The detector is read at the end of each step. The first low read at code c means c + 1 was the
  // lowest code that held the threshold, and the ramp ends one code above that, at c + 2.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ramping <= 1'b0;
      timer   <= '0;
      code    <= CODE_FULL;
      done    <= 1'b0;
      fail    <= 1'b0;
    end else begin
      done <= 1'b0;

      if (clear) begin
        ramping <= 1'b0;
        code    <= CODE_FULL;
        fail    <= 1'b0;
      end else if (start) begin
        ramping <= 1'b1;
        timer   <= STEP_CYCLES;
        code    <= CODE_FULL;
        fail    <= 1'b0;
      end else if (cancel) begin
        if (ramping)
          code <= CODE_FULL;
        ramping <= 1'b0;
      end else if (ramping && timer != '0) begin
        timer <= timer - 5'd1;
      end else if (read_now) begin
        if (!amp_ok) begin
          code    <= code >= 4'd14 ? CODE_FULL : code + 4'd2;
          fail    <= code == CODE_FULL;
          done    <= 1'b1;
          ramping <= 1'b0;
        end else if (code == 4'd0) begin
          code    <= 4'd1;
          done    <= 1'b1;
          ramping <= 1'b0;
        end else begin
          code  <= code - 4'd1;
          timer <= STEP_CYCLES;
        end
      end
    end
  end

  // OUTPUT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) tail <= CODE_FULL;
    else        tail <= tail_override ? tail_value : code;

endmodule
