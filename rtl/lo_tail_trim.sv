// Steps the oscillator's tail current down until the amplitude detector drops, then backs off.
module lo_tail_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,          // tail code back to 15 and no ramp, as while disabled
  input  logic       start,
  input  logic       cancel,         // ramp abandoned at 15, unless start
  input  logic       band_check,     // one read on the band in use, after TRIM
  input  logic       amp_ok,         // synchronised
  input  logic       tail_override,
  input  logic [3:0] tail_value,
  output logic [3:0] tail,           // the ramp's code or the override
  output logic       done,
  output logic       amp_low,        // the ramp read low at code 15
  output logic       amp_raised,     // the check raised the code
  output logic       amp_checked
);

  localparam logic [4:0] STEP_CYCLES = 5'd31;   // 1 us a code
  localparam logic [3:0] CODE_FULL   = 4'd15;
  localparam logic [3:0] MARGIN      = 4'd2;

  logic [3:0] code;
  logic       ramping;
  logic [4:0] timer;
  logic       read_now;
  logic       awake;
  logic       ramp_clk;
  logic [3:0] tail_next;
  logic       output_clk;

  assign read_now = ramping && timer == '0;

  function automatic logic [3:0] with_margin(logic [3:0] low_code);
    return low_code > CODE_FULL - MARGIN ? CODE_FULL : low_code + MARGIN;
  endfunction

  // CLOCK GATE
  // Outside a ramp, a clear and the check after TRIM, the ramp's registers hold. The tail output
  // follows the override registers at any time, so its own gate opens whenever its value moves.
  assign awake = !rst_n || clear || start || band_check || ramping || done;

  lo_clock_gate clock_gate (
    .clk    (clk),
    .enable (awake),
    .gated  (ramp_clk)
  );

  // RAMP
  // The detector is read at the end of each step. The first low read at code c means c + 1 was the
  // lowest code that held the threshold, and the ramp ends one code above that, at c + 2. A low read
  // at code 15 keeps 15 and the sequence goes on, because a detector offset alone can cause it.
  // The check after TRIM reads the detector on the channel's band, which can swing less than band 8,
  // and adds the same margin to the code in use.
  always_ff @(posedge ramp_clk or negedge rst_n) begin
    if (!rst_n) begin
      ramping     <= 1'b0;
      timer       <= '0;
      code        <= CODE_FULL;
      done        <= 1'b0;
      amp_low     <= 1'b0;
      amp_raised  <= 1'b0;
      amp_checked <= 1'b0;
    end else begin
      done <= 1'b0;

      if (clear || start) begin
        ramping     <= !clear;
        timer       <= STEP_CYCLES;
        code        <= CODE_FULL;
        amp_low     <= 1'b0;
        amp_raised  <= 1'b0;
        amp_checked <= 1'b0;
      end else if (band_check) begin
        amp_checked <= 1'b1;
        if (!amp_ok && !tail_override && code != CODE_FULL) begin
          code       <= with_margin(code);
          amp_raised <= 1'b1;
        end
      end else if (cancel) begin
        if (ramping)
          code <= CODE_FULL;
        ramping <= 1'b0;
      end else if (ramping && timer != '0) begin
        timer <= timer - 5'd1;
      end else if (read_now) begin
        if (!amp_ok) begin
          code    <= with_margin(code);
          amp_low <= code == CODE_FULL;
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
  assign tail_next = tail_override ? tail_value : code;

  lo_clock_gate output_gate (
    .clk    (clk),
    .enable (!rst_n || tail_next != tail),
    .gated  (output_clk)
  );

  always_ff @(posedge output_clk or negedge rst_n)
    if (!rst_n) tail <= CODE_FULL;
    else        tail <= tail_next;

endmodule
