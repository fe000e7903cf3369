// Real-number loop around lo_ctrl: a cold start from enable, or a phase step from lock.
`timescale 1ns/1fs
module lo_loop_model;

  localparam real T_REF_NS  = 31.25;
  localparam real SETTLED_HZ = 10.0e3;
  localparam real LOCK_GRACE_US = 5.0; // vwin acts only on a flag that persists

  // ARGUMENTS
  string params_path, mode, out_path;
  int    channel, band_arg, code_arg;
  real   phase_ns, stop_us, vctrl_arg, step_ns, step_us, fstep_us;
  int    fstep_lsb;
  bit    step_mode;
  bit    tx_mode;
  string tx_path, samples_path, bits_path;

  // LOOP SIGNALS
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;  // falls at once, so that every asynchronous reset sees an edge
  logic        reg_write = 1'b0;
  logic [2:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic        pre_clk, div_clk, vlow, vhigh, amp_ok;
  real         vctrl, freq, cycles, edge_time;
  logic        preset = 1'b0;
  real         preset_v = 0.0;

  logic        en, cal, force_lo, force_mid, force_hi, c1_hold, c1_pre, vwin_en, locked, cal_fail;
  logic [3:0]  ctrl_band, ctrl_p, ctrl_tail;
  logic [4:0]  ctrl_icp;
  logic        ctrl_s;
  logic [3:0]  dsm_p;
  logic        dsm_s;
  logic        tx_data = 1'b0;
  logic        tx_strobe, tx_valid;

  logic [3:0]  band, p, tail;
  logic [4:0]  icp;
  logic        s;

  // LOGIC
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
    .amp_ok    (amp_ok),
    .en        (en),
    .cal       (cal),
    .band      (ctrl_band),
    .icp       (ctrl_icp),
    .tail      (ctrl_tail),
    .force_lo  (force_lo),
    .force_mid (force_mid),
    .force_hi  (force_hi),
    .c1_hold   (c1_hold),
    .c1_pre    (c1_pre),
    .vwin_en   (vwin_en),
    .p         (ctrl_p),
    .s         (ctrl_s),
    .locked    (locked),
    .cal_fail  (cal_fail),
    .tx_data   (tx_data),
    .tx_strobe (tx_strobe),
    .tx_valid  (tx_valid)
  );

  // The phase step runs the loop closed from the start with the modulator alone, as the settling
  // run does, because lo_ctrl always starts with BIAS, SEARCH and TRIM.
  // Its fraction step goes through lo_preemph with a sample every 20 div_clk edges from reset, as
  // tests/dsm/lo_dsm_tx.sv has it, so the settling run's ratio sequence is repeated exactly.
  localparam int FSTEP_SAMPLE_CYCLES = 20;
  logic [4:0]         fstep_phase;
  logic signed [12:0] fstep_x = '0;
  logic signed [12:0] fstep_y;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n)
      fstep_phase <= '0;
    else
      fstep_phase <= (fstep_phase == 5'(FSTEP_SAMPLE_CYCLES - 1)) ? '0 : fstep_phase + 5'd1;
  end

  lo_preemph step_preemph (
    .clk    (div_clk),
    .rst_n  (rst_n),
    .clear  (1'b0),
    .sample (fstep_phase == 5'(FSTEP_SAMPLE_CYCLES - 1)),
    .x      (fstep_x),
    .y      (fstep_y)
  );

  lo_dsm step_dsm (
    .clk       (div_clk),
    .rst_n     (rst_n),
    .frac      (lo_channel_pkg::channel_frac(4'(channel)) + 20'(fstep_y)),
    .dither_en (1'b1),
    .hold      (1'b0),
    .p         (dsm_p),
    .s         (dsm_s),
    .overload  ()
  );

  assign band = step_mode ? 4'(band_arg) : ctrl_band;
  assign icp  = step_mode ? 5'(code_arg) : ctrl_icp;
  assign tail = step_mode ? 4'd15 : ctrl_tail;
  assign p    = step_mode ? dsm_p : ctrl_p;
  assign s    = step_mode ? dsm_s : ctrl_s;

  lo_loop loop (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .band      (band),
    .icp       (icp),
    .tail      (tail),
    .force_lo  (!step_mode && force_lo),
    .force_mid (!step_mode && force_mid),
    .force_hi  (!step_mode && force_hi),
    .c1_hold   (!step_mode && c1_hold),
    .c1_pre    (!step_mode && c1_pre),
    .vwin_en   (!step_mode && vwin_en),
    .p         (p),
    .s         (s),
    .preset    (preset),
    .preset_v  (preset_v),
    .vco_clk   (),
    .pre_clk   (pre_clk),
    .div_clk   (div_clk),
    .vlow      (vlow),
    .vhigh     (vhigh),
    .amp_ok    (amp_ok),
    .amplitude (),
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

  // ARGUMENT READING
  function automatic string need_string(string name);
    string value;
    if (!$value$plusargs({name, "=%s"}, value))
      $fatal(1, "lo_loop_model: +%s= is missing", name);
    return value;
  endfunction

  function automatic real need_real(string name);
    real value;
    string text = need_string(name);
    if ($sscanf(text, "%g", value) != 1)
      $fatal(1, "lo_loop_model: +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic int need_int(string name);
    real value = need_real(name);
    if (value != real'(int'(value)))
      $fatal(1, "lo_loop_model: +%s is not a whole number", name);
    return int'(value);
  endfunction

  initial begin
    params_path = need_string("params");
    mode        = need_string("mode");
    out_path    = need_string("out");
    lo_params::load(params_path);
    if ((lo_params::f_ref * T_REF_NS * 1.0e-9 - 1.0) ** 2 > 1.0e-12)
      $fatal(1, "lo_loop_model: f_ref %g Hz is not the 32 MHz reference", lo_params::f_ref);
    stop_us = $test$plusargs("stop_us=") ? need_real("stop_us") : 300.0;
    tx_mode = 1'b0;
    case (mode)
      "coldstart": begin
        step_mode = 1'b0;
        channel   = need_int("channel");
        phase_ns  = need_real("phase_ns");
      end
      "tx": begin
        step_mode    = 1'b0;
        tx_mode      = 1'b1;
        channel      = need_int("channel");
        phase_ns     = $test$plusargs("phase_ns=") ? need_real("phase_ns") : 0.0;
        tx_path      = need_string("tx");
        samples_path = need_string("samples");
        bits_path    = need_string("bits");
        if (!$test$plusargs("stop_us="))
          stop_us = 1.0e6;
      end
      "step": begin
        step_mode = 1'b1;
        channel   = $test$plusargs("channel=") ? need_int("channel") : 4;
        band_arg  = need_int("band");
        code_arg  = need_int("code");
        vctrl_arg = need_real("vctrl");
        step_ns   = need_real("step_ns");
        step_us   = need_real("step_us");
        fstep_lsb = $test$plusargs("fstep_lsb=") ? need_int("fstep_lsb") : 0;
        fstep_us  = $test$plusargs("fstep_us=") ? need_real("fstep_us") : 0.0;
      end
      default: $fatal(1, "lo_loop_model: +mode=%s is not coldstart, step or tx", mode);
    endcase
    if (channel < 0 || channel > 9)
      $fatal(1, "lo_loop_model: channel %0d is not 0 to 9", channel);
    if (step_mode && (band_arg < 0 || band_arg > 15 || code_arg < 1 || code_arg > 31))
      $fatal(1, "lo_loop_model: band or code out of range");
    if (stop_us <= 0.0)
      $fatal(1, "lo_loop_model: +stop_us must be positive");
    if (!step_mode && (phase_ns < 0.0 || phase_ns >= 1000.0))
      $fatal(1, "lo_loop_model: +phase_ns must be from 0 to 1000");
    if (step_mode && (step_ns <= -T_REF_NS / 2.0 || step_ns >= T_REF_NS / 2.0 || step_us <= 0.0))
      $fatal(1, "lo_loop_model: +step_ns must be within half a reference period and +step_us positive");
    if (step_mode && (fstep_lsb < -4096 || fstep_lsb > 4095 || (fstep_lsb != 0 && fstep_us <= 0.0)))
      $fatal(1, "lo_loop_model: +fstep_lsb must be -4096 to 4095 and +fstep_us positive");
  end

  // REFERENCE
  // The cold start's reference starts phase_ns after the oscillator's first edge. The step run's
  // reference is aligned with the first divider edge, and every edge from step_us on is step_ns late.
  real t_first_ns;
  initial begin
    real t_ns;
    #0.001;
    t_first_ns = step_mode ? 1.0 + lo_params::div_delay * 1.0e9 : 1.0 + phase_ns;
    for (longint k = 0; ; k++) begin
      t_ns = t_first_ns + real'(k) * T_REF_NS;
      if (step_mode && t_ns >= step_us * 1.0e3)
        t_ns += step_ns;
      #(t_ns - now_ns());
      ref_clk = 1'b1;
      #(T_REF_NS / 2.0);
      ref_clk = 1'b0;
    end
  end

  // FRACTION STEP
  initial begin
    #0.003;
    if (step_mode && fstep_lsb != 0) begin
      #(fstep_us * 1.0e3 - now_ns());
      fstep_x = 13'(fstep_lsb);
    end
  end

  // A step run given +edges= logs every divider edge in ns to the femtosecond, because the trace
  // holds an edge only to 10 ps, which over a 625 ns sample is a tenth of a 50 kHz step.
  int    edges_file = 0;
  string edges_path;
  initial begin
    #0.003;
    if (step_mode && $value$plusargs("edges=%s", edges_path)) begin
      edges_file = $fopen(edges_path, "w");
      if (edges_file == 0)
        $fatal(1, "lo_loop_model: cannot write %s", edges_path);
    end
  end

  always @(posedge div_clk) begin
    if (edges_file != 0) begin
      $fwrite(edges_file, "%.6f\n", now_ns());
      $fflush(edges_file);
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

  // SEQUENCE
  real t_enable_ns;
  bit  running;
  initial begin
    running     = 1'b0;
    t_enable_ns = 0.0;
    #0.0005;
    rst_n = 1'b0;
    #0.0015;
    if (step_mode) begin
      preset_v = vctrl_arg;
      preset   = 1'b1;
      #0.1;
      preset   = 1'b0;
      rst_n    = 1'b1;
      running  = 1'b1;
    end else begin
      repeat (4) @(posedge ref_clk);
      @(negedge ref_clk);
      rst_n = 1'b1;
      repeat (4) @(posedge ref_clk);
      write_register(3'd1, 16'(channel));
      @(negedge ref_clk);
      reg_write = 1'b1;
      reg_addr  = 3'd0;
      reg_wdata = 16'h0003;            // enable, dither on
      @(posedge ref_clk);
      t_enable_ns = now_ns();
      running     = 1'b1;
      @(negedge ref_clk);
      reg_write = 1'b0;
    end
  end

  // ASSERTIONS
  // The unknown check can never fire in a two-state simulator such as this one. The Icarus reset
  // test is the check that counts unknown outputs.
  logic out_of_reset = 1'b0;
  always @(posedge ref_clk) out_of_reset <= rst_n && !step_mode;

  real outside_since_ns = -1.0;
  always @(posedge ref_clk) begin
    if (out_of_reset) begin
      assert (!$isunknown({reg_rdata, en, cal, ctrl_band, ctrl_icp, ctrl_tail, force_lo, force_mid,
                           force_hi, c1_hold, c1_pre, vwin_en, ctrl_p, ctrl_s, locked, cal_fail}))
        else $fatal(1, "lo_ctrl output unknown at %0.3f us", now_ns() / 1.0e3);
      assert (!(en && !force_lo && !force_mid && !force_hi && !c1_hold && ctrl_icp == 5'd0))
        else $fatal(1, "pump code 0 with the loop closed at %0.3f us", now_ns() / 1.0e3);
      assert (int'(ctrl_p) * 2 + int'(ctrl_s) >= 9 && int'(ctrl_p) * 2 + int'(ctrl_s) <= 16)
        else $fatal(1, "divider ratio %0d out of 9..16 at %0.3f us", int'(ctrl_p) * 2 + int'(ctrl_s),
                    now_ns() / 1.0e3);
      if (locked && (vctrl < lo_params::vwin_low || vctrl > lo_params::vwin_high)) begin
        if (outside_since_ns < 0.0)
          outside_since_ns = now_ns();
        assert (now_ns() - outside_since_ns < LOCK_GRACE_US * 1.0e3)
          else $fatal(1, "locked with vctrl %0.3f V outside the window at %0.3f us", vctrl,
                      now_ns() / 1.0e3);
      end else begin
        outside_since_ns = -1.0;
      end
    end
  end

  // MEASUREMENT AND TRACE
  localparam int WINDOW_EDGES = 64;   // 2 us of reference edges
  real f_target;
  real ring_cycles [WINDOW_EDGES];
  real ring_time [WINDOW_EDGES];
  int  edges = 0;
  real settled_since_ns = -1.0;
  bit  ever_locked = 1'b0;
  real worst_phase_ns = 0.0;
  int  trace;
  real div_times [4] = '{-1.0, -1.0, -1.0, -1.0};
  real row_time_ns, row_vctrl, row_freq;
  bit  row_pending = 1'b0;

  always @(posedge div_clk) begin
    div_times[0:2] = div_times[1:3];
    div_times[3]   = now_ns();
  end

  function automatic real nearest_divider_edge(real t_ns);
    real best = -1.0;
    foreach (div_times[i])
      if (div_times[i] >= 0.0 && (best < 0.0 || (div_times[i] - t_ns) ** 2 < (best - t_ns) ** 2))
        best = div_times[i];
    return best;
  endfunction

  initial begin
    #0.003;
    f_target = lo_params::f_ref * (12.0 + real'(lo_channel_pkg::channel_frac(4'(channel))) / 1048576.0);
    trace = $fopen(out_path, "w");
    if (trace == 0)
      $fatal(1, "lo_loop_model: cannot write %s", out_path);
    $fwrite(trace, "time ref_edge div_edge vctrl freq\n");
  end

  always @(posedge ref_clk) begin
    real t_now;
    real div_ns;
    real f_mean;
    real phase;
    logic [5:0] oldest;
    t_now = now_ns();

    // row of the previous edge, once its divider edge has had time to come
    if (row_pending) begin
      div_ns = nearest_divider_edge(row_time_ns);
      if (div_ns >= 0.0) begin
        $fwrite(trace, "%.6e %.6e %.6e %.6f %.6f\n", row_time_ns * 1.0e-9, row_time_ns * 1.0e-9,
                div_ns * 1.0e-9, row_vctrl, row_freq);
        if (running && step_mode && (div_ns - row_time_ns) ** 2 > worst_phase_ns ** 2)
          worst_phase_ns = div_ns - row_time_ns;
      end
    end
    row_time_ns = t_now;
    row_vctrl   = vctrl;
    row_freq    = freq;
    row_pending = 1'b1;

    if (locked)
      ever_locked = 1'b1;

    // frequency over the last 2 us, counted only after enable
    phase = cycles + freq * (t_now * 1.0e-9 - edge_time);
    ring_cycles[6'(edges % WINDOW_EDGES)] = phase;
    ring_time[6'(edges % WINDOW_EDGES)]   = t_now;
    edges++;
    oldest = 6'(edges % WINDOW_EDGES);
    if (running && !step_mode && edges > WINDOW_EDGES && ring_time[oldest] >= t_enable_ns) begin
      f_mean = (phase - ring_cycles[oldest]) / ((t_now - ring_time[oldest]) * 1.0e-9);
      if (f_mean - f_target > SETTLED_HZ || f_target - f_mean > SETTLED_HZ)
        settled_since_ns = -1.0;
      else if (settled_since_ns < 0.0)
        settled_since_ns = t_now;
    end

    if (t_now >= stop_us * 1.0e3)
      finish_run();
  end

  // SEQUENCER STATES
  // A cold start given +states= logs the sequencer's state, band and code at enable and at every
  // change. The first row carries the time of enable.
  int          states_file = 0;
  string       states_path;
  logic [13:0] status;
  logic [13:0] last_status = '1;
  assign status = {4'(ctrl.sequencer.state), ctrl_band, ctrl_icp, locked};
  initial begin
    #0.003;
    if (!step_mode && $value$plusargs("states=%s", states_path)) begin
      states_file = $fopen(states_path, "w");
      if (states_file == 0)
        $fatal(1, "lo_loop_model: cannot write %s", states_path);
      $fwrite(states_file, "time state band code locked\n");
    end
  end

  always @(posedge ref_clk) begin
    if (states_file != 0 && running && status != last_status) begin
      $fwrite(states_file, "%.6e %s %0d %0d %0d\n", (last_status == '1 ? t_enable_ns : now_ns()) * 1.0e-9,
              ctrl.sequencer.state.name(), ctrl_band, ctrl_icp, locked);
      last_status = status;
    end
  end

  // TRANSMIT
  // Once the cold start has held within 10 kHz for TX_SETTLE_US, tx_en is written and a PN9 goes
  // out on tx_data, changed just after each tx_strobe. The lead-in is the pattern's own last bits,
  // so the spectrum is that of a repeating PN9, and the tail lets the receive filter see the end.
  localparam int  PN9_BITS     = 511;
  localparam int  TX_LEAD_BITS = 32;
  localparam int  TX_TAIL_BITS = 8;
  localparam int  TX_BITS      = TX_LEAD_BITS + PN9_BITS + TX_TAIL_BITS;
  localparam real TX_SETTLE_US = 50.0;

  bit  tx_pattern [PN9_BITS];
  int  tx_file = 0, samples_file = 0, bits_file = 0;
  bit  transmitting = 1'b0;
  int  tx_sent = 0;
  int  tx_drops = 0;
  real tx_worst_phase_ns = 0.0;
  real tx_last_edge_ns = -1.0;
  real t_tx_ns = -1.0;
  real tx_cold_us = -1.0;
  int  offset_min = 0, offset_max = 0;

  function automatic bit tx_bit(int index);
    return tx_pattern[(index - TX_LEAD_BITS + PN9_BITS) % PN9_BITS];
  endfunction

  initial begin
    logic [8:0] lfsr;
    #0.003;
    if (tx_mode) begin
      lfsr = 9'h1FF;
      foreach (tx_pattern[i]) begin
        tx_pattern[i] = lfsr[0];
        lfsr = {lfsr[4] ^ lfsr[0], lfsr[8:1]};
      end
      tx_file      = $fopen(tx_path, "w");
      samples_file = $fopen(samples_path, "w");
      bits_file    = $fopen(bits_path, "w");
      if (tx_file == 0 || samples_file == 0 || bits_file == 0)
        $fatal(1, "lo_loop_model: cannot write the transmit files");
      $fwrite(tx_file, "time_ns phase\n");
      $fwrite(samples_file, "time_ns shaped offset\n");
      $fwrite(bits_file, "time_ns bit\n");

      wait (running);
      do
        @(posedge ref_clk);
      while (!(locked && settled_since_ns >= 0.0 && now_ns() - settled_since_ns >= TX_SETTLE_US * 1.0e3));
      tx_cold_us = (settled_since_ns - t_enable_ns) / 1.0e3;
      tx_data    = tx_bit(0);
      write_register(3'd0, 16'h000B);  // enable, dither on, tx_en
      repeat (4) @(posedge ref_clk);
      if (!tx_valid)
        $fatal(1, "lo_loop_model: tx_valid did not rise after tx_en at %0.3f us", now_ns() / 1.0e3);
      t_tx_ns      = now_ns();
      transmitting = 1'b1;
    end
  end

  always @(posedge ref_clk) begin
    real t_now;
    real div_ns;
    t_now = now_ns();
    if (transmitting) begin
      $fwrite(tx_file, "%.6f %.6f\n", t_now, cycles + freq * (t_now * 1.0e-9 - edge_time));
      if (tx_last_edge_ns >= 0.0) begin
        div_ns = nearest_divider_edge(tx_last_edge_ns);
        if (div_ns >= 0.0 && (div_ns - tx_last_edge_ns) ** 2 > tx_worst_phase_ns ** 2)
          tx_worst_phase_ns = div_ns - tx_last_edge_ns;
      end
      tx_last_edge_ns = t_now;
    end
  end

  // lo_tx's strobe and sample are read mid-cycle, clear of the edge that moves them.
  always @(negedge ref_clk) begin
    if (transmitting) begin
      if (!tx_valid || !locked)
        tx_drops++;
      if (ctrl.tx.sample) begin
        $fwrite(samples_file, "%.6f %0d %0d\n", now_ns(), ctrl.tx.shaped, ctrl.tx.offset);
        if (int'(ctrl.tx.offset) < offset_min)
          offset_min = int'(ctrl.tx.offset);
        if (int'(ctrl.tx.offset) > offset_max)
          offset_max = int'(ctrl.tx.offset);
      end
      if (tx_strobe) begin
        @(posedge ref_clk);
        $fwrite(bits_file, "%.6f %0d\n", now_ns(), tx_data);
        tx_sent++;
        #1.0;
        if (tx_sent < TX_BITS)
          tx_data = tx_bit(tx_sent);
        else
          finish_run();
      end
    end
  end

  // FIGURES
  task automatic finish_run();
    $fclose(trace);
    if (states_file != 0)
      $fclose(states_file);
    if (tx_mode) begin
      $fclose(tx_file);
      $fclose(samples_file);
      $fclose(bits_file);
    end
    if (step_mode) begin
      $display("vctrl_v = %.4f", vctrl);
      $display("worst_phase_error_ns = %.4f", worst_phase_ns);
      if (worst_phase_ns ** 2 > (T_REF_NS / 2.0) ** 2)
        $fatal(1, "lo_loop_model: phase error passed half a reference period, the loop is not locked");
    end else begin
      if (tx_mode)
        $display("cold_start_us = %.3f", tx_cold_us);
      else if (settled_since_ns >= 0.0)
        $display("cold_start_us = %.3f", (settled_since_ns - t_enable_ns) / 1.0e3);
      $display("band = %0d", ctrl_band);
      $display("code = %0d", ctrl_icp);
      $display("tail = %0d", ctrl_tail);
      $display("cal_fail = %0d", cal_fail);
      $display("locked = %0d", locked);
      $display("vctrl_v = %.4f", vctrl);
      if (!ever_locked)
        $fatal(1, "lo_loop_model: the loop never locked");
      if (tx_mode) begin
        $display("tx_start_us = %.3f", t_tx_ns / 1.0e3);
        $display("tx_bits = %0d", tx_sent);
        $display("tx_drops = %0d", tx_drops);
        $display("tx_worst_phase_error_ns = %.4f", tx_worst_phase_ns);
        $display("tx_offset_min = %0d", offset_min);
        $display("tx_offset_max = %0d", offset_max);
        if (tx_sent != TX_BITS)
          $fatal(1, "lo_loop_model: %0d of %0d bits went out before the run stopped", tx_sent, TX_BITS);
        if (tx_drops != 0)
          $fatal(1, "lo_loop_model: tx_valid or lock fell in %0d cycles of the transmission", tx_drops);
        if (tx_worst_phase_ns ** 2 > (T_REF_NS / 2.0) ** 2)
          $fatal(1, "lo_loop_model: phase error passed half a reference period during the transmission");
      end else if (settled_since_ns < 0.0)
        $fatal(1, "lo_loop_model: the frequency never settled within %0.0f Hz of %0.1f Hz", SETTLED_HZ,
               f_target);
    end
    $finish;
  endtask

endmodule
