// Routed lo_ctrl driven by the port record of a logic bench run, with its outputs compared.
`timescale 1ns/1fs
module lo_ctrl_replay;

  reg  [27:0] inputs;
  wire [45:0] outputs;

  lo_ctrl dut (
    .ref_clk   (inputs[27]),
    .rst_n     (inputs[26]),
    .pre_clk   (inputs[25]),
    .div_clk   (inputs[24]),
    .reg_write (inputs[23]),
    .reg_addr  (inputs[22:20]),
    .reg_wdata (inputs[19:4]),
    .vlow      (inputs[3]),
    .vhigh     (inputs[2]),
    .amp_ok    (inputs[1]),
    .tx_data   (inputs[0]),
    .reg_rdata (outputs[45:30]),
    .en        (outputs[29]),
    .cal       (outputs[28]),
    .band      (outputs[27:24]),
    .icp       (outputs[23:19]),
    .tail      (outputs[18:15]),
    .force_lo  (outputs[14]),
    .force_mid (outputs[13]),
    .force_hi  (outputs[12]),
    .c1_hold   (outputs[11]),
    .c1_pre    (outputs[10]),
    .vwin_en   (outputs[9]),
    .p         (outputs[8:5]),
    .s         (outputs[4]),
    .locked    (outputs[3]),
    .cal_fail  (outputs[2]),
    .tx_strobe (outputs[1]),
    .tx_valid  (outputs[0])
  );

  localparam REF_CLK = 27, PRE_CLK = 25, DIV_CLK = 24, RST_N = 26;
  localparam LOCKED = 3, TX_STROBE = 1, TX_VALID = 0;

  // ARGUMENTS
  reg [8*1024-1:0] events_path, vcd_path;
  reg [63:0]       lock_from_fs, lock_to_fs, transmit_from_fs, transmit_to_fs, vcd_from_fs, vcd_to_fs, stop_fs;

  // REPLAY STATE
  integer     events_file, fields;
  reg [8*256-1:0] line;
  reg [63:0]  now_fs, t_fs;
  reg [27:0]  next_inputs;
  reg [45:0]  next_outputs, expected;
  reg         released, done;
  reg [2:0]   clocked;     // ref_clk, div_clk and pre_clk have risen since the release
  integer     events, mismatches;
  integer     compares_ref, compares_div, compares_pre;
  reg [63:0]  first_mismatch_fs;
  reg [45:0]  first_expected, first_seen;

  // CLOCK TO P
  // Time from the last rising div_clk to each change of p, which is zero unless delays took
  realtime div_rise = -1.0;
  realtime p_delay_min = 1.0e9;
  realtime p_delay_max = -1.0;
  integer  p_changes = 0;

  always @(posedge inputs[DIV_CLK])
    div_rise = $realtime;

  always @(outputs[8:5])
    if (clocked == 3'b111 && div_rise >= 0.0) begin
      p_changes = p_changes + 1;
      if ($realtime - div_rise < p_delay_min)
        p_delay_min = $realtime - div_rise;
      if ($realtime - div_rise > p_delay_max)
        p_delay_max = $realtime - div_rise;
    end

  // DOMAINS
  // Each clock's edges compare only the outputs of its own domain (all outputs unless given), so a
  // run with delays is judged domain by domain.
  reg [45:0]  masks [0:2];
  integer     domain_compares [0:2];
  integer     domain_mismatches [0:2];
  reg [63:0]  domain_first_fs [0:2];
  integer     d, masks_given;
  reg [45:0]  mask_ref, mask_div, mask_pre;

  task compare_domains;
    begin
      for (d = 0; d < 3; d = d + 1)
        if (next_inputs[d == 0 ? REF_CLK : d == 1 ? DIV_CLK : PRE_CLK]
            !== inputs[d == 0 ? REF_CLK : d == 1 ? DIV_CLK : PRE_CLK]) begin
          domain_compares[d] = domain_compares[d] + 1;
          if ((outputs & masks[d]) !== (expected & masks[d])) begin
            if (domain_mismatches[d] == 0)
              domain_first_fs[d] = now_fs;
            domain_mismatches[d] = domain_mismatches[d] + 1;
          end
        end
    end
  endtask

  // WINDOW COUNTS
  // Sampled just before each rising ref_clk edge inside a window
  integer     cycles [0:1];
  integer     locked_low [0:1];
  integer     valid_cycles [0:1];
  integer     strobes [0:1];
  integer     strobe_gaps_bad [0:1];
  integer     last_strobe [0:1];
  integer     w;

  task count_windows;
    begin
      for (w = 0; w < 2; w = w + 1)
        if ((w == 0 && now_fs >= lock_from_fs && now_fs < lock_to_fs)
            || (w == 1 && now_fs >= transmit_from_fs && now_fs < transmit_to_fs)) begin
          if (outputs[LOCKED] !== 1'b1)
            locked_low[w] = locked_low[w] + 1;
          if (outputs[TX_VALID] === 1'b1)
            valid_cycles[w] = valid_cycles[w] + 1;
          if (outputs[TX_STROBE] === 1'b1) begin
            if (last_strobe[w] >= 0 && cycles[w] - last_strobe[w] != 160)
              strobe_gaps_bad[w] = strobe_gaps_bad[w] + 1;
            last_strobe[w] = cycles[w];
            strobes[w] = strobes[w] + 1;
          end
          cycles[w] = cycles[w] + 1;
        end
    end
  endtask

  task compare;
    begin
      compare_domains;
      if (outputs !== expected) begin
        if (mismatches == 0) begin
          first_mismatch_fs = now_fs;
          first_expected    = expected;
          first_seen        = outputs;
        end
        mismatches = mismatches + 1;
      end
      if (next_inputs[REF_CLK] === 1'b1 && inputs[REF_CLK] === 1'b0) begin
        compares_ref = compares_ref + 1;
        count_windows;
      end
      if (next_inputs[DIV_CLK] === 1'b1 && inputs[DIV_CLK] === 1'b0)
        compares_div = compares_div + 1;
      if (next_inputs[PRE_CLK] === 1'b1 && inputs[PRE_CLK] === 1'b0)
        compares_pre = compares_pre + 1;
    end
  endtask

  initial begin
    if (!$value$plusargs("events=%s", events_path))
      $fatal(1, "lo_ctrl_replay: +events= is missing");
    if (!$value$plusargs("lock_from_fs=%d", lock_from_fs) || !$value$plusargs("lock_to_fs=%d", lock_to_fs)
        || !$value$plusargs("transmit_from_fs=%d", transmit_from_fs)
        || !$value$plusargs("transmit_to_fs=%d", transmit_to_fs) || !$value$plusargs("stop_fs=%d", stop_fs))
      $fatal(1, "lo_ctrl_replay: the window and stop times are missing");
    events_file = $fopen(events_path, "r");
    if (events_file == 0)
      $fatal(1, "lo_ctrl_replay: can't read %0s", events_path);
    for (d = 0; d < 3; d = d + 1) begin
      masks[d] = {46{1'b1}};
      domain_compares[d] = 0;
      domain_mismatches[d] = 0;
      domain_first_fs[d] = 0;
    end
    masks_given = $value$plusargs("mask_ref_clk=%h", mask_ref) + $value$plusargs("mask_div_clk=%h", mask_div)
                  + $value$plusargs("mask_pre_clk=%h", mask_pre);
    if (masks_given != 0 && masks_given != 3)
      $fatal(1, "lo_ctrl_replay: give all three domain masks or none");
    if (masks_given == 3) begin
      masks[0] = mask_ref;
      masks[1] = mask_div;
      masks[2] = mask_pre;
    end
    for (w = 0; w < 2; w = w + 1) begin
      cycles[w] = 0;
      locked_low[w] = 0;
      valid_cycles[w] = 0;
      strobes[w] = 0;
      strobe_gaps_bad[w] = 0;
      last_strobe[w] = -1;
    end
    now_fs = 0;
    released = 1'b0;
    clocked = 3'b000;
    events = 0;
    mismatches = 0;
    compares_ref = 0;
    compares_div = 0;
    compares_pre = 0;
    first_mismatch_fs = 0;

    // Each new time first lets the last one settle, then compares, then applies what changed.
    // Comparison starts once every clock has risen after the release of rst_n, because before a
    // domain's first edge the two-state RTL run holds its simulator's initial values: a reset
    // synchroniser that starts at 0 never falls, so the asynchronous resets behind it never act.
    done = 1'b0;
    while (!done && $fgets(line, events_file) > 0) begin
      fields = $sscanf(line, "%d %h %h", t_fs, next_inputs, next_outputs);
      if (fields == 3 && t_fs > stop_fs) begin
        done = 1'b1;
      end else if (fields == 3) begin
        if (t_fs < now_fs)
          $fatal(1, "lo_ctrl_replay: time %0d fs goes back from %0d fs", t_fs, now_fs);
        if (t_fs > now_fs) begin
          #((t_fs - now_fs) / 1.0e6);
          now_fs = t_fs;
          if (clocked == 3'b111)
            compare;
        end
        if (inputs[RST_N] === 1'b0 && next_inputs[RST_N] === 1'b1)
          released = 1'b1;
        if (released) begin
          if (next_inputs[REF_CLK] === 1'b1 && inputs[REF_CLK] === 1'b0)
            clocked[2] = 1'b1;
          if (next_inputs[DIV_CLK] === 1'b1 && inputs[DIV_CLK] === 1'b0)
            clocked[1] = 1'b1;
          if (next_inputs[PRE_CLK] === 1'b1 && inputs[PRE_CLK] === 1'b0)
            clocked[0] = 1'b1;
        end
        inputs   = next_inputs;
        expected = next_outputs;
        events   = events + 1;
      end else if (fields > 0 && fields != 3) begin
        $fatal(1, "lo_ctrl_replay: unparsed event line at %0d fs", now_fs);
      end
    end
    $fclose(events_file);
    if (now_fs < stop_fs) begin
      #((stop_fs - now_fs) / 1.0e6);
      now_fs = stop_fs;
    end

    $display("replay events %0d end_fs %0d", events, now_fs);
    $display("replay compares ref_clk %0d div_clk %0d pre_clk %0d", compares_ref, compares_div, compares_pre);
    $display("replay mismatches %0d first_fs %0d expected %h seen %h", mismatches, first_mismatch_fs,
             first_expected, first_seen);
    $display("replay domains ref_clk %0d %0d %0d div_clk %0d %0d %0d pre_clk %0d %0d %0d", domain_compares[0],
             domain_mismatches[0], domain_first_fs[0], domain_compares[1], domain_mismatches[1], domain_first_fs[1],
             domain_compares[2], domain_mismatches[2], domain_first_fs[2]);
    $display("replay p_after_div_clk_ps changes %0d min %0.0f max %0.0f", p_changes, p_delay_min * 1.0e3,
             p_delay_max * 1.0e3);
    $display("window lock cycles %0d locked_low %0d tx_valid %0d strobes %0d strobe_gaps_bad %0d",
             cycles[0], locked_low[0], valid_cycles[0], strobes[0], strobe_gaps_bad[0]);
    $display("window transmit cycles %0d locked_low %0d tx_valid %0d strobes %0d strobe_gaps_bad %0d",
             cycles[1], locked_low[1], valid_cycles[1], strobes[1], strobe_gaps_bad[1]);
    $finish;
  end

  // BACK-ANNOTATION
  reg [8*1024-1:0] sdf_path;

  initial
    if ($value$plusargs("sdf=%s", sdf_path))
      $sdf_annotate(sdf_path, dut);

  // ACTIVITY DUMP
  initial begin
    if ($value$plusargs("vcd=%s", vcd_path)) begin
      if (!$value$plusargs("vcd_from_fs=%d", vcd_from_fs) || !$value$plusargs("vcd_to_fs=%d", vcd_to_fs))
        $fatal(1, "lo_ctrl_replay: +vcd= needs +vcd_from_fs= and +vcd_to_fs=");
      #(vcd_from_fs / 1.0e6);
      $dumpfile(vcd_path);
      $dumpvars(1, dut);
      #((vcd_to_fs - vcd_from_fs) / 1.0e6);
      $dumpflush;
    end
  end

endmodule
