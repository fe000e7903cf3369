// Self-checking bench of lo_ctrl closed around the real-number loop model.
`timescale 1ns/1fs
module lo_logic_bench;

  localparam real T_REF_NS       = 31.25;
  localparam real SETTLED_HZ     = 10.0e3;
  localparam real COLD_START_US  = 200.0;
  localparam real BIAS_US        = 4.0;
  localparam real TAIL_MAX_US    = 16.0;  // the longest tail ramp, 16 reads
  localparam real HOP_SETTLE_US  = 60.0;
  localparam real STEP_RELOCK_US = 60.0;  // band step to lock: trim, close, hold-off and lock count
  localparam real SHORT_FORCE_US = 16.0;  // a vlo force shorter than this belongs to a short trim
  localparam int  WINDOW_EDGES   = 64;    // 2 us of reference edges
  // A constant one reaches lo_dsm after three bits of history, and the pre-emphasis's tail is
  // within 1 LSB some 30 us later.
  localparam real TX_SETTLE_US   = 60.0;

  localparam logic [2:0] CTRL = 3'd0, CHANNEL = 3'd1, BAND = 3'd2, ICP = 3'd3, STATUS = 3'd4, TAIL = 3'd5,
                         STATUS2 = 3'd6;

  // ARGUMENTS
  string params_path, case_name;
  int    channel, expect_band, expect_steps, expect_cal_fail, expect_code, dither;
  int    expect_tail, expect_tail_reads, expect_tail_lowest;   // from the amplitude law
  int    expect_amp_low, expect_amp_raised;
  int    tail_override_code, expect_amp_ok;
  real   phase_ns, stop_us;
  real   drift_hz, drift_us;      // every band moves by drift_hz over drift_us, once locked
  real   close_shift_ns;          // reference phase step when the loop closes
  string ports_path = "";         // every change of lo_ctrl's ports, from reset
  real   tx_on_us;                // replay case: tx_en written at this time
  real   shift_ns = 0.0;
  string refusal, tx_pattern;     // transmit cases
  int    tx_deviation;            // LSB of the fraction for a constant one

  // LOOP SIGNALS
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;   // falls at once, so that every asynchronous reset sees an edge
  logic        reg_write = 1'b0;
  logic [2:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic        pre_clk, div_clk, vlow, vhigh, amp_ok;
  logic        amp_drop = 1'b0;   // the detector's output pulled low, as when the swing collapses
  logic        amp_ok_port;
  real         vctrl, freq, cycles, edge_time, amplitude;
  logic        en, cal, force_lo, force_mid, force_hi, c1_hold, c1_pre, vwin_en, locked, cal_fail;
  logic [3:0]  band, p, tail;
  logic [4:0]  icp;
  logic        s;
  logic        tx_data = 1'b0;
  logic        tx_strobe, tx_valid;

  lo_ctrl ctrl (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .pre_clk   (pre_clk),
    .div_clk   (div_clk),
    .reg_write (reg_write),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .vlow      (vlow),
    .vhigh     (vhigh),
    .amp_ok    (amp_ok_port),
    .en        (en),
    .cal       (cal),
    .band      (band),
    .icp       (icp),
    .tail      (tail),
    .force_lo  (force_lo),
    .force_mid (force_mid),
    .force_hi  (force_hi),
    .c1_hold   (c1_hold),
    .c1_pre    (c1_pre),
    .vwin_en   (vwin_en),
    .p         (p),
    .s         (s),
    .locked    (locked),
    .cal_fail  (cal_fail),
    .tx_data   (tx_data),
    .tx_strobe (tx_strobe),
    .tx_valid  (tx_valid)
  );

  assign amp_ok_port = amp_ok && !amp_drop;

  lo_loop loop (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .band      (band),
    .icp       (icp),
    .tail      (tail),
    .force_lo  (force_lo),
    .force_mid (force_mid),
    .force_hi  (force_hi),
    .c1_hold   (c1_hold),
    .c1_pre    (c1_pre),
    .vwin_en   (vwin_en),
    .p         (p),
    .s         (s),
    .preset    (1'b0),
    .preset_v  (0.0),
    .vco_clk   (),
    .pre_clk   (pre_clk),
    .div_clk   (div_clk),
    .vlow      (vlow),
    .vhigh     (vhigh),
    .amp_ok    (amp_ok),
    .amplitude (amplitude),
    .vctrl     (vctrl),
    .v_c1      (),
    .freq      (freq),
    .cycles    (cycles),
    .edge_time (edge_time)
  );

  // $realtime goes through a variable, because Verilator 5.046 truncates it to whole time units
  // inside an expression.
  function automatic real now_ns();
    real t;
    t = $realtime;
    return t;
  endfunction

  function automatic real now_us();
    return now_ns() / 1.0e3;
  endfunction

  // CHECKS
  int failures = 0;
  int checks = 0;

  function automatic void check(string name, bit pass, string detail);
    checks++;
    if (!pass)
      failures++;
    $display("check %s = %s (%s)", name, pass ? "pass" : "FAIL", detail);
  endfunction

  // ARGUMENT READING
  function automatic int int_arg(string name, int fallback);
    int value;
    return $value$plusargs({name, "=%d"}, value) ? value : fallback;
  endfunction

  function automatic real real_arg(string name, real fallback);
    string text;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text))
      return fallback;
    if ($sscanf(text, "%g", value) != 1)
      $fatal(1, "lo_logic_bench: +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic real channel_hz(logic [3:0] k);
    return lo_params::f_ref * (12.0 + real'(lo_channel_pkg::channel_frac(k)) / 1048576.0);
  endfunction

  // Trim code that lo_gain_trim should find in a band, from the counts over 1024 reference cycles
  // and the design's own constant. A case on a curved oscillator gives its code from the curve.
  function automatic int expected_code(logic [3:0] b);
    real count_lo = lo_params::vco_frequency(b, lo_params::vlo) / 2.0 * 1024.0 / lo_params::f_ref;
    real count_hi = lo_params::vco_frequency(b, lo_params::vhi) / 2.0 * 1024.0 / lo_params::f_ref;
    if (expect_code > 0)
      return expect_code;
    return int'(real'(ctrl.TRIM_K) / (count_hi - count_lo));
  endfunction

  initial begin
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "lo_logic_bench: +params= is missing");
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "lo_logic_bench: +case= is missing");
    lo_params::load(params_path);
    if ((lo_params::f_ref * T_REF_NS * 1.0e-9 - 1.0) ** 2 > 1.0e-12)
      $fatal(1, "lo_logic_bench: f_ref %g Hz is not the 32 MHz reference", lo_params::f_ref);
    channel         = int_arg("channel", 4);
    expect_steps    = int_arg("expect_band_steps", 0);
    expect_cal_fail = int_arg("expect_cal_fail", 0);
    expect_code     = int_arg("expect_code", 0);
    expect_tail        = int_arg("expect_tail", -1);
    expect_tail_reads  = int_arg("expect_tail_reads", -1);
    expect_tail_lowest = int_arg("expect_tail_lowest", -1);
    expect_amp_low     = int_arg("expect_amp_low", 0);
    expect_amp_raised  = int_arg("expect_amp_raised", 0);
    tail_override_code = int_arg("tail_override", -1);
    expect_amp_ok      = int_arg("expect_amp_ok", -1);
    if (expect_tail < 0 || expect_tail > 15 || expect_tail_reads < 0 || expect_tail_reads > 16
        || expect_tail_lowest < 0 || expect_tail_lowest > 15)
      $fatal(1, "lo_logic_bench: +expect_tail=, +expect_tail_reads= and +expect_tail_lowest= are needed");
    dither          = int_arg("dither", 1);
    phase_ns        = real_arg("phase_ns", 7.8);
    stop_us         = real_arg("stop_us", 300.0);
    close_shift_ns  = real_arg("close_shift_ns", 0.0);
    drift_hz        = real_arg("drift_hz", 0.0);
    drift_us        = real_arg("drift_us", 40.0);
    tx_on_us        = real_arg("tx_on_us", 250.0);
    expect_band     = int_arg("expect_band", lo_params::nearest_band(channel_hz(4'(channel))));
    tx_deviation    = int_arg("tx_deviation", 0);
    if (!$value$plusargs("refusal=%s", refusal))
      refusal = "";
    if (!$value$plusargs("tx_pattern=%s", tx_pattern))
      tx_pattern = "one";
  end

  // REFERENCE
  // The whole start-up is timed from the reference, so the divider meets the reference at closing
  // with nearly the same phase whatever the start phase. A phase step of the reference at closing
  // sets that phase instead.
  initial begin
    real t_ns;
    #0.001;
    for (int k = 0; ; k++) begin
      t_ns = 1.0 + phase_ns + shift_ns + real'(k) * T_REF_NS;
      #(t_ns - now_ns());
      ref_clk = 1'b1;
      #(T_REF_NS / 2.0);
      ref_clk = 1'b0;
    end
  end

  // REGISTER PORT
  task automatic write_register(logic [2:0] address, logic [15:0] data);
    @(negedge ref_clk);
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(logic [2:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  // MONITORS
  // First closing time and band, band steps after it, calibrations, trims, lock and settling.
  real    t_enable_us = -1.0;
  real    t_close_us = -1.0;
  int     band_at_close = -1;
  int     band_steps = 0;
  real    t_step_us = -1.0;
  int     calibrations = 0;
  logic [3:0] target_channel;
  real    t_lock_us = -1.0;
  real    t_settled_us = -1.0;
  real    ring_phase [WINDOW_EDGES];
  real    ring_time [WINDOW_EDGES];
  int     edges = 0;
  real    worst_window_us = 0.0;    // vctrl outside the window while locked
  real    carrier_offset_hz = 0.0;  // expected carrier against the channel, for the settling check

  always @(negedge cal)
    if (t_enable_us >= 0.0 && t_close_us < 0.0) begin
      t_close_us    = now_us();
      band_at_close = int'(band);
      close_pending = 2;
      shift_ns      = close_shift_ns;
    end

  // Divider edge against the second reference edge after closing, wrapped into half a period
  real t_divider_ns = 0.0;
  real close_phase_ns = 0.0;
  int  close_pending = 0;

  always @(posedge div_clk) begin
    t_divider_ns = now_ns();
    if (locked)
      divider_edges++;
  end

  // Edge counts and divider phase while locked, so that a slip shows even when lock is kept. A
  // phase of half a reference period or more is a slip.
  int  reference_edges = 0;
  int  divider_edges = 0;
  int  worst_count_gap = 0;
  real worst_phase_ns = 0.0;

  always @(posedge ref_clk) begin
    real phase;
    if (!locked) begin
      reference_edges = 0;
      divider_edges   = 0;
    end else begin
      reference_edges++;
      if (reference_edges - divider_edges > worst_count_gap)
        worst_count_gap = reference_edges - divider_edges;
      if (divider_edges - reference_edges > worst_count_gap)
        worst_count_gap = divider_edges - reference_edges;
      phase = t_divider_ns - now_ns();
      while (phase < -T_REF_NS / 2.0)
        phase += T_REF_NS;
      if (phase ** 2 > worst_phase_ns ** 2)
        worst_phase_ns = phase;
    end
  end

  always @(posedge ref_clk)
    if (close_pending > 0) begin
      close_pending--;
      if (close_pending == 0) begin
        close_phase_ns = t_divider_ns - now_ns();
        while (close_phase_ns < -T_REF_NS / 2.0)
          close_phase_ns += T_REF_NS;
      end
    end

  always @(posedge cal)
    if (t_enable_us >= 0.0)
      calibrations++;

  // Tail ramps since enable, the length of the last one in reference cycles, the lowest code
  // driven during it, and tail code changes outside TAIL once the loop has closed
  int  tail_ramps = 0;
  real t_tail_ns = -1.0;
  int  tail_cycles = -1;
  int  tail_lowest = 15;
  int  tail_moves = 0;
  logic [3:0] tail_last = 4'd15;

  always @(posedge ctrl.tailing)
    if (t_enable_us >= 0.0) begin
      tail_ramps++;
      t_tail_ns   = now_ns();
      tail_lowest = int'(tail);
    end

  always @(negedge ctrl.tailing)
    if (t_tail_ns >= 0.0)
      tail_cycles = int'((now_ns() - t_tail_ns) / T_REF_NS);

  always @(negedge ref_clk) begin
    if (ctrl.tailing && int'(tail) < tail_lowest)
      tail_lowest = int'(tail);
    if (t_close_us >= 0.0 && !ctrl.tailing && !cal && tail != tail_last)
      tail_moves++;
    tail_last = tail;
  end

  // Trims told apart by the length of their vlo force: about 9 us on 256-cycle counts, 33 us on
  // 1024-cycle counts
  real t_force_lo_us = -1.0;
  int  short_trims = 0;
  int  long_trims = 0;

  always @(posedge force_lo)
    t_force_lo_us = now_us();

  always @(negedge force_lo)
    if (t_enable_us >= 0.0 && t_force_lo_us >= 0.0) begin
      if (now_us() - t_force_lo_us < SHORT_FORCE_US)
        short_trims++;
      else
        long_trims++;
    end

  // Band searches proper, lock drops and falls of cal_fail since enable
  int search_states = 0;
  int lock_drops = 0;
  int cal_fail_drops = 0;

  always @(posedge ctrl.searching)
    if (t_enable_us >= 0.0)
      search_states++;

  always @(negedge locked)
    if (t_enable_us >= 0.0)
      lock_drops++;

  always @(negedge cal_fail)
    if (t_enable_us >= 0.0)
      cal_fail_drops++;

  // A band change after the first closing that no search made. Sampled on the falling edge, where
  // the band and the state it came from have both settled.
  logic [3:0] band_last = '0;
  logic       searching_last = 1'b0;

  always @(negedge ref_clk) begin
    if (t_close_us >= 0.0 && band != band_last && !searching_last && !ctrl.searching) begin
      band_steps++;
      t_step_us = now_us();
    end
    band_last      = band;
    searching_last = ctrl.searching;
  end

  always @(locked)
    t_lock_us = locked ? now_us() : -1.0;

  real outside_since_us = -1.0;
  always @(posedge ref_clk) begin
    real t_now;
    real phase;
    real f_mean;
    logic [5:0] oldest;
    t_now = now_ns();

    phase = cycles + freq * (t_now * 1.0e-9 - edge_time);
    ring_phase[6'(edges % WINDOW_EDGES)] = phase;
    ring_time[6'(edges % WINDOW_EDGES)]  = t_now;
    edges++;
    oldest = 6'(edges % WINDOW_EDGES);
    if (t_enable_us >= 0.0 && edges > WINDOW_EDGES && ring_time[oldest] >= t_enable_us * 1.0e3) begin
      f_mean = (phase - ring_phase[oldest]) / ((t_now - ring_time[oldest]) * 1.0e-9);
      if ((f_mean - channel_hz(target_channel) - carrier_offset_hz) ** 2 > SETTLED_HZ ** 2)
        t_settled_us = -1.0;
      else if (t_settled_us < 0.0)
        t_settled_us = t_now / 1.0e3;
    end

    if (locked && (vctrl < lo_params::vwin_low || vctrl > lo_params::vwin_high)) begin
      if (outside_since_us < 0.0)
        outside_since_us = t_now / 1.0e3;
      if (t_now / 1.0e3 - outside_since_us > worst_window_us)
        worst_window_us = t_now / 1.0e3 - outside_since_us;
    end else begin
      outside_since_us = -1.0;
    end
  end

  // TRANSMIT MONITORS
  // tx_data changes one cycle after each strobe, so it is steady at the sampling edge. tx_valid
  // must never be high in a cycle out of lock or with a synchronised vwin flag.
  logic [8:0]  pn9 = 9'h1ff;
  logic        strobe_last = 1'b0;
  int          tx_overlaps = 0;
  int          tx_offset_low = 0;
  int          tx_offset_high = 0;
  logic        tx_track = 1'b0;

  // Offset of the fraction in lo_dsm from the channel's
  function automatic int fraction_offset();
    return int'(ctrl.payload_div[19:0]) - int'(lo_channel_pkg::channel_frac(target_channel));
  endfunction

  function automatic real deviation_hz();
    return lo_params::f_ref * real'(tx_deviation) / 1048576.0;
  endfunction

  always @(negedge ref_clk) begin
    if (strobe_last) begin
      if (tx_pattern == "pn9") begin
        tx_data = pn9[0];
        pn9     = {pn9[4] ^ pn9[0], pn9[8:1]};
      end else begin
        tx_data = tx_pattern == "one";
      end
    end
    strobe_last = tx_strobe;
    if (tx_valid && (!locked || ctrl.vlow_s || ctrl.vhigh_s || cal_fail))
      tx_overlaps++;
    if (tx_track) begin
      if (fraction_offset() < tx_offset_low)
        tx_offset_low = fraction_offset();
      if (fraction_offset() > tx_offset_high)
        tx_offset_high = fraction_offset();
    end
  end

  // PORT RECORD
  // One line at every change of a port: time in fs, then the inputs and the outputs in hex, in the
  // order of the header. Several lines can share a time, and the last of them holds the settled
  // values.
  int          ports_file = 0;
  logic [27:0] port_inputs;
  logic [45:0] port_outputs;

  assign port_inputs  = {ref_clk, rst_n, pre_clk, div_clk, reg_write, reg_addr, reg_wdata, vlow, vhigh,
                         amp_ok_port, tx_data};
  assign port_outputs = {reg_rdata, en, cal, band, icp, tail, force_lo, force_mid, force_hi, c1_hold, c1_pre,
                         vwin_en, p, s, locked, cal_fail, tx_strobe, tx_valid};

  function automatic longint now_fs();
    return longint'(now_ns() * 1.0e6);
  endfunction

  initial begin
    if ($value$plusargs("ports=%s", ports_path)) begin
      ports_file = $fopen(ports_path, "w");
      if (ports_file == 0)
        $fatal(1, "lo_logic_bench: can't write %s", ports_path);
      $fwrite(ports_file, "# inputs ref_clk rst_n pre_clk div_clk reg_write reg_addr[3] reg_wdata[16] vlow vhigh");
      $fwrite(ports_file, " amp_ok tx_data\n");
      $fwrite(ports_file, "# outputs reg_rdata[16] en cal band[4] icp[5] tail[4] force_lo force_mid force_hi");
      $fwrite(ports_file, " c1_hold c1_pre vwin_en p[4] s locked cal_fail tx_strobe tx_valid\n");
      #0.001;
      $fwrite(ports_file, "%0d %h %h\n", now_fs(), port_inputs, port_outputs);
    end
  end

  always @(port_inputs or port_outputs)
    if (ports_file != 0)
      $fwrite(ports_file, "%0d %h %h\n", now_fs(), port_inputs, port_outputs);

  // Samples of lo_tx and ref_clk cycles between strobes while transmitting, counted for the bits
  // after the first sample, since the offset stays at zero for the first three bits
  logic tx_count = 1'b0;
  logic tx_sampled = 1'b0;
  logic tx_full = 1'b0;
  int   tx_bits = 0;
  int   tx_samples = 0;
  int   tx_bad_bits = 0;
  int   tx_cycles = 0;

  always @(negedge ref_clk)
    if (tx_count) begin
      tx_cycles++;
      if (ctrl.tx_sample) begin
        tx_samples++;
        tx_sampled = 1'b1;
      end
      if (tx_strobe) begin
        if (tx_full) begin
          tx_bits++;
          if (tx_samples != 8 || tx_cycles != 160)
            tx_bad_bits++;
        end
        tx_full    = tx_sampled;
        tx_samples = 0;
        tx_cycles  = 0;
      end
    end

  // SEQUENCES
  // A band or tail override, when given, is written before enable.
  task automatic start(logic [3:0] k, int override_band = -1);
    #0.0005;
    rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    target_channel = k;
    write_register(CHANNEL, 16'(k));
    if (override_band >= 0)
      write_register(BAND, 16'h0010 | 16'(override_band));
    if (tail_override_code >= 0)
      write_register(TAIL, 16'h0010 | 16'(tail_override_code));
    write_register(CTRL, dither != 0 ? 16'h0003 : 16'h0001);
    t_enable_us = now_us() - T_REF_NS / 1.0e3;
  endtask

  task automatic wait_until_us(real t_us);
    while (now_us() < t_us)
      @(posedge ref_clk);
  endtask

  // Every band of the oscillator table moves by the same amount at each reference edge.
  task automatic drift_bands(real total_hz, real span_us);
    int edges_in_span = int'(span_us * 1.0e3 / T_REF_NS);
    for (int k = 0; k < edges_in_span; k++) begin
      @(posedge ref_clk);
      for (int b = 0; b < lo_params::BANDS; b++)
        for (int i = 0; i < lo_params::vco_points; i++)
          lo_params::vco_f[b][i] += total_hz / real'(edges_in_span);
    end
  endtask

  task automatic check_tail(string prefix);
    // The ramp reads once every 32 cycles, and TAIL ends at most two cycles after the last read.
    check({prefix, "_tail"}, int'(tail) == expect_tail,
          $sformatf("tail code %0d, expected %0d from the amplitude law", tail, expect_tail));
    check({prefix, "_tail_ramp"}, tail_cycles >= 32 * expect_tail_reads && tail_cycles <= 32 * expect_tail_reads + 2
          && tail_lowest == expect_tail_lowest,
          $sformatf("TAIL %0d cycles, lowest code %0d, expected %0d reads and code %0d", tail_cycles,
                    tail_lowest, expect_tail_reads, expect_tail_lowest));
    check({prefix, "_tail_held"}, tail_moves == expect_amp_raised,
          $sformatf("%0d tail code changes after closing, expected %0d", tail_moves, expect_amp_raised));
  endtask

  task automatic check_cold_start(string prefix);
    int code_want;
    logic [15:0] status2;
    check({prefix, "_locked"}, locked && t_lock_us >= 0.0,
          $sformatf("locked %0d since %0.1f us", locked, t_lock_us));
    check({prefix, "_lock_time"}, t_lock_us >= 0.0 && t_lock_us - t_enable_us <= COLD_START_US,
          $sformatf("%0.1f us after enable, limit %0.0f", t_lock_us - t_enable_us, COLD_START_US));
    check({prefix, "_settled"}, t_settled_us >= 0.0 && t_settled_us - t_enable_us <= COLD_START_US,
          $sformatf("within 10 kHz %0.1f us after enable", t_settled_us - t_enable_us));
    check({prefix, "_band"}, int'(band) == expect_band,
          $sformatf("band %0d, expected %0d", band, expect_band));
    check({prefix, "_band_steps"}, band_steps == expect_steps,
          $sformatf("%0d band steps after closing, expected %0d (band %0d and divider %0.1f ns from the reference at closing)",
                    band_steps, expect_steps, band_at_close, close_phase_ns));
    check({prefix, "_one_search"}, calibrations - short_trims == 1,
          $sformatf("%0d calibrations, %0d of them trims after a band step", calibrations, short_trims));
    check({prefix, "_trims"}, long_trims == 1 && short_trims == expect_steps,
          $sformatf("%0d trims on 1024-cycle counts and %0d on 256-cycle counts, expected 1 and %0d",
                    long_trims, short_trims, expect_steps));
    check({prefix, "_cal_fail"}, int'(cal_fail) == expect_cal_fail,
          $sformatf("cal_fail %0d, expected %0d", cal_fail, expect_cal_fail));
    read_register(STATUS2, status2);
    check({prefix, "_status2"}, status2 == {13'd0, expect_amp_raised == 1, 1'b0, expect_amp_low == 1},
          $sformatf("STATUS2 0x%04h, expected amp_low %0d and amp_raised %0d", status2, expect_amp_low,
                    expect_amp_raised));
    check({prefix, "_tail_ramps"}, tail_ramps == 1, $sformatf("%0d tail ramps since enable", tail_ramps));
    check_tail(prefix);
    code_want = expect_cal_fail != 0 ? 16 : expected_code(band);
    check({prefix, "_code"}, expect_cal_fail != 0 ? icp == 5'd16 : (int'(icp) - code_want) ** 2 <= 1,
          $sformatf("code %0d, expected %0d", icp, code_want));
    check({prefix, "_closed"}, en && !force_lo && !force_mid && !force_hi && !c1_hold && !c1_pre && !cal && icp != 0,
          "bias on, forces and hold released, pump on");
    check({prefix, "_phase_bounded"}, worst_count_gap <= 1 && worst_phase_ns ** 2 < (T_REF_NS / 2.0) ** 2,
          $sformatf("while locked, edge counts apart by at most %0d and divider %0.2f ns from the reference at worst",
                    worst_count_gap, worst_phase_ns));
    check({prefix, "_window"}, worst_window_us < 5.0,
          $sformatf("vctrl %0.3f V, longest time locked outside the window %0.2f us", vctrl, worst_window_us));
  endtask

  // tx_en written under an override, refused, and the override cleared again
  task automatic check_tx_refused_under(string name, logic [2:0] address, logic [15:0] set_value,
                                        logic [15:0] clear_value, string what);
    logic [15:0] ctrl_read, status_read;
    write_register(address, set_value);
    write_register(CTRL, 16'h000b);
    read_register(CTRL, ctrl_read);
    read_register(STATUS, status_read);
    check(name, ctrl_read == 16'h0003 && status_read[3] && !tx_valid,
          $sformatf("CTRL 0x%04h, STATUS 0x%04h with %s", ctrl_read, status_read, what));
    write_register(address, clear_value);
    write_register(STATUS, 16'h0008);
  endtask

  logic [15:0] value, previous;

  initial begin
    #0.002;
    case (case_name)

      // cold start to stop_us, with the expectations given as arguments
      "coldstart": begin
        start(4'(channel));
        wait_until_us(stop_us);
        check_cold_start($sformatf("ch%0d", channel));
      end

      // cold start, lock, then PN9 from tx_on_us to stop_us, for the netlist replay
      "replay": begin
        int drops_before;
        start(4'(channel));
        wait_until_us(200.0);
        check_cold_start($sformatf("ch%0d", channel));
        drops_before = lock_drops;
        wait_until_us(tx_on_us);
        write_register(CTRL, dither != 0 ? 16'h000b : 16'h0009);
        tx_count = 1'b1;
        wait_until_us(stop_us);
        tx_count = 1'b0;
        check("replay_locked", locked && lock_drops == drops_before && tx_overlaps == 0,
              $sformatf("locked %0d, %0d lock drops since 200 us", locked, lock_drops - drops_before));
        check("replay_bits", tx_valid && tx_bits >= 8 && tx_bad_bits == 0,
              $sformatf("tx_valid %0d, %0d whole bits, %0d of them without 160 cycles and 8 samples", tx_valid,
                        tx_bits, tx_bad_bits));
      end

      // locked at channel 0, then a write of channel 9
      "hop": begin
        real t_hop_us;
        int  steps_before;
        start(0);
        wait_until_us(200.0);
        check_cold_start("ch0");
        steps_before = band_steps;
        t_hop_us = now_us();
        target_channel = 4'd9;
        t_settled_us   = -1.0;
        write_register(CHANNEL, 16'd9);
        wait_until_us(t_hop_us + 100.0);
        check("hop_locked", locked, $sformatf("locked %0d since %0.1f us", locked, t_lock_us));
        check("hop_settled", t_settled_us >= 0.0 && t_settled_us - t_hop_us <= HOP_SETTLE_US,
              $sformatf("within 10 kHz of channel 9 %0.1f us after the write", t_settled_us - t_hop_us));
        check("hop_phase_bounded", worst_count_gap <= 1 && worst_phase_ns ** 2 < (T_REF_NS / 2.0) ** 2,
              $sformatf("while locked, edge counts apart by at most %0d and divider %0.2f ns from the reference at worst",
                        worst_count_gap, worst_phase_ns));
        check("hop_band", band_steps == steps_before && calibrations == 1,
              $sformatf("%0d band steps and %0d calibrations after the hop", band_steps - steps_before,
                        calibrations - 1));
      end

      // band override from enable, so no search, then cleared in lock with a band value of 0
      "override": begin
        real t_clear_us;
        int  drops_before;
        start(4'(channel), expect_band);
        wait_until_us(stop_us);
        check_cold_start("override");
        check("override_no_search", search_states == 0,
              $sformatf("%0d band searches with the override set", search_states));
        drops_before = lock_drops;
        t_clear_us   = now_us();
        write_register(BAND, 16'h0000);
        wait_until_us(t_clear_us + 50.0);
        read_register(STATUS, value);
        check("override_cleared_band", int'(band) == expect_band && band_steps == 0 && search_states == 0,
              $sformatf("band %0d, %0d band steps and %0d searches after the override was cleared",
                        band, band_steps, search_states));
        check("override_cleared_locked", locked && lock_drops == drops_before && !value[1],
              $sformatf("locked %0d, %0d lock drops, STATUS 0x%04h, 50 us after the override was cleared",
                        locked, lock_drops - drops_before, value));
        check("override_cleared_phase_bounded", worst_count_gap <= 1 && worst_phase_ns ** 2 < (T_REF_NS / 2.0) ** 2,
              $sformatf("while locked, edge counts apart by at most %0d and divider %0.2f ns from the reference at worst",
                        worst_count_gap, worst_phase_ns));
      end

      // no band reaches the channel, so calibration fails once and the loop stays on its band
      "nofit": begin
        start(4'(channel));
        wait_until_us(stop_us);
        read_register(STATUS, value);
        check("nofit_cal_fail", cal_fail && value[2] && cal_fail_drops == 0,
              $sformatf("cal_fail %0d, STATUS 0x%04h, %0d falls of cal_fail", cal_fail, value, cal_fail_drops));
        check("nofit_one_search", calibrations == 1 && search_states == 1,
              $sformatf("%0d calibrations and %0d band searches in %0.0f us", calibrations, search_states,
                        now_us() - t_enable_us));
        check("nofit_band_held", int'(band) == expect_band && band_steps == 0,
              $sformatf("band %0d, expected %0d, %0d band steps after closing", band, expect_band, band_steps));
        check("nofit_status", !locked && value[1:0] == 2'b00 && value[6:5] == 2'b10 && value[10:7] == 4'(expect_band),
              $sformatf("STATUS 0x%04h, expected unlocked, never lost, vhigh and the band", value));
        check("nofit_loop_closed", en && !force_lo && !force_mid && !force_hi && !c1_hold && !c1_pre && !cal && icp != 0,
              "bias on, forces and hold released, pump on");
        check_tail("nofit");
        write_register(CTRL, dither != 0 ? 16'h0007 : 16'h0005);
        wait_until_us(now_us() + BIAS_US + TAIL_MAX_US + 6.0);
        check("nofit_restart", !cal_fail && cal && search_states == 2,
              $sformatf("30 us after a restart, cal_fail %0d, cal %0d, %0d band searches", cal_fail, cal, search_states));
      end

      // locked, then every band drifts until vctrl leaves the window, so the band steps from
      // LOCKED and is trimmed again
      "drift": begin
        real t_drift_us;
        int  drops_before;
        int  band_want;
        int  code_want;
        start(4'(channel));
        wait_until_us(200.0);
        check_cold_start("drift_before");
        drops_before = lock_drops;
        t_drift_us   = now_us();
        band_want    = drift_hz < 0.0 ? expect_band - 1 : expect_band + 1;
        drift_bands(drift_hz, drift_us);
        wait_until_us(stop_us);
        read_register(STATUS, value);
        check("drift_lost", lock_drops - drops_before == 1 && value[1],
              $sformatf("%0d lock drops after the drift began, STATUS 0x%04h", lock_drops - drops_before, value));
        check("drift_band", int'(band) == band_want && band_steps == 1 && search_states == 1,
              $sformatf("band %0d, expected %0d, %0d band steps, %0d band searches", band, band_want,
                        band_steps, search_states));
        check("drift_trims", long_trims == 1 && short_trims == 1 && calibrations == 2,
              $sformatf("%0d trims on 1024-cycle counts, %0d on 256-cycle counts, %0d calibrations",
                        long_trims, short_trims, calibrations));
        code_want = expected_code(band);
        check("drift_code", (int'(icp) - code_want) ** 2 <= 1 && !cal_fail,
              $sformatf("code %0d, expected %0d, cal_fail %0d", icp, code_want, cal_fail));
        check("drift_relocked", locked && t_step_us > t_drift_us && t_lock_us >= t_step_us
              && t_lock_us - t_step_us <= STEP_RELOCK_US,
              $sformatf("locked %0d, %0.1f us after the drift began, relocked %0.1f us after the step, limit %0.0f",
                        locked, t_step_us - t_drift_us, t_lock_us - t_step_us, STEP_RELOCK_US));
        check("drift_settled", t_settled_us >= t_step_us && t_settled_us - t_step_us <= STEP_RELOCK_US,
              $sformatf("within 10 kHz %0.1f us after the step", t_settled_us - t_step_us));
        check("drift_phase_bounded", worst_count_gap <= 1 && worst_phase_ns ** 2 < (T_REF_NS / 2.0) ** 2,
              $sformatf("while locked, edge counts apart by at most %0d and divider %0.2f ns from the reference at worst",
                        worst_count_gap, worst_phase_ns));
        check("drift_window", worst_window_us < 5.0,
              $sformatf("vctrl %0.3f V, longest time locked outside the window %0.2f us", vctrl, worst_window_us));
        check("drift_no_tail_ramp", tail_ramps == 1 && int'(tail) == expect_tail && tail_moves == 0,
              $sformatf("%0d tail ramps, tail code %0d, expected %0d", tail_ramps, tail, expect_tail));
      end

      // tail override written before enable, so no ramp, then cleared in lock
      "tailoverride": begin
        start(4'(channel));
        wait_until_us(stop_us);
        check_cold_start("tail_override");
        read_register(TAIL, value);
        check("tail_override_register", value == {3'd0, expect_amp_ok == 1, 4'(tail_override_code), 3'd0, 1'b1,
                                                  4'(tail_override_code)} && amp_ok == (expect_amp_ok == 1),
              $sformatf("TAIL 0x%04h, amp_ok %0d, amplitude %0.1f mV", value, amp_ok, amplitude * 1.0e3));
        write_register(TAIL, 16'h000f);
        repeat (2) @(posedge ref_clk);
        check("tail_override_cleared", tail == 4'd15, $sformatf("tail code %0d, the skipped ramp's 15", tail));
        wait_until_us(now_us() + 20.0);
        check("tail_override_cleared_locked", locked && lock_drops == 0,
              $sformatf("locked %0d, %0d lock drops", locked, lock_drops));
      end

      // locked, then a restart runs the tail ramp again from code 15
      "tailrestart": begin
        real t_restart_us;
        start(4'(channel));
        wait_until_us(200.0);
        check_cold_start("tail_first");
        t_restart_us = now_us();
        write_register(CTRL, dither != 0 ? 16'h0007 : 16'h0005);
        t_settled_us = -1.0;
        repeat (3) @(posedge ref_clk);
        check("tail_restart_full", tail == 4'd15 && cal, $sformatf("tail code %0d, cal %0d after the restart", tail, cal));
        tail_moves = 0;
        wait_until_us(t_restart_us + stop_us);
        check("tail_restart_ramps", tail_ramps == 2, $sformatf("%0d tail ramps since enable", tail_ramps));
        check_tail("tail_restart");
        check("tail_restart_locked", locked && t_lock_us - t_restart_us <= COLD_START_US,
              $sformatf("locked %0d, %0.1f us after the restart", locked, t_lock_us - t_restart_us));
        check("tail_restart_settled", t_settled_us >= 0.0 && t_settled_us - t_restart_us <= COLD_START_US,
              $sformatf("within 10 kHz %0.1f us after the restart", t_settled_us - t_restart_us));
      end

      // refused writes while locked at channel 3
      "badwrites": begin
        start(3);
        wait_until_us(200.0);
        check_cold_start("ch3");
        for (int k = 10; k <= 15; k++) begin
          write_register(CHANNEL, 16'(k));
          read_register(CHANNEL, value);
          check($sformatf("channel%0d_kept", k), value[3:0] == 4'd3, $sformatf("CHANNEL reads %0d", value[3:0]));
          read_register(STATUS, value);
          check($sformatf("channel%0d_err", k), value[3], $sformatf("STATUS 0x%04h", value));
          write_register(STATUS, 16'h0008);
          read_register(STATUS, value);
          check($sformatf("channel%0d_err_cleared", k), !value[3], $sformatf("STATUS 0x%04h", value));
        end

        read_register(ICP, previous);
        write_register(ICP, 16'h0020);          // override with code 0
        read_register(ICP, value);
        check("code0_kept", value == previous, $sformatf("ICP 0x%04h, previous 0x%04h", value, previous));
        read_register(STATUS, value);
        check("code0_err", value[3], $sformatf("STATUS 0x%04h", value));
        check("code0_pump_on", icp != 5'd0, $sformatf("icp %0d", icp));
        write_register(STATUS, 16'h0008);

        // bits 15:5 of a TAIL write are ignored, and outside transmit a TAIL write without the override is never refused
        read_register(TAIL, previous);
        write_register(TAIL, 16'hffe0 | previous);
        read_register(TAIL, value);
        check("tail_high_bits_ignored", value == previous && value[15:13] == 3'd0 && value[7:5] == 3'd0,
              $sformatf("TAIL 0x%04h, previous 0x%04h", value, previous));
        check("tail_code_kept", int'(tail) == expect_tail && value[11:8] == tail,
              $sformatf("tail code %0d, expected %0d", tail, expect_tail));
        read_register(STATUS, value);
        check("tail_write_taken", !value[3], $sformatf("STATUS 0x%04h", value));

        write_register(STATUS2, 16'hffff);
        read_register(STATUS2, value);
        check("status2_write_reads_0", value == 16'd0, $sformatf("STATUS2 0x%04h", value));
        read_register(STATUS, value);
        check("status2_write_taken", !value[3], $sformatf("STATUS 0x%04h", value));
        write_register(3'd7, 16'hffff);
        read_register(3'd7, value);
        check("address7_reads_0", value == 16'd0, $sformatf("reads 0x%04h", value));
        read_register(STATUS, value);
        check("address7_err", value[3], $sformatf("STATUS 0x%04h", value));
        write_register(STATUS, 16'h0008);

        wait_until_us(now_us() + 20.0);
        check("badwrites_still_locked", locked && t_settled_us >= 0.0,
              $sformatf("locked %0d, within 10 kHz of channel 3 since %0.1f us", locked, t_settled_us));
      end

      // TRANSMIT CASES

      // tx_en written while unlocked, after cal_fail or under the ICP override, and refused
      "txrefused": begin
        start(4'(channel));
        if (refusal == "unlocked") begin
          while (!ctrl.searching)
            @(posedge ref_clk);
          write_register(CTRL, 16'h000b);
          read_register(CTRL, value);
          read_register(STATUS, previous);
          check("tx_refused_unlocked", value == 16'h0003 && previous[3] && !tx_valid,
                $sformatf("CTRL 0x%04h, STATUS 0x%04h during SEARCH", value, previous));
          write_register(STATUS, 16'h0008);
        end
        wait_until_us(stop_us);
        check_cold_start($sformatf("ch%0d", channel));
        if (refusal == "override") begin
          check_tx_refused_under("tx_refused_override", ICP, 16'h0020 | 16'(icp), 16'h0010, "the ICP override set");
        end else if (refusal == "band_override") begin
          check_tx_refused_under("tx_refused_band_override", BAND, 16'h0010 | 16'(band), 16'(band),
                                 $sformatf("the band override on band %0d", band));
        end else if (refusal == "tail_override") begin
          check_tx_refused_under("tx_refused_tail_override", TAIL, 16'h0010 | 16'(tail), 16'(tail),
                                 $sformatf("the tail override at code %0d", tail));
        end else if (refusal == "cal_fail") begin
          write_register(CTRL, 16'h000b);
          read_register(CTRL, value);
          read_register(STATUS, previous);
          check("tx_refused_cal_fail", value == 16'h0003 && previous[3] && previous[2] && !tx_valid,
                $sformatf("CTRL 0x%04h, STATUS 0x%04h", value, previous));
          write_register(STATUS, 16'h0008);
        end else if (refusal != "unlocked") begin
          $fatal(1, "lo_logic_bench: +refusal=%s is not unlocked, cal_fail, override, band_override or tail_override",
                 refusal);
        end
        if (refusal != "cal_fail") begin
          write_register(CTRL, 16'h000b);
          repeat (2) @(negedge ref_clk);
          read_register(CTRL, value);
          check("tx_taken_after", value == 16'h001b && tx_valid,
                $sformatf("CTRL 0x%04h once locked, trimmed and free of the override", value));
        end
      end

      // a constant one, then tx_en cleared
      "txone": begin
        real t_tx_us, t_off_us;
        int  drops_before;
        int  samples_back;
        start(4'(channel));
        wait_until_us(200.0);
        check_cold_start($sformatf("ch%0d", channel));
        drops_before = lock_drops;
        write_register(CTRL, dither != 0 ? 16'h000b : 16'h0009);
        t_tx_us           = now_us();
        carrier_offset_hz = tx_pattern == "one" ? deviation_hz() : -deviation_hz();
        t_settled_us      = -1.0;
        wait_until_us(t_tx_us + TX_SETTLE_US);
        tx_offset_low  = fraction_offset();
        tx_offset_high = fraction_offset();
        tx_track       = 1'b1;
        wait_until_us(t_tx_us + TX_SETTLE_US + 20.0);
        tx_track = 1'b0;
        check("tx_one_offset", (tx_offset_low - tx_deviation) ** 2 <= 1 && (tx_offset_high - tx_deviation) ** 2 <= 1,
              $sformatf("fraction offset %0d to %0d LSB over 20 us from %0.0f us after tx_en, expected %0d +- 1",
                        tx_offset_low, tx_offset_high, TX_SETTLE_US, tx_deviation));
        check("tx_one_carrier", t_settled_us >= 0.0 && t_settled_us - t_tx_us <= HOP_SETTLE_US,
              $sformatf("within 10 kHz of the channel + %0.3f kHz %0.1f us after tx_en", deviation_hz() / 1.0e3,
                        t_settled_us - t_tx_us));
        check("tx_one_locked", locked && tx_valid && lock_drops == drops_before,
              $sformatf("locked %0d, tx_valid %0d, %0d lock drops", locked, tx_valid, lock_drops - drops_before));
        check("tx_one_phase_bounded", worst_count_gap <= 1 && worst_phase_ns ** 2 < (T_REF_NS / 2.0) ** 2,
              $sformatf("while locked, edge counts apart by at most %0d and divider %0.2f ns from the reference at worst",
                        worst_count_gap, worst_phase_ns));
        write_register(CTRL, dither != 0 ? 16'h0003 : 16'h0001);
        t_off_us          = now_us();
        carrier_offset_hz = 0.0;
        t_settled_us      = -1.0;
        samples_back      = 0;
        while (fraction_offset() != 0 && samples_back < 40) begin
          @(negedge ref_clk);
          samples_back++;
        end
        check("tx_one_cleared", fraction_offset() == 0 && samples_back <= 20 && !tx_valid,
              $sformatf("channel's fraction %0d cycles after the write, tx_valid %0d", samples_back, tx_valid));
        wait_until_us(t_off_us + HOP_SETTLE_US);
        read_register(STATUS, value);
        check("tx_one_back", t_settled_us >= 0.0 && locked && lock_drops == drops_before && !value[3] && !value[1],
              $sformatf("within 10 kHz of the channel %0.1f us after tx_en cleared, STATUS 0x%04h",
                        t_settled_us - t_off_us, value));
      end

      // transmitting when the bands drift until a vwin flag
      "txflag": begin
        real  t_flag_us;
        logic valid_before;
        logic flag_seen;
        logic [15:0] ctrl_read;
        int   drift_edges;
        int   drifted;
        start(4'(channel));
        wait_until_us(200.0);
        check_cold_start($sformatf("ch%0d", channel));
        write_register(CTRL, dither != 0 ? 16'h000b : 16'h0009);
        wait_until_us(now_us() + 20.0);
        check("tx_flag_before", tx_valid && tx_overlaps == 0, $sformatf("tx_valid %0d", tx_valid));
        // The drift goes on edge by edge here, so the cycle in which the flag arrives is read.
        drift_edges = int'(drift_us * 1.0e3 / T_REF_NS);
        drifted     = 0;
        flag_seen   = 1'b0;
        while (!flag_seen && now_us() < stop_us) begin
          valid_before = tx_valid;
          @(posedge ref_clk);
          if (drifted < drift_edges) begin
            for (int b = 0; b < lo_params::BANDS; b++)
              for (int i = 0; i < lo_params::vco_points; i++)
                lo_params::vco_f[b][i] += drift_hz / real'(drift_edges);
            drifted++;
          end
          @(negedge ref_clk);
          flag_seen = ctrl.vlow_s || ctrl.vhigh_s;
        end
        t_flag_us = now_us();
        reg_addr  = CTRL;
        #1;
        ctrl_read = reg_rdata;
        reg_addr  = STATUS;
        #1;
        value = reg_rdata;
        check("tx_flag_same_cycle", valid_before && !tx_valid && !ctrl_read[3] && !ctrl_read[4] && value[3]
              && (value[6] || value[5]),
              $sformatf("at %0.3f us, tx_valid %0d the cycle before and %0d with the flag, CTRL 0x%04h, STATUS 0x%04h",
                        t_flag_us, valid_before, tx_valid, ctrl_read, value));
        if (drifted < drift_edges)
          drift_bands(drift_hz * real'(drift_edges - drifted) / real'(drift_edges),
                      real'(drift_edges - drifted) * T_REF_NS / 1.0e3);
        wait_until_us(stop_us);
        read_register(CTRL, ctrl_read);
        read_register(STATUS, value);
        check("tx_flag_stays_off", ctrl_read == 16'h0003 && value[3] && !tx_valid && tx_overlaps == 0,
              $sformatf("CTRL 0x%04h, STATUS 0x%04h, %0d cycles of tx_valid out of lock or under a flag",
                        ctrl_read, value, tx_overlaps));
        check("tx_flag_relocked", locked && band_steps == 1,
              $sformatf("locked %0d, %0d band steps", locked, band_steps));
      end

      // tx_en set and cleared over and over in lock
      "txtoggle": begin
        int drops_before;
        start(4'(channel));
        wait_until_us(200.0);
        check_cold_start($sformatf("ch%0d", channel));
        drops_before = lock_drops;
        for (int k = 0; k < 8; k++) begin
          write_register(CTRL, dither != 0 ? 16'h000b : 16'h0009);
          wait_until_us(now_us() + 15.0 + 2.0 * real'(k));
          write_register(CTRL, dither != 0 ? 16'h0003 : 16'h0001);
          wait_until_us(now_us() + 7.0);
        end
        t_settled_us = -1.0;
        wait_until_us(now_us() + HOP_SETTLE_US);
        read_register(STATUS, value);
        check("tx_toggle_locked", locked && lock_drops == drops_before && !value[1] && !value[3],
              $sformatf("locked %0d, %0d lock drops, STATUS 0x%04h", locked, lock_drops - drops_before, value));
        check("tx_toggle_phase_bounded", worst_count_gap <= 1 && worst_phase_ns ** 2 < (T_REF_NS / 2.0) ** 2,
              $sformatf("while locked, edge counts apart by at most %0d and divider %0.2f ns from the reference at worst",
                        worst_count_gap, worst_phase_ns));
        check("tx_toggle_band", band_steps == 0 && calibrations == 1 && worst_window_us < 5.0,
              $sformatf("%0d band steps, %0d calibrations, %0.2f us outside the window", band_steps,
                        calibrations, worst_window_us));
        check("tx_toggle_back", t_settled_us >= 0.0 && fraction_offset() == 0,
              $sformatf("within 10 kHz of the channel since %0.1f us", t_settled_us));
      end

      // writes that move the carrier or the loop gain, refused during transmit
      "txwrites": begin
        logic [15:0] writes [5][2];
        string       write_names [5];
        logic [3:0]  band_before;
        logic [4:0]  icp_before;
        logic [3:0]  tail_before;
        real         t_writes_us;
        start(4'(channel));
        wait_until_us(200.0);
        check_cold_start($sformatf("ch%0d", channel));
        write_register(CTRL, dither != 0 ? 16'h000b : 16'h0009);
        carrier_offset_hz = tx_pattern == "one" ? deviation_hz() : -deviation_hz();
        t_settled_us      = -1.0;
        wait_until_us(now_us() + TX_SETTLE_US);
        band_before = band;
        icp_before  = icp;
        tail_before = tail;
        t_writes_us = now_us();
        write_names = '{"channel", "band", "icp", "tail", "dither"};
        writes[0] = '{16'(CHANNEL), 16'(channel == 9 ? 0 : 9)};
        writes[1] = '{16'(BAND), {12'd1, band == 4'd15 ? 4'd14 : 4'(band + 4'd1)}};
        writes[2] = '{16'(ICP), 16'h0028};
        writes[3] = '{16'(TAIL), {12'd1, tail == 4'd0 ? 4'd1 : 4'(tail - 4'd1)}};
        writes[4] = '{16'(CTRL), dither != 0 ? 16'h0009 : 16'h000b};
        for (int k = 0; k < 5; k++) begin
          read_register(3'(writes[k][0]), previous);
          write_register(3'(writes[k][0]), writes[k][1]);
          read_register(3'(writes[k][0]), value);
          check({"tx_write_", write_names[k], "_kept"}, value == previous && tx_valid,
                $sformatf("address %0d reads 0x%04h after 0x%04h, previous 0x%04h, tx_valid %0d", writes[k][0],
                          value, writes[k][1], previous, tx_valid));
          read_register(STATUS, value);
          check({"tx_write_", write_names[k], "_err"}, value[3], $sformatf("STATUS 0x%04h", value));
          write_register(STATUS, 16'h0008);
          wait_until_us(now_us() + 5.0);
        end
        wait_until_us(now_us() + 20.0);
        check("tx_writes_carrier", t_settled_us >= 0.0 && t_settled_us <= t_writes_us && locked && tx_valid
              && fraction_offset() - tx_deviation <= 1 && tx_deviation - fraction_offset() <= 1,
              $sformatf("within 10 kHz of the channel + %0.3f kHz since %0.1f us, writes from %0.1f us, offset %0d",
                        carrier_offset_hz / 1.0e3, t_settled_us, t_writes_us, fraction_offset()));
        check("tx_writes_outputs", band == band_before && icp == icp_before && tail == tail_before
              && band_steps == 0 && ctrl.channel == 4'(channel) && ctrl.payload_div[21] == (dither != 0),
              $sformatf("band %0d, icp %0d, tail %0d, channel %0d", band, icp, tail, ctrl.channel));
      end

      // AMPLITUDE MONITOR
      // the detector reads low at code 15, so amp_low is set in place of cal_fail and the loop locks
      "amplow": begin
        start(4'(channel));
        wait_until_us(stop_us);
        check_cold_start("amp_low");
        read_register(STATUS, value);
        check("amp_low_status", !value[2] && value[0], $sformatf("STATUS 0x%04h", value));
        wait_until_us(now_us() + 50.0);
        read_register(STATUS2, value);
        check("amp_low_no_amp_lost", value == 16'h0001 && locked,
              $sformatf("STATUS2 0x%04h, locked %0d, 50 us later", value, locked));
        read_register(TAIL, value);
        check("amp_low_detector_low", !value[12] && value[11:8] == 4'd15, $sformatf("TAIL 0x%04h", value));
      end

      // the channel's band swings less than band 8, and the read after the trim gives it the margin
      "ampswing": begin
        start(4'(channel));
        wait_until_us(stop_us);
        check_cold_start("amp_swing");
        wait_until_us(now_us() + 50.0);
        read_register(STATUS2, value);
        check("amp_swing_never_lost", !value[1] && lo_params::amplitude_band[band] < 1.0,
              $sformatf("STATUS2 0x%04h 50 us later, band %0d at %0.2f of band 8's swing", value, band,
                        lo_params::amplitude_band[band]));
        read_register(TAIL, value);
        check("amp_swing_detector_high", value[12] == (expect_amp_ok == 1) && amp_ok,
              $sformatf("TAIL 0x%04h, %0.1f mV", value, amplitude * 1.0e3));
      end

      // the detector drops during the search, which is ignored, and again in lock, which sets amp_lost
      "amplost": begin
        real t_drop_us;
        start(4'(channel));
        while (!ctrl.searching)
          @(posedge ref_clk);
        amp_drop = 1'b1;
        wait_until_us(now_us() + 10.0);
        amp_drop = 1'b0;
        wait_until_us(stop_us);
        check_cold_start("amp_lost_before");
        amp_drop  = 1'b1;
        t_drop_us = now_us();
        wait_until_us(t_drop_us + 3.0);
        amp_drop = 1'b0;
        wait_until_us(now_us() + 5.0);
        read_register(STATUS2, value);
        check("amp_lost_set", value == 16'h0002 && locked, $sformatf("STATUS2 0x%04h, locked %0d", value, locked));
        write_register(STATUS2, 16'h0005);
        read_register(STATUS2, value);
        check("amp_lost_sticky", value == 16'h0002, $sformatf("STATUS2 0x%04h after a write of 0x0005", value));
        write_register(STATUS2, 16'h0002);
        read_register(STATUS2, value);
        check("amp_lost_cleared", value == 16'h0000, $sformatf("STATUS2 0x%04h after a write of 0x0002", value));
        read_register(STATUS, value);
        wait_until_us(now_us() + 20.0);
        check("amp_lost_still_locked", locked && lock_drops == 0 && !value[3] && int'(tail) == expect_tail,
              $sformatf("locked %0d, %0d lock drops, STATUS 0x%04h, tail code %0d", locked, lock_drops, value, tail));
      end

      // a tail override of code 0 is refused, one of code 4 is taken
      "tailzero": begin
        start(4'(channel));
        wait_until_us(stop_us);
        check_cold_start("tail_code0");
        read_register(TAIL, previous);
        write_register(TAIL, 16'h0010);
        read_register(TAIL, value);
        check("tail_code0_kept", value == previous && int'(tail) == expect_tail,
              $sformatf("TAIL 0x%04h, previous 0x%04h, tail code %0d", value, previous, tail));
        read_register(STATUS, value);
        check("tail_code0_err", value[3], $sformatf("STATUS 0x%04h", value));
        write_register(STATUS, 16'h0008);
        write_register(TAIL, 16'h0014);
        repeat (2) @(posedge ref_clk);
        read_register(TAIL, previous);
        check("tail_code4_taken", previous[4:0] == 5'h14 && tail == 4'd4, $sformatf("TAIL 0x%04h", previous));
        write_register(TAIL, 16'h0010);
        read_register(TAIL, value);
        check("tail_code0_kept_under_override", value == previous && tail == 4'd4,
              $sformatf("TAIL 0x%04h, previous 0x%04h", value, previous));
        write_register(STATUS, 16'h0008);
        write_register(TAIL, 16'h000f);
        wait_until_us(now_us() + 20.0);
        read_register(STATUS, value);
        check("tail_code0_still_locked", locked && lock_drops == 0 && int'(tail) == expect_tail && !value[3],
              $sformatf("locked %0d, %0d lock drops, tail code %0d, STATUS 0x%04h", locked, lock_drops, tail, value));
      end

      default: $fatal(1, "lo_logic_bench: no case %s", case_name);
    endcase

    $display("case %s checks = %0d", case_name, checks);
    $display("case %s failures = %0d", case_name, failures);
    $finish;
  end

endmodule
