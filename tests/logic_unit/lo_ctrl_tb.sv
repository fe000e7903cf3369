`timescale 1ns / 1fs

module lo_ctrl_tb;

  // The oscillator follows the plan (403.2 MHz in band 7 at vmid, 3.6 MHz a band, 12 MHz/V).
  // Closed, vctrl moves toward the voltage that puts the oscillator on the channel with a 3 us
  // time constant and stays between the pump's rails. The amplitude detector reads high while the
  // tail code is at amp_limit or above. The channel's frequency follows the fraction that lo_dsm
  // holds, so a transmit offset keeps the divider in step. This is a check of the sequence, not of
  // loop dynamics.
  localparam real VLO       = 0.540;
  localparam real VMID      = 0.846;
  localparam real VHI       = 1.152;
  localparam real VWIN_LOW  = 0.490;
  localparam real VWIN_HIGH = 1.200;
  localparam real RAIL_LOW  = 0.45;
  localparam real RAIL_HIGH = 1.25;
  localparam real F_REF     = 32.0e6;

  logic        ref_clk;
  logic        rst_n;
  logic        pre_clk;
  logic        div_clk;
  logic        reg_write;
  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic [15:0] reg_rdata;
  logic        vlow;
  logic        vhigh;
  logic        amp_ok;
  logic [3:0]  tail;
  logic        en, cal, force_lo, force_mid, force_hi, c1_hold, c1_pre, vwin_en, s, locked, cal_fail;
  logic [3:0]  band, p;
  logic [4:0]  icp;
  logic        tx_data;
  logic        tx_strobe;
  logic        tx_valid;

  real         gain;                   // Hz/V
  real         offset;                 // Hz, every band
  real         vctrl;
  real         f_osc;
  real         f_target;
  real         div_scale;
  logic        div_running;
  logic        inject_low;
  logic        inject_high;
  int          amp_limit;
  int          failures;
  int          checks;
  int          tx_overlaps;            // cycles with tx_valid high out of lock or under a flag

  lo_ctrl dut (.*);

  // OSCILLATOR, DIVIDER AND FILTER
  function automatic real oscillator(input logic [3:0] b, input real v);
    return 403.2e6 + offset + (7.0 - real'(b)) * 3.6e6 + gain * (v - VMID);
  endfunction

  always #15.625 ref_clk = ~ref_clk;

  initial begin
    pre_clk = 1'b0;
    f_osc   = 400.0e6;
    #0.37;
    forever begin
      #(1.0e9 / f_osc);                // pre_clk is the oscillator over 2
      pre_clk = ~pre_clk;
    end
  end

  // div_scale stretches the divider period, as a loop that is not phase locked would.
  initial begin
    div_clk = 1'b0;
    #5.1;
    forever begin
      // p is 0 in a two-state simulator until the divider domain has seen its reset
      automatic int  ratio  = (2 * int'(p) + int'(s) < 9) ? 12 : 2 * int'(p) + int'(s);
      automatic real period = 1.0e9 * real'(ratio) * div_scale / f_osc;
      div_clk = div_running;
      #(period / 2.0);
      div_clk = 1'b0;
      #(period / 2.0);
    end
  end

  always @(posedge ref_clk) begin
    real v_lock;
    f_target = F_REF * (12.0 + real'(dut.payload_div[19:0]) / 1048576.0);
    if (force_lo)
      vctrl = VLO;
    else if (force_mid)
      vctrl = VMID;
    else if (force_hi)
      vctrl = VHI;
    else if (icp != 5'd0) begin
      v_lock = gain == 0.0 ? RAIL_HIGH : VMID + (f_target - oscillator(band, VMID)) / gain;
      v_lock = v_lock < RAIL_LOW ? RAIL_LOW : v_lock > RAIL_HIGH ? RAIL_HIGH : v_lock;
      vctrl += (v_lock - vctrl) * (31.25 / 3000.0);
      if ((vctrl - v_lock) ** 2 < 1.0e-8)
        vctrl = v_lock;
    end
    f_osc = oscillator(band, vctrl);
  end

  assign vlow  = (vwin_en && vctrl < VWIN_LOW) || inject_low;
  assign vhigh = (vwin_en && vctrl > VWIN_HIGH) || inject_high;
  assign amp_ok = en && int'(tail) >= amp_limit;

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

  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  logic [15:0] rd [8];                 // every address, as last read

  task automatic read_all;
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #0.1;
      rd[address] = reg_rdata;
    end
  endtask

  task automatic wait_us(input real time_us);
    #(time_us * 1000.0);
    @(negedge ref_clk);
  endtask

  // Returns the time in us until the condition holds, or -1 after limit_us.
  task automatic wait_lock(input real limit_us, output real taken_us);
    realtime start = $realtime;
    while (!locked && $realtime - start < limit_us * 1000.0)
      @(negedge ref_clk);
    taken_us = locked ? ($realtime - start) / 1000.0 : -1.0;
  endtask

  // PHASE TIMES
  realtime bias_start, tail_start, search_start, trim_start, close_start;
  logic    tailing_last, searching_last, trimming_last, cal_last, pump_last;
  int      searches;

  always @(posedge ref_clk) begin
    if (cal && !cal_last)
      bias_start = $realtime;
    if (dut.tailing && !tailing_last)
      tail_start = $realtime;
    if (dut.searching && !searching_last) begin
      search_start = $realtime;
      searches++;
    end
    if (dut.trimming && !trimming_last)
      trim_start = $realtime;
    if (icp != 5'd0 && !pump_last)
      close_start = $realtime;
    cal_last       <= cal;
    tailing_last   <= dut.tailing;
    searching_last <= dut.searching;
    trimming_last  <= dut.trimming;
    pump_last      <= icp != 5'd0;
  end

  // TRANSMIT ONLY IN LOCK AND WITH VWIN QUIET
  realtime strobe_last, strobe_period;

  always @(negedge ref_clk) begin
    if (tx_valid && (!locked || dut.vlow_s || dut.vhigh_s || cal_fail))
      tx_overlaps++;
    if (tx_strobe) begin
      strobe_period = $realtime - strobe_last;
      strobe_last   = $realtime;
    end
  end

  // FORCES NEVER OVERLAP
  always @(negedge ref_clk) begin
    if (en && (int'(force_lo) + int'(force_mid) + int'(force_hi) > 1 || (icp != 5'd0 && (force_lo || force_mid || force_hi || c1_hold || cal)))) begin
      failures++;
      $display("FAIL outputs at %0.3f us: forces %0b%0b%0b c1_hold %0b cal %0b icp %0d", $realtime / 1000.0,
               force_lo, force_mid, force_hi, c1_hold, cal, icp);
    end
    if (en && !force_lo && !force_mid && !force_hi && icp == 5'd0) begin
      failures++;
      $display("FAIL vctrl neither forced nor pumped at %0.3f us", $realtime / 1000.0);
    end
  end

  initial begin
    real     taken_us;
    logic [15:0] status;
    logic [3:0]  band_locked;

    failures    = 0;
    checks      = 0;
    tx_overlaps = 0;
    tx_data     = 1'b0;
    ref_clk     = 1'b0;
    rst_n       = 1'b0;
    reg_write   = 1'b0;
    reg_addr    = '0;
    reg_wdata   = '0;
    inject_low  = 1'b0;
    inject_high = 1'b0;
    gain        = 12.0e6;
    amp_limit   = 6;
    offset      = 0.0;
    searches    = 0;
    div_scale   = 1.0;
    div_running = 1'b1;
    vctrl       = VMID;
    #100;
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);

    // REGISTERS AFTER RESET
    read_all();
    check("reset values", rd[0] == 16'h0002 && rd[1] == 16'h0000
          && rd[2] == 16'h0008 && rd[3] == 16'h0010
          && rd[4] == 16'h8400 && rd[5] == 16'h0f0f && rd[6] == 16'h0000 && rd[7] == 16'h0000,
          $sformatf("CTRL %h CHANNEL %h BAND %h ICP %h STATUS %h TAIL %h", rd[0],
                    rd[1], rd[2], rd[3], rd[4], rd[5]));
    check("idle outputs", !en && !cal && icp == 5'd0 && !force_lo && !force_mid && !force_hi
          && !c1_hold && !c1_pre && !vwin_en && p == 4'd6 && !s && !locked && !cal_fail && tail == 4'd15,
          "everything off, p 6, s 0, tail 15");

    // REFUSED WRITES
    write_register(3'd1, 16'd10);
    read_all();
    status = rd[4];
    check("channel 10 refused", rd[1] == 16'd0 && status[3], $sformatf("STATUS %h", status));
    write_register(3'd4, 16'h0008);
    read_all();
    check("err cleared", !rd[4][3], "");
    write_register(3'd3, 16'h0020);
    read_all();
    check("code 0 refused", rd[3] == 16'h0010 && rd[4][3], "");
    write_register(3'd4, 16'h0002);
    read_all();
    check("lost write leaves err", rd[4][3], "");
    write_register(3'd4, 16'h0008);
    write_register(3'd7, 16'h0001);
    read_all();
    check("address 7 refused", rd[4][3] && rd[7] == 16'd0
          && rd[0] == 16'h0002, "");
    write_register(3'd4, 16'h0008);
    write_register(3'd6, 16'hffff);
    read_all();
    check("STATUS2 write taken", !rd[4][3] && rd[6] == 16'd0 && rd[0] == 16'h0002,
          $sformatf("STATUS %h STATUS2 %h", rd[4], rd[6]));
    write_register(3'd7, 16'h0001);
    write_register(3'd4, 16'hfff7);
    read_all();
    check("status write changes nothing else", rd[4][3] && rd[0] == 16'h0002, "");
    write_register(3'd4, 16'h0008);

    // TAIL WRITES
    // Bits 15:5 are ignored and every code but an override of code 0 is taken. The override's code
    // is driven at once.
    write_register(3'd5, 16'hffea);
    read_all();
    check("tail bits 15:5 ignored", rd[5] == 16'h0f0a && !rd[4][3] && tail == 4'd15,
          $sformatf("TAIL %h STATUS %h tail %0d", rd[5], rd[4], tail));
    write_register(3'd5, 16'h0010);
    @(negedge ref_clk);
    read_all();
    check("tail override code 0 refused", rd[5] == 16'h0f0a && tail == 4'd15 && rd[4][3],
          $sformatf("TAIL %h tail %0d STATUS %h", rd[5], tail, rd[4]));
    write_register(3'd4, 16'h0008);
    write_register(3'd5, 16'h0000);
    read_all();
    check("tail code 0 without the override taken", rd[5] == 16'h0f00 && tail == 4'd15 && !rd[4][3],
          $sformatf("TAIL %h tail %0d STATUS %h", rd[5], tail, rd[4]));
    write_register(3'd5, 16'h0011);
    @(negedge ref_clk);
    read_all();
    check("tail override code 1", rd[5] == 16'h0111 && tail == 4'd1 && !rd[4][3],
          $sformatf("TAIL %h tail %0d", rd[5], tail));
    write_register(3'd5, 16'h000f);
    @(negedge ref_clk);
    read_all();
    check("tail override cleared", rd[5] == 16'h0f0f && tail == 4'd15, $sformatf("TAIL %h", rd[5]));
    write_register(3'd1, 16'd9);
    read_all();
    check("channel 9 taken", rd[1] == 16'd9 && !rd[4][3], "");

    // COLD START ON CHANNEL 4
    write_register(3'd1, 16'd4);
    write_register(3'd0, 16'h0003);
    wait_lock(300.0, taken_us);
    check("cold start locks", taken_us > 0.0, $sformatf("locked %.1f us after enable", taken_us));
    check("bias 4 us", tail_start - bias_start > 3900.0 && tail_start - bias_start < 4100.0,
          $sformatf("%.2f us", (tail_start - bias_start) / 1000.0));
    // codes 15 to 5 read, 11 steps of 32 cycles
    check("tail ramp 11 us", search_start - tail_start > 10950.0 && search_start - tail_start < 11050.0,
          $sformatf("%.2f us", (search_start - tail_start) / 1000.0));
    check("search about 45 us", trim_start - search_start > 44000.0 && trim_start - search_start < 47000.0,
          $sformatf("%.2f us", (trim_start - search_start) / 1000.0));
    check("trim about 66 us", close_start - trim_start > 65000.0 && close_start - trim_start < 68000.0,
          $sformatf("%.2f us", (close_start - trim_start) / 1000.0));
    // 12 MHz/V over vlo to vhi reads 117.5 counts, and K = 1676 gives code 14.
    read_all();
    status = rd[4];
    check("band 7 and code 14", band == 4'd7 && icp == 5'd14 && !cal_fail && status[10:7] == 4'd7
          && status[15:11] == 5'd14 && status[0],
          $sformatf("band %0d icp %0d cal_fail %0b STATUS %h", band, icp, cal_fail, status));
    check("tail code 7", tail == 4'd7 && rd[5] == 16'h170f,
          $sformatf("tail %0d TAIL %h", tail, rd[5]));
    check("modulator running", !dut.payload_div[20] && dut.payload_div[19:0] == 20'd634061 && dut.payload_div[21],
          $sformatf("payload %h", dut.payload_div));

    // CHANNEL HOP WHILE LOCKED
    write_register(3'd1, 16'd5);
    repeat (40) @(negedge ref_clk);
    check("hop reaches lo_dsm", dut.payload_div[19:0] == 20'd643891, "");
    wait_us(30.0);
    read_all();
    check("hop keeps lock", locked && !rd[4][1], $sformatf("f_osc %.0f", f_osc));

    // A SHORT FLAG DROPS LOCK WITHOUT A STEP
    band_locked = band;
    inject_high = 1'b1;
    wait_us(1.0);
    inject_high = 1'b0;
    wait_lock(60.0, taken_us);
    read_all();
    status = rd[4];
    check("short vhigh", band == band_locked && status[1] && taken_us > 0.0,
          $sformatf("band %0d, lost %0b, relocked after %.1f us", band, status[1], taken_us));
    write_register(3'd4, 16'h0002);
    read_all();
    check("lost cleared", !rd[4][1], "");

    // EDGE COUNTS
    // A divider 0.25 % off slips an edge every 12.5 us, and one 10 ppm off an edge every 3 ms.
    // Lock may start with the difference at -1 or +1, so a loss can take three slips.
    div_scale = 1.0 + 2.5e-3;
    wait_us(45.0);
    read_all();
    check("0.25 % slow loses lock", !locked && rd[4][1] && band == band_locked,
          $sformatf("locked %0b lost %0b band %0d", locked, rd[4][1], band));
    wait_lock(60.0, taken_us);
    check("0.25 % slow stays unlocked", taken_us < 0.0, "");
    div_scale = 1.0;
    wait_lock(60.0, taken_us);
    write_register(3'd4, 16'h0002);
    div_scale = 1.0 - 2.5e-3;
    wait_us(45.0);
    check("0.25 % fast loses lock", !locked && band == band_locked, "");
    div_scale = 1.0;
    wait_lock(60.0, taken_us);
    write_register(3'd4, 16'h0002);
    div_scale = 1.0 + 1.0e-5;
    wait_us(15.0);
    read_all();
    check("10 ppm keeps lock for 15 us", locked && !rd[4][1], "");
    div_scale = 1.0;
    div_running = 1'b0;
    wait_us(0.5);
    check("stopped divider loses lock", !locked, "");
    div_running = 1'b1;
    wait_lock(60.0, taken_us);
    write_register(3'd4, 16'h0002);
    check("relock after divider restarts", taken_us > 0.0 && band == band_locked,
          $sformatf("%.1f us", taken_us));

    // A PERSISTING FLAG STEPS THE BAND ONCE AND TRIMS IT AGAIN
    // The trim after a step counts 256 cycles at vlo and at vhi, 29.4 counts apart here, and
    // divides a quarter of K, so 14.26 as before. One count less in the difference reads 15.
    inject_high = 1'b1;
    wait_us(3.0);
    inject_high = 1'b0;
    wait_lock(80.0, taken_us);
    check("vhigh steps down", band == band_locked - 4'd1 && taken_us > 0.0,
          $sformatf("band %0d, relocked after %.1f us", band, taken_us));
    check("step trims again", (icp == 5'd14 || icp == 5'd15) && !cal_fail && close_start - trim_start > 18000.0
          && close_start - trim_start < 21000.0 && close_start > bias_start,
          $sformatf("icp %0d, cal_fail %0b, trim %.2f us", icp, cal_fail, (close_start - trim_start) / 1000.0));

    // THEN A LOSS RESTARTS THE SEARCH
    inject_low = 1'b1;
    wait_us(3.0);
    inject_low = 1'b0;
    wait_us(2.0);
    check("second flag searches", dut.searching && cal && c1_pre && !locked, "");
    wait_lock(200.0, taken_us);
    check("search again", band == 4'd7 && taken_us > 0.0, $sformatf("band %0d relocked after %.1f us", band, taken_us));

    // FLAGS DURING THE HOLD-OFF ARE IGNORED
    write_register(3'd0, 16'h0007);
    while (!cal)
      @(negedge ref_clk);
    while (icp == 5'd0)
      @(negedge ref_clk);
    wait_us(2.0);
    inject_high = 1'b1;
    wait_us(6.0);
    inject_high = 1'b0;
    wait_lock(60.0, taken_us);
    read_all();
    check("restart and hold-off", band == 4'd7 && taken_us > 0.0 && rd[0] == 16'h0003,
          $sformatf("band %0d relocked after %.1f us", band, taken_us));

    // OVERRIDES
    // Clearing the band override keeps the band that it set, whatever band value is written.
    write_register(3'd2, 16'h0013);
    write_register(3'd3, 16'h0034);
    repeat (3) @(negedge ref_clk);
    read_all();
    check("overrides", band == 4'd3 && icp == 5'd20 && rd[4][10:7] == 4'd3
          && rd[4][15:11] == 5'd20, $sformatf("band %0d icp %0d", band, icp));
    write_register(3'd2, 16'h0000);
    write_register(3'd3, 16'h0014);
    repeat (3) @(negedge ref_clk);
    check("overrides off", band == 4'd3 && icp == 5'd14, $sformatf("band %0d icp %0d", band, icp));

    // A CALIBRATION THAT CANNOT SUCCEED STILL CLOSES THE LOOP
    gain = 0.0;
    write_register(3'd0, 16'h0007);
    while (!cal)
      @(negedge ref_clk);
    while (icp == 5'd0)
      @(negedge ref_clk);
    read_all();
    check("zero gain", cal_fail && icp == 5'd16 && rd[4][2],
          $sformatf("cal_fail %0b icp %0d", cal_fail, icp));
    wait_lock(200.0, taken_us);
    write_register(3'd0, 16'h000b);
    read_all();
    check("tx_en refused after cal_fail", rd[0] == 16'h0003 && rd[4][3] && !tx_valid,
          $sformatf("CTRL %h STATUS %h, locked after %.1f us", rd[0], rd[4], taken_us));
    write_register(3'd4, 16'h0008);

    // A BAND OVERRIDE SKIPS THE SEARCH
    gain = 12.0e6;
    write_register(3'd3, 16'h0010);
    write_register(3'd2, 16'h0017);
    searches = 0;
    write_register(3'd0, 16'h0007);
    wait_lock(200.0, taken_us);
    check("override without search", taken_us > 0.0 && searches == 0 && band == 4'd7 && !cal_fail,
          $sformatf("%0d searches, band %0d, cal_fail %0b, locked after %.1f us", searches, band,
                    cal_fail, taken_us));
    write_register(3'd4, 16'h0002);
    write_register(3'd2, 16'h0000);
    wait_us(30.0);
    read_all();
    check("override cleared in lock", locked && !rd[4][1] && band == 4'd7 && searches == 0,
          $sformatf("locked %0b, lost %0b, band %0d", locked, rd[4][1], band));

    // AN OVERRIDE DURING SEARCH ENDS IT
    // Set during the first count, which must not reach the trim.
    write_register(3'd2, 16'h0000);
    write_register(3'd0, 16'h0007);
    while (!dut.searching)
      @(negedge ref_clk);
    repeat (100) @(negedge ref_clk);
    searches = 0;
    write_register(3'd2, 16'h0017);
    wait_lock(200.0, taken_us);
    check("override during search", taken_us > 0.0 && band == 4'd7 && icp == 5'd14 && !cal_fail,
          $sformatf("band %0d, icp %0d, cal_fail %0b, locked after %.1f us", band, icp, cal_fail, taken_us));
    write_register(3'd2, 16'h0000);

    // NO BAND FITS
    // 60 MHz low, band 0 rails vctrl high. The step cannot move band 0, so the loop stays on it
    // with cal_fail set and never searches again.
    offset   = -60.0e6;
    searches = 0;
    write_register(3'd0, 16'h0007);
    wait_us(600.0);
    read_all();
    check("no band fits", searches == 1 && band == 4'd0 && cal_fail && rd[4][2] && !locked
          && rd[4][6] && icp != 5'd0,
          $sformatf("%0d searches, band %0d, cal_fail %0b, STATUS %h", searches, band, cal_fail, rd[4]));
    offset = 0.0;

    // AMPLITUDE TOO LOW AT CODE 15
    // amp_low is set at the first read, code 15 is kept and the sequence goes on to lock. The
    // detector's low reads in lock raise no amp_lost.
    amp_limit = 16;
    write_register(3'd0, 16'h0007);
    while (!dut.searching)
      @(negedge ref_clk);
    repeat (2) @(negedge ref_clk);
    read_all();
    check("no amplitude", !cal_fail && !rd[4][2] && rd[6] == 16'h0001 && tail == 4'd15
          && search_start - tail_start > 950.0 && search_start - tail_start < 1050.0,
          $sformatf("cal_fail %0b STATUS2 %h tail %0d, TAIL %.2f us", cal_fail, rd[6], tail,
                    (search_start - tail_start) / 1000.0));
    wait_lock(200.0, taken_us);
    wait_us(20.0);
    read_all();
    check("no amplitude locks", taken_us > 0.0 && !cal_fail && locked && tail == 4'd15 && band == 4'd7
          && rd[6] == 16'h0001,
          $sformatf("locked after %.1f us, band %0d, STATUS2 %h", taken_us, band, rd[6]));

    // TAIL OVERRIDE AND RESTART
    amp_limit = 6;
    write_register(3'd5, 16'h0013);
    write_register(3'd0, 16'h0007);
    while (!cal)
      @(negedge ref_clk);
    wait_lock(200.0, taken_us);
    read_all();
    check("tail override skips the ramp", taken_us > 0.0 && !cal_fail && tail == 4'd3
          && search_start - tail_start < 100.0 && rd[5] == 16'h0313,
          $sformatf("tail %0d, TAIL %.2f us, TAIL %h", tail, (search_start - tail_start) / 1000.0, rd[5]));
    write_register(3'd5, 16'h000f);
    repeat (2) @(negedge ref_clk);
    check("tail override cleared after a skip", tail == 4'd15, $sformatf("tail %0d", tail));
    repeat (4) @(negedge ref_clk);
    read_all();
    check("override below the detector sets amp_lost", rd[6] == 16'h0002, $sformatf("STATUS2 %h", rd[6]));
    write_register(3'd6, 16'h0002);
    write_register(3'd0, 16'h0007);
    repeat (3) @(negedge ref_clk);
    check("restart at code 15", tail == 4'd15 && cal, $sformatf("tail %0d", tail));
    while (!cal)
      @(negedge ref_clk);
    wait_lock(200.0, taken_us);
    check("restart ramps again", taken_us > 0.0 && tail == 4'd7 && search_start - tail_start > 10950.0
          && search_start - tail_start < 11050.0,
          $sformatf("tail %0d, TAIL %.2f us", tail, (search_start - tail_start) / 1000.0));

    // TRANSMIT
    // The loop is locked on channel 5. A constant one settles to +1638 LSB on the fraction within
    // about 50 us of tx_en, three bits of history and the pre-emphasis's slow tail.
    write_register(3'd4, 16'h000a);
    wait_lock(60.0, taken_us);
    write_register(3'd3, 16'h0030);
    write_register(3'd0, 16'h000b);
    read_all();
    check("tx_en refused under the ICP override", rd[0] == 16'h0003 && rd[4][3] && !tx_valid,
          $sformatf("CTRL %h STATUS %h", rd[0], rd[4]));
    write_register(3'd3, 16'h0010);
    write_register(3'd4, 16'h0008);
    write_register(3'd0, 16'h000f);
    read_all();
    check("tx_en refused with restart", rd[0] == 16'h0003 && rd[4][3] && locked, $sformatf("CTRL %h", rd[0]));
    write_register(3'd4, 16'h0008);
    repeat (8) @(negedge ref_clk);

    tx_data = 1'b1;
    write_register(3'd0, 16'h000b);
    repeat (2) @(negedge ref_clk);
    read_all();
    check("tx_en taken in lock", rd[0] == 16'h001b && tx_valid && !rd[4][3],
          $sformatf("CTRL %h STATUS %h", rd[0], rd[4]));
    wait_us(60.0);
    read_all();
    check("constant one", locked && tx_valid && (int'(dut.payload_div[19:0]) - 643891 - 1638) ** 2 <= 1
          && dut.payload_div[21:20] == 2'b10,
          $sformatf("fraction offset %0d LSB", int'(dut.payload_div[19:0]) - 643891));
    check("bit clock", strobe_period == 5000.0, $sformatf("%.2f ns between strobes", strobe_period));

    // WRITES REFUSED DURING TRANSMIT
    write_register(3'd1, 16'd6);
    read_all();
    check("channel write refused in transmit", rd[1] == 16'd5 && rd[4][3] && tx_valid, $sformatf("CHANNEL %h", rd[1]));
    write_register(3'd4, 16'h0008);
    write_register(3'd2, 16'h0013);
    @(negedge ref_clk);
    read_all();
    check("band write refused in transmit", rd[2] == 16'h0000 && band == 4'd7 && rd[4][3] && tx_valid,
          $sformatf("BAND %h band %0d", rd[2], band));
    write_register(3'd4, 16'h0008);
    write_register(3'd3, 16'h0034);
    @(negedge ref_clk);
    read_all();
    check("ICP write refused in transmit", rd[3] == 16'h0010 && icp == 5'd14 && rd[4][3] && tx_valid,
          $sformatf("ICP %h icp %0d", rd[3], icp));
    write_register(3'd4, 16'h0008);
    write_register(3'd5, 16'h0013);
    @(negedge ref_clk);
    read_all();
    check("TAIL write refused in transmit", rd[5] == 16'h170f && tail == 4'd7 && rd[4][3] && tx_valid,
          $sformatf("TAIL %h tail %0d", rd[5], tail));
    write_register(3'd4, 16'h0008);
    write_register(3'd0, 16'h0009);
    read_all();
    check("dither write refused in transmit", rd[0] == 16'h001b && rd[4][3] && tx_valid
          && dut.payload_div[21], $sformatf("CTRL %h", rd[0]));
    write_register(3'd4, 16'h0008);
    write_register(3'd0, 16'h000b);
    read_all();
    check("same CTRL write taken in transmit", rd[0] == 16'h001b && !rd[4][3], $sformatf("CTRL %h", rd[0]));

    // CLEARED, THE FRACTION RETURNS TO THE CHANNEL
    write_register(3'd0, 16'h0003);
    repeat (30) @(negedge ref_clk);
    read_all();
    check("tx_en cleared", rd[0] == 16'h0003 && !tx_valid && !rd[4][3] && dut.payload_div[19:0] == 20'd643891,
          $sformatf("CTRL %h payload %h", rd[0], dut.payload_div));
    for (int k = 0; k < 4; k++) begin
      write_register(3'd0, 16'h000b);
      wait_us(3.0);
      write_register(3'd0, 16'h0003);
      wait_us(1.0);
    end
    wait_us(20.0);
    read_all();
    check("toggling keeps lock", locked && !rd[4][1] && !rd[4][3], $sformatf("STATUS %h", rd[4]));

    // A FLAG DURING TRANSMIT
    write_register(3'd0, 16'h000b);
    repeat (4) @(negedge ref_clk);
    inject_high = 1'b1;
    while (!dut.vhigh_s)
      @(negedge ref_clk);
    read_all();
    check("flag ends transmit at once", !tx_valid && rd[0] == 16'h0003 && rd[4][3],
          $sformatf("tx_valid %0b CTRL %h STATUS %h", tx_valid, rd[0], rd[4]));
    wait_us(0.5);
    inject_high = 1'b0;
    wait_lock(60.0, taken_us);
    read_all();
    check("flag leaves tx_en clear", taken_us > 0.0 && rd[0] == 16'h0003 && rd[4][3] && !tx_valid
          && dut.payload_div[19:0] == 20'd643891, $sformatf("CTRL %h STATUS %h", rd[0], rd[4]));
    write_register(3'd4, 16'h000a);

    // A LOSS OF LOCK DURING TRANSMIT
    write_register(3'd0, 16'h000b);
    wait_us(2.0);
    div_running = 1'b0;
    while (locked)
      @(negedge ref_clk);
    read_all();
    check("loss ends transmit at once", !tx_valid && rd[0] == 16'h0003 && rd[4][3],
          $sformatf("tx_valid %0b CTRL %h STATUS %h", tx_valid, rd[0], rd[4]));
    write_register(3'd4, 16'h0008);
    write_register(3'd0, 16'h000b);
    read_all();
    check("tx_en refused unlocked", rd[0] == 16'h0003 && rd[4][3], $sformatf("CTRL %h", rd[0]));
    div_running = 1'b1;
    wait_lock(60.0, taken_us);
    write_register(3'd4, 16'h000a);
    check("transmit only in lock", tx_overlaps == 0, $sformatf("%0d cycles", tx_overlaps));
    tx_data = 1'b0;

    // READ ON THE BAND IN USE AND LOSS IN LOCK
    // The detector needs code 8 from the search on, so the read after the trim raises the ramp's 7
    // to 9. A later drop in lock sets the sticky amp_lost, and a write of bit 1 clears it.
    write_register(3'd0, 16'h0007);
    while (!dut.searching)
      @(negedge ref_clk);
    amp_limit = 8;
    wait_lock(200.0, taken_us);
    wait_us(20.0);
    read_all();
    check("band read raises the code", taken_us > 0.0 && tail == 4'd9 && rd[6] == 16'h0004 && rd[5] == 16'h190f,
          $sformatf("tail %0d, STATUS2 %h, TAIL %h", tail, rd[6], rd[5]));
    amp_limit = 10;
    repeat (4) @(negedge ref_clk);
    amp_limit = 8;
    read_all();
    check("amplitude lost in lock", rd[6] == 16'h0006 && locked, $sformatf("STATUS2 %h", rd[6]));
    write_register(3'd6, 16'h0005);
    read_all();
    check("amp_lost kept by other bits", rd[6] == 16'h0006, $sformatf("STATUS2 %h", rd[6]));
    write_register(3'd6, 16'h0002);
    read_all();
    check("amp_lost cleared", rd[6] == 16'h0004 && !rd[4][3], $sformatf("STATUS2 %h STATUS %h", rd[6], rd[4]));
    amp_limit = 6;

    // DISABLE
    write_register(3'd0, 16'h0000);
    repeat (3) @(negedge ref_clk);
    read_all();
    check("disable", !en && !cal && icp == 5'd0 && !locked && !cal_fail && !force_lo && !force_mid
          && !force_hi && !c1_hold && !c1_pre && tail == 4'd15 && rd[5] == 16'h0f0f, "");

    $display("lo_ctrl: %0d checks, %0d failures", checks, failures);
    if (failures != 0)
      $fatal(1, "lo_ctrl bench failed");
    $finish;
  end

endmodule
