`timescale 1ns / 1ps

module lo_band_search_tb;

  logic        clk;
  logic        rst_n;
  logic        start;
  logic        cancel;
  logic [19:0] frac;
  logic        count_start;
  logic        count_valid;
  logic [13:0] count;
  logic [3:0]  band;
  logic        done;
  logic        fail;

  int          table_count [16];       // count over 256 cycles at each band
  int          trials [$];
  int          cycle;
  int          moved_at;               // cycle at which the model first saw the band move
  int          failures;
  int          model_failures;
  int          checks;
  int          revisit_shift = 0;      // added to a band's count when it is counted again

  lo_band_search dut (.*);

  always #15.625 clk = ~clk;

  // true when the band was counted earlier in this search; the newest trial is the count starting now
  function automatic logic counted_before(input logic [3:0] b);
    for (int i = 0; i + 1 < trials.size(); i++)
      if (trials[i] == int'(b))
        return 1'b1;
    return 1'b0;
  endfunction

  // COUNTER MODEL
  // Answers 258 cycles after a start with the table count of the band seen at the start, and
  // complains if the band moves while it counts or was not left 32 cycles to settle.
  int         remaining;
  logic [3:0] counted;
  logic       revisit;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_failures <= 0;
      remaining      <= 0;
      counted        <= '0;
      count          <= '0;
      count_valid    <= 1'b0;
    end else begin
      count_valid <= 1'b0;
      if (count_start) begin
        trials.push_back(int'(band));
        if (cycle - moved_at < 32) begin
          model_failures <= model_failures + 1;
          $display("FAIL settle: count started %0d cycles after the band moved", cycle - moved_at);
        end
        counted   <= band;
        revisit   <= counted_before(band);
        remaining <= 258;
      end else if (remaining > 0) begin
        if (band != counted) begin
          model_failures <= model_failures + 1;
          $display("FAIL band moved from %0d to %0d while counting", counted, band);
        end
        remaining <= remaining - 1;
        if (remaining == 1) begin
          count       <= 14'(table_count[counted] + (revisit ? revisit_shift : 0));
          count_valid <= 1'b1;
        end
      end
    end
  end

  logic [3:0] band_last;
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle     <= 0;
      moved_at  <= 0;
      band_last <= 4'd8;
    end else begin
      cycle     <= cycle + 1;
      band_last <= band;
      if (band != band_last)
        moved_at <= cycle;
    end
  end

  // A set bit lowers the frequency by 15 counts (3.75 MHz) a band.
  task automatic fill_table(input int band0_count, input int step);
    for (int b = 0; b < 16; b++)
      table_count[b] = band0_count - step * b;
  endtask

  function automatic string listed(input int values [$]);
    string text = "";
    foreach (values[i])
      text = {text, i == 0 ? "" : " ", $sformatf("%0d", values[i])};
    return text;
  endfunction

  task automatic run_search(input string name, input logic [19:0] channel_frac, input int want_band,
                            input logic want_fail, input int want_trials [$]);
    int cycles = 0;
    logic mismatch;
    frac = channel_frac;
    trials.delete();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (!done && cycles < 4000) begin
      @(negedge clk);
      cycles++;
    end
    mismatch = trials.size() != want_trials.size();
    for (int i = 0; i < trials.size() && !mismatch; i++)
      mismatch = trials[i] != want_trials[i];
    checks++;
    if (!done || band != 4'(want_band) || fail != want_fail || mismatch) begin
      failures++;
      $display("FAIL %s: done %0b band %0d fail %0b trials %s, expected band %0d fail %0b trials %s",
               name, done, band, fail, listed(trials), want_band, want_fail, listed(want_trials));
    end else begin
      $display("pass %s: band %0d fail %0b trials %s in %0d cycles (%.1f us)", name, band, fail,
               listed(trials), cycles, cycles / 32.0);
    end
    repeat (10) @(negedge clk);
  endtask

  initial begin
    int cycles;

    failures = 0;
    checks   = 0;
    clk    = 1'b0;
    rst_n  = 1'b0;
    start  = 1'b0;
    cancel = 1'b0;
    frac   = '0;
    #100;
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    // CHANNEL 4, TARGET 1613.40 COUNTS
    // Band 5 reads 1625 and band 6 reads 1610, so band 6 is nearer.
    fill_table(1700, 15);
    run_search("nearer below the target", 20'd634061, 6, 1'b0, '{8, 4, 6, 5, 6});

    // Band 5 reads 1620 and band 6 reads 1605, so band 5 is nearer.
    fill_table(1695, 15);
    run_search("nearer above the target", 20'd634061, 5, 1'b0, '{8, 4, 6, 5, 6});

    // Against channel 0 (1608.60) band 9 reads 1618 and band 10 reads 1603, so band 10 is nearer.
    fill_table(1753, 15);
    run_search("channel 0", 20'd594739, 10, 1'b0, '{8, 12, 10, 9, 10});

    // Against channel 9 (1619.40) the last trial, band 9, falls 1.4 short, so its neighbour
    // band 8 (1633) is counted and band 9 kept.
    run_search("channel 9", 20'd683213, 9, 1'b0, '{8, 12, 10, 9, 8});

    // EQUAL DISTANCES KEEP THE FASTER BAND
    // A target of 1613.5 counts leaves bands 5 and 6 each 7.5 away.
    fill_table(1696, 15);
    run_search("equal distances", 20'd634880, 5, 1'b0, '{8, 4, 6, 5, 6});

    // A BAND AT THE TARGET READS EITHER SIDE OF IT
    // Band 6 reads 1614 and then 1613 against 1613.40, so the pair 7 and 6 does not bracket the
    // target, but band 6 is within 2 counts of it. At 1617 and then 1610 it is 3.4 away.
    fill_table(1704, 15);
    revisit_shift = -1;
    run_search("band at the target", 20'd634061, 6, 1'b0, '{8, 4, 6, 7, 6});
    fill_table(1707, 15);
    revisit_shift = -7;
    run_search("band 3.4 counts off", 20'd634061, 6, 1'b1, '{8, 4, 6, 7, 6});
    revisit_shift = 0;

    // TARGET OUT OF RANGE
    fill_table(1500, 15);
    run_search("every band slow", 20'd634061, 0, 1'b1, '{8, 4, 2, 1, 0});
    fill_table(1900, 15);
    run_search("every band fast", 20'd634061, 15, 1'b1, '{8, 12, 14, 15});

    // NO OSCILLATOR
    fill_table(0, 0);
    run_search("count of zero", 20'd634061, 0, 1'b1, '{8, 4, 2, 1, 0});

    // CANCEL STOPS THE SEARCH
    fill_table(1700, 15);
    frac = 20'd634061;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (400) @(negedge clk);
    cancel = 1'b1;
    @(negedge clk);
    cancel = 1'b0;
    cycles = 0;
    while (!done && cycles < 2000) begin
      @(negedge clk);
      cycles++;
    end
    checks++;
    if (done) begin
      failures++;
      $display("FAIL cancel: done after %0d cycles", cycles);
    end else begin
      $display("pass cancel: no result");
    end

    failures += model_failures;
    $display("lo_band_search: %0d checks, %0d failures", checks, failures);
    if (failures != 0)
      $fatal(1, "lo_band_search bench failed");
    $finish;
  end

endmodule
