`timescale 1ns / 1fs

module lo_freq_counter_tb;

  logic        ref_clk;
  logic        pre_clk;
  logic        ref_rst_n;
  logic        pre_rst_n;
  logic        start;
  logic        cancel;
  logic        run;
  logic        long_gate;
  logic        valid;
  logic [13:0] count;

  realtime     pre_half;
  logic        pre_running;
  int          failures = 0;
  int          checks = 0;

  lo_freq_counter dut (.*);

  // GATED CLOCK
  // Every high pulse of the gated clock must be a whole high phase of pre_clk.
  realtime gated_rise;
  realtime narrowest;
  int      gated_edges;

  always @(posedge dut.pre_gated) begin
    gated_rise = $realtime;
    gated_edges++;
  end

  always @(negedge dut.pre_gated)
    if ($realtime - gated_rise < narrowest)
      narrowest = $realtime - gated_rise;

  always #15.625 ref_clk = ~ref_clk;

  initial begin
    ref_clk     = 1'b0;
    pre_clk     = 1'b0;
    pre_half    = 2.5;
    pre_running = 1'b1;
    #1.3;
    forever begin
      #(pre_half);
      if (pre_running)
        pre_clk = ~pre_clk;
    end
  end

  task automatic measure(input logic long, output int result, output int cycles);
    @(negedge ref_clk);
    long_gate = long;
    start     = 1'b1;
    @(negedge ref_clk);
    start  = 1'b0;
    cycles = 1;
    while (!valid && cycles < 2000) begin
      @(negedge ref_clk);
      cycles++;
    end
    result = valid ? int'(count) : -1;
  endtask

  // The count may sit one either side of the gate times the frequency ratio.
  task automatic check_count(input string name, input logic long, input realtime period,
                             input real expected);
    int result, cycles;
    pre_half = period / 2.0;
    repeat (4) @(posedge ref_clk);
    measure(long, result, cycles);
    checks++;
    if (result < 0 || real'(result) < expected - 1.0 || real'(result) > expected + 1.0) begin
      failures++;
      $display("FAIL %s: count %0d, expected %.2f", name, result, expected);
    end else begin
      $display("pass %s: count %0d, expected %.2f, %0d cycles", name, result, expected, cycles);
    end
  endtask

  initial begin
    int result, cycles;

    narrowest   = 1.0e9;
    gated_edges = 0;
    ref_rst_n = 1'b0;
    pre_rst_n = 1'b0;
    start     = 1'b0;
    cancel    = 1'b0;
    run       = 1'b1;
    long_gate = 1'b0;
    #100;
    ref_rst_n = 1'b1;
    pre_rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);

    // KNOWN FREQUENCIES
    check_count("201 MHz over 256", 1'b0, 4.975, 256.0 * 31.25 / 4.975);
    check_count("201 MHz over 1024", 1'b1, 4.975, 1024.0 * 31.25 / 4.975);
    check_count("230 MHz over 256", 1'b0, 4.348, 256.0 * 31.25 / 4.348);
    check_count("186 MHz over 1024", 1'b1, 5.376, 1024.0 * 31.25 / 5.376);
    check_count("30 MHz over 256", 1'b0, 33.333, 256.0 * 31.25 / 33.333);

    // COUNTS THAT END ON A WRAP OF THE LOW PART
    // 1600 and 6400 are multiples of 64, so the high part's last carry comes after the gate.
    for (int k = 0; k < 4; k++) begin
      check_count($sformatf("200 MHz over 256, run %0d", k), 1'b0, 5.0, 1600.0);
      check_count($sformatf("200 MHz over 1024, run %0d", k), 1'b1, 5.0, 6400.0);
    end

    // A START WHILE COUNTING IS IGNORED
    pre_half = 4.975 / 2.0;
    @(negedge ref_clk);
    long_gate = 1'b0;
    start     = 1'b1;
    @(negedge ref_clk);
    start = 1'b0;
    repeat (100) @(negedge ref_clk);
    measure(1'b1, result, cycles);
    checks++;
    if (result < 1607 || result > 1609 || cycles > 200) begin
      failures++;
      $display("FAIL start while counting: count %0d after %0d cycles", result, cycles);
    end else begin
      $display("pass start while counting: count %0d after %0d cycles", result, cycles);
    end

    // CANCEL
    @(negedge ref_clk);
    start = 1'b1;
    @(negedge ref_clk);
    start = 1'b0;
    repeat (50) @(negedge ref_clk);
    cancel = 1'b1;
    @(negedge ref_clk);
    cancel = 1'b0;
    cycles = 0;
    while (!valid && cycles < 400) begin
      @(negedge ref_clk);
      cycles++;
    end
    checks++;
    if (valid) begin
      failures++;
      $display("FAIL cancel: a count came %0d cycles after the cancel", cycles);
    end else begin
      $display("pass cancel: no count");
    end
    check_count("201 MHz after cancel", 1'b0, 4.975, 256.0 * 31.25 / 4.975);

    // STOPPED OUTSIDE SEARCH AND TRIM
    // run falls with a cancel in the middle of a count, as a restart does, and the next count after
    // run rises again is still right.
    pre_half = 4.975 / 2.0;
    @(negedge ref_clk);
    start = 1'b1;
    @(negedge ref_clk);
    start = 1'b0;
    repeat (50) @(negedge ref_clk);
    cancel = 1'b1;
    run    = 1'b0;
    @(negedge ref_clk);
    cancel = 1'b0;
    repeat (10) @(negedge ref_clk);
    gated_edges = 0;
    repeat (200) @(negedge ref_clk);
    checks++;
    if (gated_edges != 0 || valid) begin
      failures++;
      $display("FAIL clock gate: %0d gated edges in 200 cycles with run low", gated_edges);
    end else begin
      $display("pass clock gate: no gated edge in 200 cycles with run low");
    end
    run = 1'b1;
    repeat (32) @(negedge ref_clk);
    check_count("201 MHz after the gate opens", 1'b0, 4.975, 256.0 * 31.25 / 4.975);
    for (int k = 0; k < 3; k++) begin
      pre_half = 4.348 / 2.0 + 0.1 * real'(k);
      run = 1'b0;
      repeat (20 + k) @(negedge ref_clk);
      run = 1'b1;
      repeat (32) @(negedge ref_clk);
      check_count($sformatf("count after gate cycle %0d", k), 1'b1, 2.0 * pre_half, 1024.0 * 31.25 / (2.0 * pre_half));
    end
    checks++;
    if (narrowest < 4.348 / 2.0 - 1.0e-3) begin
      failures++;
      $display("FAIL clock gate: a gated pulse of %.3f ns", narrowest);
    end else begin
      $display("pass clock gate: narrowest gated pulse %.3f ns", narrowest);
    end

    // NO PRESCALER CLOCK
    pre_running = 1'b0;
    repeat (4) @(posedge ref_clk);
    measure(1'b0, result, cycles);
    checks++;
    if (result != 0 || cycles > 300) begin
      failures++;
      $display("FAIL stopped clock: count %0d after %0d cycles", result, cycles);
    end else begin
      $display("pass stopped clock: count 0 after %0d cycles", cycles);
    end

    $display("lo_freq_counter: %0d checks, %0d failures", checks, failures);
    if (failures != 0)
      $fatal(1, "lo_freq_counter bench failed");
    $finish;
  end

endmodule
