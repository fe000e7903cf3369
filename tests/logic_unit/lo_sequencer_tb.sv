`timescale 1ns / 1fs

module lo_sequencer_tb;

  logic       clk;
  logic       rst_n;
  logic       enable;
  logic       restart;
  logic       vlow;
  logic       vhigh;
  logic       tail_clear;
  logic       tail_start;
  logic       tailing;
  logic       tail_done;
  logic       tail_override;
  logic       search_start;
  logic       searching;
  logic       search_done;
  logic       search_fail;
  logic [3:0] search_band;
  logic       trim_start;
  logic       trimming;
  logic       retrimming;
  logic       trim_done;
  logic       trim_fail;
  logic       amp_check;
  logic       lock_enable;
  logic       lock_seen;
  logic       band_override;
  logic [3:0] band_value;
  logic [4:0] code;
  logic [3:0] band;
  logic [4:0] icp;
  logic       en, cal, force_mid, c1_hold, c1_pre, vwin_en, dsm_hold, locked, lost, cal_fail;

  logic [3:0] result_band;             // what the next search returns
  logic       result_fail;
  int         tails;
  int         tail_output_errors;
  int         searches;
  int         trims;
  int         failures;
  int         checks;

  lo_sequencer dut (.*);

  always #15.625 clk = ~clk;

  // TAIL, SEARCH AND TRIM STAND-INS
  // The tail ramp answers 20 cycles after its state is entered, the others 40, and the search
  // gives up when it is cancelled. They change on the falling edge, where the starts from the next state have already
  // passed, so the states are watched instead. The lock detector sees lock whenever the loop is
  // closed and vwin is quiet.
  logic searching_last;
  logic trimming_last;
  int   states_entered;
  int   starts_seen;
  int search_timer;
  int tail_timer;
  logic tailing_last;
  int trim_timer;
  int losses;
  int short_trims;
  int trim_output_errors;
  int amp_checks;
  int amp_check_errors;
  int search_band_errors;

  always @(negedge clk) begin
    search_done = 1'b0;
    trim_done   = 1'b0;
    tail_done   = 1'b0;
    if (tailing && !tailing_last) begin
      tails++;
      states_entered++;
      tail_timer = 20;
    end else if (!tailing) begin
      tail_timer = -1;
    end else if (tail_timer == 0) begin
      tail_done  = 1'b1;
      tail_timer = -1;
    end else if (tail_timer > 0) begin
      tail_timer--;
    end

    // vctrl stays at vmid through the ramp, on band 8 or the override's band, with the pump off.
    if (tailing && (!cal || !force_mid || !c1_pre || c1_hold || icp != 5'd0 || lock_enable || !en
                    || band != (band_override ? band_value : 4'd8)))
      tail_output_errors++;
    // A search drives its first band, 8, from the edge where it starts.
    if (searching && !searching_last && band != (band_override ? band_value : 4'd8))
      search_band_errors++;
    if (searching && !searching_last) begin
      searches++;
      states_entered++;
      search_timer = 40;
    end else if (!searching) begin
      search_timer = -1;
    end else if (search_timer == 0) begin
      search_band  = result_band;
      search_fail  = result_fail;
      search_done  = 1'b1;
      search_timer = -1;
    end else if (search_timer > 0) begin
      search_timer--;
    end

    if (trimming && !trimming_last) begin
      trims++;
      states_entered++;
      trim_timer = 40;
      if (retrimming)
        short_trims++;
    end else if (trimming && trim_timer == 0) begin
      trim_done  = 1'b1;
      trim_timer = -1;
      amp_checks++;
    end else if (trim_timer > 0) begin
      trim_timer--;
    end

    // Every trim holds C1 and keeps the pump off. Only the trim after a step precharges C1.
    if (trimming && (c1_pre != retrimming || !c1_hold || icp != 5'd0 || !cal || lock_enable))
      trim_output_errors++;
    if (retrimming && !trimming)
      trim_output_errors++;

    lock_seen      = lock_enable && !vlow && !vhigh;
    searching_last = searching;
    trimming_last  = trimming;
    tailing_last   = tailing;
    if (lost)
      losses++;
  end

  always @(posedge clk)
    if (search_start || trim_start || tail_start)
      starts_seen++;

  // The stand-ins have settled 1 ns after the falling edge.
  always @(negedge clk) begin
    #1;
    if (amp_check != (trimming && trim_done))
      amp_check_errors++;
  end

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

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic restart_sequence;
    @(negedge clk);
    restart = 1'b1;
    @(negedge clk);
    restart     = 1'b0;
    searches    = 0;
    trims       = 0;
    short_trims = 0;
    tails       = 0;
  endtask

  function automatic string summary();
    return $sformatf("band %0d, %0d tail ramps, %0d searches, %0d trims, cal_fail %0b, locked %0b, state %s",
                     band, tails, searches, trims, cal_fail, locked, dut.state.name());
  endfunction

  initial begin
    clk           = 1'b0;
    search_timer  = -1;
    tail_timer    = -1;
    tailing_last  = 1'b0;
    tails         = 0;
    tail_output_errors = 0;
    tail_done     = 1'b0;
    amp_checks         = 0;
    amp_check_errors   = 0;
    search_band_errors = 0;
    tail_override = 1'b0;
    states_entered = 0;
    starts_seen    = 0;
    searching_last = 1'b0;
    trimming_last  = 1'b0;
    trim_timer    = -1;
    losses        = 0;
    short_trims   = 0;
    trim_output_errors = 0;
    search_done   = 1'b0;
    search_fail   = 1'b0;
    search_band   = 4'd8;
    trim_done     = 1'b0;
    trim_fail     = 1'b0;
    lock_seen     = 1'b0;
    rst_n         = 1'b0;
    enable        = 1'b0;
    restart       = 1'b0;
    vlow          = 1'b0;
    vhigh         = 1'b0;
    band_override = 1'b0;
    band_value    = 4'd8;
    code          = 5'd16;
    result_band   = 4'd5;
    result_fail   = 1'b0;
    searches      = 0;
    trims         = 0;
    failures      = 0;
    checks        = 0;
    #100;
    rst_n = 1'b1;
    cycles(4);

    // NORMAL START
    enable = 1'b1;
    cycles(600);
    check("start locks on the searched band", band == 4'd5 && locked && tails == 1 && searches == 1
          && trims == 1 && !cal_fail, summary());
    check("closed outputs", en && !cal && !force_mid && !c1_hold && !c1_pre && vwin_en && !dsm_hold
          && icp == code, "");

    // A FAILED SEARCH AFTER A STEP HOLDS
    // vhigh persists, so the band steps once and then searches again. That search fails on band 6,
    // and the loop stays there while vhigh persists.
    vhigh       = 1'b1;
    result_band = 4'd6;
    result_fail = 1'b1;
    cycles(300);
    check("persisting vhigh steps down", band == 4'd4 && searches == 1 && !cal_fail, summary());
    cycles(4000);
    check("failed search after a step holds", band == 4'd6 && searches == 2 && trims == 3 && cal_fail
          && icp == code && !locked && losses == 1, $sformatf("%s, %0d losses", summary(), losses));
    vhigh = 1'b0;
    cycles(1200);
    vlow = 1'b1;
    cycles(3000);
    check("held through later flags", band == 4'd6 && searches == 2 && cal_fail, summary());
    vlow = 1'b0;
    result_fail = 1'b0;
    restart_sequence();
    cycles(600);
    check("restart ends the hold", band == 4'd6 && tails == 1 && searches == 1 && !cal_fail && locked,
          summary());

    // END BANDS
    // A step that cannot move the band is not taken and starts no search.
    result_band = 4'd0;
    restart_sequence();
    cycles(600);
    vhigh = 1'b1;
    cycles(5000);
    check("vhigh on band 0", band == 4'd0 && searches == 1 && !dut.step_spent && !cal_fail, summary());
    vhigh = 1'b0;
    result_band = 4'd15;
    restart_sequence();
    cycles(600);
    vlow = 1'b1;
    cycles(5000);
    check("vlow on band 15", band == 4'd15 && searches == 1 && !dut.step_spent && !cal_fail, summary());
    vlow = 1'b0;
    vhigh = 1'b1;
    cycles(300);
    check("vhigh on band 15 still steps", band == 4'd14 && searches == 1, summary());
    vhigh = 1'b0;

    // BAND OVERRIDE
    result_band   = 4'd2;
    result_fail   = 1'b1;
    band_override = 1'b1;
    band_value    = 4'd9;
    restart_sequence();
    cycles(600);
    check("override skips the search", band == 4'd9 && searches == 0 && trims == 1 && !cal_fail
          && locked, summary());
    vhigh = 1'b1;
    cycles(5000);
    check("no step under the override", band == 4'd9 && searches == 0 && !dut.step_spent, summary());
    vhigh = 1'b0;
    cycles(1200);
    @(negedge clk);
    band_override = 1'b0;
    band_value    = 4'd0;
    for (int k = 0; k < 20; k++) begin
      @(negedge clk);
      if (band != 4'd9)
        break;
    end
    check("clearing the override keeps the band", band == 4'd9 && locked, summary());

    // OVERRIDE SET DURING SEARCH
    restart_sequence();
    while (!searching)
      @(negedge clk);
    cycles(10);
    band_override = 1'b1;
    band_value    = 4'd11;
    cycles(600);
    check("override during search", band == 4'd11 && !searching && searches == 1 && trims == 1
          && !cal_fail && locked, summary());
    band_override = 1'b0;

    // A STEP FROM LOCK TRIMS THE NEW BAND AGAIN
    // A persisting vlow drops lock, steps the band up and trims it on short counts with C1
    // precharged. The loop then closes, waits out the hold-off and relocks without a search.
    result_band = 4'd5;
    result_fail = 1'b0;
    restart_sequence();
    cycles(600);
    check("locked before the step", band == 4'd5 && locked && trims == 1 && short_trims == 0, summary());
    losses = 0;
    vlow   = 1'b1;
    for (int k = 0; k < 200 && !trimming; k++)
      @(negedge clk);
    vlow = 1'b0;
    @(negedge clk);
    check("a step goes straight to the trim", trimming && retrimming && band == 4'd6 && c1_pre
          && c1_hold && cal && icp == 5'd0 && !lock_enable && searches == 1 && losses == 1,
          $sformatf("%s, retrimming %0b, c1_pre %0b, %0d losses", summary(), retrimming, c1_pre, losses));
    while (trimming)
      @(negedge clk);
    check("closed after the trim", dut.state == dut.CLOSE && !retrimming && !c1_pre && !c1_hold
          && band == 4'd6 && trims == 2 && short_trims == 1, summary());
    for (int k = 0; k < 1000 && !locked; k++)
      @(negedge clk);
    check("relocked on the new band", locked && band == 4'd6 && searches == 1 && dut.step_spent
          && dut.holdoff != '0, $sformatf("%s, hold-off %0d", summary(), dut.holdoff));

    // A LOSS OF LOCK AFTER THE STEP SEARCHES, AND A RESTART ENDS A SHORT TRIM
    result_band = 4'd9;
    cycles(400);
    vhigh = 1'b1;
    cycles(5);
    vhigh = 1'b0;
    check("a loss of lock after the step searches", searching && searches == 2 && trims == 2, summary());
    cycles(700);
    check("locked after the search", band == 4'd9 && locked && trims == 3 && short_trims == 1
          && !dut.step_spent, summary());
    vhigh = 1'b1;
    for (int k = 0; k < 200 && !retrimming; k++)
      @(negedge clk);
    vhigh = 1'b0;
    cycles(10);
    check("stepped down again", retrimming && band == 4'd8 && short_trims == 2, summary());
    restart_sequence();
    cycles(600);
    check("restart gives a full trim", band == 4'd9 && locked && trims == 1 && short_trims == 0
          && !retrimming && !dut.step_spent, summary());

    // A FAILED TRIM AFTER A STEP
    // cal_fail is set as after any failed trim, and the loop still closes on the new band.
    trim_fail = 1'b1;
    vhigh     = 1'b1;
    for (int k = 0; k < 600 && !retrimming; k++)
      @(negedge clk);
    vhigh = 1'b0;
    while (trimming)
      @(negedge clk);
    cycles(2);
    check("failed trim after a step", cal_fail && band == 4'd8 && icp == code && searches == 1
          && short_trims == 1, summary());
    trim_fail = 1'b0;
    restart_sequence();
    cycles(700);
    check("restart clears it", !cal_fail && band == 4'd9 && locked, summary());

    // TAIL RAMP
    // The ramp's result never sets cal_fail. A band step does not ramp again, and a restart does.
    result_band      = 4'd5;
    restart_sequence();
    for (int k = 0; k < 20 && !tail_clear; k++)
      @(negedge clk);
    cycles(600);
    check("tail ramp goes on", !cal_fail && locked && tails == 1 && searches == 1 && trims == 1
          && band == 4'd5, summary());
    vlow = 1'b1;
    for (int k = 0; k < 200 && !retrimming; k++)
      @(negedge clk);
    vlow = 1'b0;
    cycles(600);
    check("a band step does not ramp", locked && band == 4'd6 && tails == 1 && short_trims == 1, summary());
    restart_sequence();
    check("restart clears the tail code", tail_clear, summary());
    cycles(600);
    check("restart ramps again", locked && !cal_fail && tails == 1 && band == 4'd5, summary());
    @(negedge clk);
    enable = 1'b0;
    @(negedge clk);
    check("disable clears the tail code", tail_clear && dut.state == dut.RESET, summary());
    enable = 1'b1;

    // TAIL OVERRIDE
    // The ramp is skipped and TAIL lasts one cycle, on to TRIM under the band override.
    tail_override = 1'b1;
    restart_sequence();
    while (!tailing)
      @(negedge clk);
    @(negedge clk);
    check("tail override skips the ramp", searching && !tailing, summary());
    cycles(600);
    check("locked under the tail override", locked && !cal_fail && searches == 1, summary());
    band_override = 1'b1;
    band_value    = 4'd12;
    restart_sequence();
    while (!tailing)
      @(negedge clk);
    @(negedge clk);
    check("both overrides go to the trim", trimming && !tailing && band == 4'd12, summary());
    cycles(600);
    check("locked under both overrides", locked && searches == 0 && band == 4'd12, summary());
    tail_override = 1'b0;
    band_override = 1'b0;

    check("tail outputs", tail_output_errors == 0,
          $sformatf("%0d cycles of TAIL with the wrong forces, band, pump or lock enable", tail_output_errors));
    check("trim outputs", trim_output_errors == 0,
          $sformatf("%0d cycles with the wrong hold, precharge, pump or lock enable", trim_output_errors));
    check("a band check at every trim's end", amp_check_errors == 0 && amp_checks > 0,
          $sformatf("%0d trims ended, %0d cycles with the band check wrong", amp_checks, amp_check_errors));
    check("a search starts on band 8", search_band_errors == 0,
          $sformatf("%0d searches began on another band", search_band_errors));
    check("a start for every search and trim", starts_seen == states_entered && states_entered > 0,
          $sformatf("%0d starts, %0d tail ramps, searches and trims", starts_seen, states_entered));

    $display("lo_sequencer: %0d checks, %0d failures", checks, failures);
    if (failures != 0)
      $fatal(1, "lo_sequencer bench failed");
    $finish;
  end

endmodule
