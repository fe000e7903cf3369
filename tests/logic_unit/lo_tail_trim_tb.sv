`timescale 1ns / 1fs

module lo_tail_trim_tb;

  logic       clk;
  logic       rst_n;
  logic       clear;
  logic       start;
  logic       cancel;
  logic       band_check;
  logic       amp_ok;
  logic       tail_override;
  logic [3:0] tail_value;
  logic [3:0] tail;
  logic       done;
  logic       amp_low;
  logic       amp_raised;
  logic       amp_checked;

  int  lowest_high;                    // the detector reads high from this code up, 16 for never
  logic dip;                           // the detector reads low regardless
  int  failures;
  int  checks;

  lo_tail_trim dut (.*);

  always #15.625 clk = ~clk;

  // DETECTOR STAND-IN
  // Two flops of delay, as the synchroniser in lo_ctrl adds.
  logic [1:0] detector;
  always @(posedge clk) begin
    detector <= {detector[0], int'(tail) >= lowest_high && !dip};
  end
  assign amp_ok = detector[1];

  // BENCH TASKS
  task automatic check(input string name, input logic ok, input string detail);
    checks++;
    if (ok) begin
      $display("pass %s: %s", name, detail);
    end else begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // Starts a ramp and returns the cycles from start to done, or -1 after 600 cycles.
  task automatic ramp(output int taken);
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start  = 1'b0;
    taken  = -1;
    for (int k = 1; k <= 600; k++) begin
      @(negedge clk);
      if (done) begin
        taken = k;
        break;
      end
    end
  endtask

  // One read on the band in use, the detector's threshold moved to lowest_high three cycles before
  task automatic read_band(input int threshold);
    lowest_high = threshold;
    repeat (3) @(negedge clk);
    band_check = 1'b1;
    @(negedge clk);
    band_check = 1'b0;
    repeat (2) @(negedge clk);
  endtask

  initial begin
    int taken;
    int reads;
    int want;
    int lowest_seen;
    bit ramp_over;

    clk           = 1'b0;
    rst_n         = 1'b0;
    clear         = 1'b0;
    start         = 1'b0;
    cancel        = 1'b0;
    band_check    = 1'b0;
    tail_override = 1'b0;
    tail_value    = 4'd15;
    lowest_high   = 5;
    dip           = 1'b0;
    detector      = '0;
    failures      = 0;
    checks        = 0;
    #100;
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check("reset code", tail == 4'd15 && !done && !amp_low && !amp_raised && !amp_checked,
          $sformatf("tail %0d", tail));

    // EVERY THRESHOLD
    // Reads run from code 15 down to the first low one, 32 cycles each. The last high read is the
    // lowest code that held, and the ramp ends one code above it.
    for (int limit = 0; limit <= 16; limit++) begin
      lowest_high = limit;
      ramp(taken);
      reads = limit == 16 ? 1 : limit == 0 ? 16 : 17 - limit;
      want  = limit == 16 ? 15 : limit == 0 ? 1 : (limit + 1 > 15 ? 15 : limit + 1);
      @(negedge clk);
      check($sformatf("detector high from code %0d", limit),
            tail == 4'(want) && amp_low == (limit == 16) && taken == 32 * reads,
            $sformatf("tail %0d, expected %0d, amp_low %0b, done after %0d cycles, expected %0d reads", tail,
                      want, amp_low, taken, reads));
    end

    // ONLY THE END OF A STEP IS READ
    // The detector dips low in the middle of every step and the ramp goes on to its usual end.
    lowest_high = 6;
    lowest_seen = 15;
    ramp_over   = 1'b0;
    fork
      begin
        ramp(taken);
        ramp_over = 1'b1;
      end
      begin
        repeat (4) @(negedge clk);
        while (!ramp_over) begin
          repeat (10) @(negedge clk);
          dip = 1'b1;
          repeat (10) @(negedge clk);
          dip = 1'b0;
          repeat (12) @(negedge clk);
        end
      end
      while (!ramp_over) begin
        @(negedge clk);
        if (int'(tail) < lowest_seen)
          lowest_seen = int'(tail);
      end
    join
    @(negedge clk);
    check("mid-step dips ignored", tail == 4'd7 && !amp_low && taken == 32 * 11,
          $sformatf("tail %0d, amp_low %0b, %0d cycles", tail, amp_low, taken));
    check("lowest code driven", lowest_seen == 5, $sformatf("lowest %0d", lowest_seen));

    // CANCEL AND CLEAR
    lowest_high = 0;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (32 * 4 + 5) @(negedge clk);
    check("ramp under way", tail == 4'd11, $sformatf("tail %0d", tail));
    cancel = 1'b1;
    repeat (2) @(negedge clk);
    check("cancel returns to 15", tail == 4'd15 && !done, $sformatf("tail %0d", tail));
    repeat (100) @(negedge clk);
    check("no read after cancel", tail == 4'd15 && !done, $sformatf("tail %0d", tail));
    cancel = 1'b0;
    lowest_high = 9;
    ramp(taken);
    @(negedge clk);
    check("ramp after cancel", tail == 4'd10 && !amp_low, $sformatf("tail %0d", tail));
    cancel = 1'b1;
    repeat (2) @(negedge clk);
    check("cancel after done keeps the code", tail == 4'd10, $sformatf("tail %0d", tail));
    clear = 1'b1;
    repeat (2) @(negedge clk);
    check("clear returns to 15", tail == 4'd15, $sformatf("tail %0d", tail));
    clear  = 1'b0;
    cancel = 1'b0;
    lowest_high = 16;
    ramp(taken);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    @(negedge clk);
    check("clear ends amp_low", !amp_low && tail == 4'd15, $sformatf("amp_low %0b", amp_low));

    // READ ON THE BAND IN USE
    // A low read adds the ramp's margin of two codes, up to 15, and a high one leaves the code.
    lowest_high = 6;
    ramp(taken);
    read_band(6);
    check("band read high", tail == 4'd7 && amp_checked && !amp_raised,
          $sformatf("tail %0d, checked %0b, raised %0b", tail, amp_checked, amp_raised));
    read_band(8);
    check("band read low", tail == 4'd9 && amp_checked && amp_raised,
          $sformatf("tail %0d, checked %0b, raised %0b", tail, amp_checked, amp_raised));
    read_band(16);
    check("band read low again", tail == 4'd11 && amp_raised, $sformatf("tail %0d", tail));
    repeat (100) @(negedge clk);
    check("no read without check", tail == 4'd11, $sformatf("tail %0d", tail));
    lowest_high = 13;
    ramp(taken);
    @(negedge clk);
    check("start clears the band read", tail == 4'd14 && !amp_checked && !amp_raised,
          $sformatf("tail %0d, checked %0b, raised %0b", tail, amp_checked, amp_raised));
    read_band(16);
    check("band read capped at 15", tail == 4'd15 && amp_raised, $sformatf("tail %0d", tail));
    lowest_high = 16;
    ramp(taken);
    read_band(16);
    check("band read at 15", tail == 4'd15 && amp_low && amp_checked && !amp_raised,
          $sformatf("tail %0d, amp_low %0b, raised %0b", tail, amp_low, amp_raised));
    lowest_high = 4;
    ramp(taken);
    tail_override = 1'b1;
    tail_value    = 4'd2;
    read_band(16);
    check("band read under override", tail == 4'd2 && amp_checked && !amp_raised,
          $sformatf("tail %0d, raised %0b", tail, amp_raised));
    tail_override = 1'b0;
    @(negedge clk);
    check("override leaves the ramp's code", tail == 4'd5, $sformatf("tail %0d", tail));
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    @(negedge clk);
    check("clear ends the band read", !amp_checked && !amp_raised && tail == 4'd15,
          $sformatf("checked %0b, raised %0b", amp_checked, amp_raised));

    // OVERRIDE
    // The override's code is driven at the next edge, and clearing it drives the ramp's code.
    lowest_high = 3;
    ramp(taken);
    @(negedge clk);
    tail_override = 1'b1;
    tail_value    = 4'd9;
    @(negedge clk);
    check("override drives its code", tail == 4'd9, $sformatf("tail %0d", tail));
    tail_value = 4'd0;
    @(negedge clk);
    check("override code 0", tail == 4'd0, $sformatf("tail %0d", tail));
    tail_override = 1'b0;
    @(negedge clk);
    check("override cleared", tail == 4'd4, $sformatf("tail %0d", tail));

    $display("lo_tail_trim: %0d checks, %0d failures", checks, failures);
    if (failures != 0)
      $fatal(1, "lo_tail_trim bench failed");
    $finish;
  end

endmodule
