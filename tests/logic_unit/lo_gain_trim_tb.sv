`timescale 1ns / 1ps

module lo_gain_trim_tb;

  logic        clk;
  logic        rst_n;
  logic        start;
  logic        cancel;
  logic        short_count;
  logic        force_lo;
  logic        force_hi;
  logic        count_start;
  logic        count_valid;
  logic [13:0] count;
  logic [4:0]  code;
  logic        done;
  logic        fail;

  int          count_low;              // what the model counts with force_lo
  int          count_high;             // and with force_hi
  int          gates [$];
  int          failures;
  int          model_failures;
  int          checks;

  lo_gain_trim #(.TRIM_K(1880)) dut (.*);

  always #15.625 clk = ~clk;

  // COUNTER MODEL
  // Answers 1026 cycles after a start with the count for the force in place, and complains if
  // both are forced or the force changes while it counts. A cancel drops the count.
  int   remaining;
  logic counted_high;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_failures <= 0;
      remaining      <= 0;
      counted_high   <= 1'b0;
      count          <= '0;
      count_valid    <= 1'b0;
    end else begin
      count_valid <= 1'b0;
      if (force_lo && force_hi) begin
        model_failures <= model_failures + 1;
        $display("FAIL force_lo and force_hi together");
      end
      if (count_start) begin
        gates.push_back(force_hi ? 2 : force_lo ? 1 : 0);
        counted_high <= force_hi;
        remaining    <= 1026;
      end else if (cancel) begin
        remaining <= 0;
      end else if (remaining > 0) begin
        if (force_hi != counted_high || force_lo == counted_high) begin
          model_failures <= model_failures + 1;
          $display("FAIL force changed while counting");
        end
        remaining <= remaining - 1;
        if (remaining == 1) begin
          count       <= 14'(counted_high ? count_high : count_low);
          count_valid <= 1'b1;
        end
      end
    end
  end

  task automatic run_trim(input string name, input int low, input int high, input int want_code,
                          input logic want_fail);
    int   cycles = 0;
    logic held, released;
    count_low  = low;
    count_high = high;
    gates.delete();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (!done && cycles < 5000) begin
      @(negedge clk);
      cycles++;
    end
    // vhi stays forced with done and is released in the next cycle
    held     = force_hi && !force_lo;
    @(negedge clk);
    released = !force_hi && !force_lo;
    checks++;
    if (cycles >= 5000 || code != 5'(want_code) || fail != want_fail || gates.size() != 2
        || gates[0] != 1 || gates[1] != 2 || !held || !released) begin
      failures++;
      $display("FAIL %s: code %0d fail %0b gates %p vhi held %0b released %0b, expected code %0d fail %0b",
               name, code, fail, gates, held, released, want_code, want_fail);
    end else begin
      $display("pass %s: difference %0d, code %0d, fail %0b, %0d cycles (%.1f us)", name,
               high - low, code, fail, cycles, cycles / 32.0);
    end
    repeat (10) @(negedge clk);
  endtask

  initial begin
    int cycles;

    failures = 0;
    checks   = 0;
    clk      = 1'b0;
    rst_n    = 1'b0;
    start    = 1'b0;
    cancel   = 1'b0;
    short_count = 1'b0;
    #100;
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    // NOMINAL AND ROUNDING
    // 12 MHz/V over 0.612 V gives 117.5 counts, so K = 1880 makes code 16.
    run_trim("nominal gain", 6380, 6497, 16, 1'b0);
    run_trim("rounds down", 6380, 6505, 15, 1'b0);        // 15.04
    run_trim("rounds up", 6380, 6480, 19, 1'b0);          // 18.8
    run_trim("exact half", 6380, 6460, 24, 1'b0);         // 23.5 rounds up
    run_trim("largest unclamped", 6380, 6442, 30, 1'b0);  // 30.3
    run_trim("smallest unclamped", 6380, 7633, 2, 1'b0);  // 1.5 rounds to 2

    // CLAMPED CODES FAIL AND KEEP 16
    run_trim("code 31", 6380, 6441, 16, 1'b1);            // 30.8
    run_trim("difference 40", 6380, 6420, 16, 1'b1);
    run_trim("difference 16", 6380, 6396, 16, 1'b1);
    run_trim("code 1", 6380, 7634, 16, 1'b1);             // 1.499
    run_trim("difference 3000", 3000, 6000, 16, 1'b1);

    // MISSING OR REVERSED GAIN
    run_trim("difference 0", 6380, 6380, 16, 1'b1);
    run_trim("reversed", 6497, 6380, 16, 1'b1);
    run_trim("no oscillator", 0, 0, 16, 1'b1);

    // SHORT COUNTS
    // Counts over 256 cycles read a quarter of the difference, so the same gain gives the same code.
    short_count = 1'b1;
    run_trim("short nominal", 1595, 1624, 16, 1'b0);      // 16.2
    run_trim("short rounds up", 1595, 1620, 19, 1'b0);    // 18.8
    run_trim("short exact half", 1595, 1615, 24, 1'b0);   // 23.5 rounds up
    run_trim("short rounds down", 1595, 1636, 11, 1'b0);  // 11.46
    run_trim("short code 31", 1595, 1610, 16, 1'b1);      // 31.3
    run_trim("short reversed", 1624, 1595, 16, 1'b1);
    short_count = 1'b0;
    run_trim("long after short", 6380, 6497, 16, 1'b0);
    run_trim("long difference 29", 6380, 6409, 16, 1'b1);   // 64.8 clamps

    // A GOOD TRIM AFTER A FAILED ONE
    run_trim("nominal again", 6380, 6497, 16, 1'b0);
    run_trim("difference 94", 1000, 1094, 20, 1'b0);

    // CANCEL RELEASES THE FORCE
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (300) @(negedge clk);
    cancel = 1'b1;
    @(negedge clk);
    cancel = 1'b0;
    cycles = 0;
    while (!done && cycles < 3000) begin
      @(negedge clk);
      cycles++;
    end
    checks++;
    if (done || force_lo || force_hi || code != 5'd20) begin
      failures++;
      $display("FAIL cancel: done %0b force_lo %0b force_hi %0b code %0d", done, force_lo,
               force_hi, code);
    end else begin
      $display("pass cancel: no result, forces off, code kept");
    end

    failures += model_failures;
    $display("lo_gain_trim: %0d checks, %0d failures", checks, failures);
    if (failures != 0)
      $fatal(1, "lo_gain_trim bench failed");
    $finish;
  end

endmodule
