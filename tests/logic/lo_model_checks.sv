// Known-answer checks of the real-number block models, one block at a time.
`timescale 1ns/1fs
module lo_model_checks;

  int failures = 0;
  int checks = 0;

  function automatic void check(string name, real value, real want, real tolerance);
    bit pass = (value - want) ** 2 <= tolerance ** 2;
    checks++;
    if (!pass)
      failures++;
    $display("check %s = %s (%g, expected %g within %g)", name, pass ? "pass" : "FAIL", value, want, tolerance);
  endfunction

  // $realtime goes through a variable, because Verilator 5.046 truncates it to whole time units
  // inside an expression.
  function automatic real now_ns();
    real t;
    t = $realtime;
    return t;
  endfunction

  // FILTER AND PUMP
  real  pump_current = 0.0, vctrl_fixed = 0.0, preset_v = 0.0;
  real  vctrl, vctrl_slope, vctrl_time, v_c1, cp_current;
  logic force_lo = 0, force_mid = 0, force_hi = 0, c1_hold = 0, c1_pre = 0, preset = 0;
  logic sample = 0, up = 0, dn = 0;
  logic [4:0] code = 5'd16;

  always #0.5 sample = ~sample;

  lo_lpf_model lpf (
    .current (pump_current), .load_r (lo_params::rvar), .load_c (lo_params::cvar),
    .force_lo (force_lo), .force_mid (force_mid), .force_hi (force_hi), .c1_hold (c1_hold), .c1_pre (c1_pre),
    .sample (sample), .preset (preset), .preset_v (preset_v),
    .vctrl (vctrl), .vctrl_slope (vctrl_slope), .vctrl_time (vctrl_time), .v_c1 (v_c1)
  );

  lo_cp_model cp (.up (up), .dn (dn), .code (code), .vctrl (vctrl_fixed), .current (cp_current));

  // OSCILLATOR AND DIVIDER
  logic [3:0] band = 4'd7;
  logic [3:0] p = 4'd6;
  logic       s = 1'b1;
  logic       rst_n = 1'b1;
  logic       vco_clk, pre_clk, div_clk;
  real        freq, cycles, edge_time, load_r, load_c;
  logic [3:0] tail = 4'd15;
  real        amplitude;
  logic       amp_ok;

  lo_vco_model vco (
    .band (band), .vctrl (vctrl_fixed), .vctrl_slope (0.0), .vctrl_time (0.0), .tail (tail),
    .amplitude (amplitude), .amp_ok (amp_ok), .clk (vco_clk),
    .freq (freq), .cycles (cycles), .edge_time (edge_time), .load_r (load_r), .load_c (load_c)
  );

  lo_divider_model divider (.clk (vco_clk), .rst_n (rst_n), .p (p), .s (s), .pre_clk (pre_clk), .div_clk (div_clk));

  // PFD
  logic ref_clk = 0, fb_clk = 0, pfd_up, pfd_dn;
  lo_pfd_model pfd (.ref_clk (ref_clk), .fb_clk (fb_clk), .up (pfd_up), .dn (pfd_dn));

  real t_up_rise, t_up_fall, t_dn_rise, t_dn_fall;
  always @(posedge pfd_up) t_up_rise = now_ns();
  always @(negedge pfd_up) t_up_fall = now_ns();
  always @(posedge pfd_dn) t_dn_rise = now_ns();
  always @(negedge pfd_dn) t_dn_fall = now_ns();

  int  pre_edges = 0;
  real div_times [$];
  int  pre_at_div [$];
  real vco_rise_ns = 0.0;
  always @(posedge pre_clk) pre_edges++;
  always @(posedge div_clk) begin
    div_times.push_back(now_ns());
    pre_at_div.push_back(pre_edges);
  end
  always @(posedge vco_clk)
    if (div_times.size() < 11)
      vco_rise_ns = now_ns();

  initial begin
    string path;
    real   c_total, v0, f_want, cycles0, t0;
    int    wrong;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "lo_model_checks: +params= is missing");
    lo_params::load(path);
    vctrl_fixed = lo_params::vmid;
    #0.0005 rst_n = 1'b0;
    #0.0005 rst_n = 1'b1;

    // charge: 20 uA for 100 ns ends on C1, C2 and the varactor together
    #10;
    preset_v = 0.8;
    preset = 1'b1;
    #1 preset = 1'b0;
    v0 = 0.8;
    pump_current = 20.0e-6;
    #100 pump_current = 0.0;
    #20000;
    c_total = lo_params::c1 + lo_params::c2 + lo_params::cvar;
    check("filter_charge_v", vctrl - v0, 20.0e-6 * 100.0e-9 / c_total, 1.0e-5);
    check("filter_c1_follows_v", v_c1, vctrl, 1.0e-5);
    check("filter_settled_slope_v_per_s", vctrl_slope, 0.0, 1.0);
    check("filter_solution_time_ns", vctrl_time * 1.0e9, now_ns(), 1.0);
    check("vco_load_r", load_r, lo_params::rvar, 1.0e-9);
    check("vco_load_c", load_c, lo_params::cvar, 1.0e-18);

    // C2 alone first: 20 uA for 10 ns with C1 held
    c1_hold = 1'b1;
    v0 = vctrl;
    pump_current = 20.0e-6;
    #10 pump_current = 0.0;
    #2000;
    check("filter_held_c1_step_v", vctrl - v0, 20.0e-6 * 10.0e-9 / (lo_params::c2 + lo_params::cvar), 1.0e-4);
    check("filter_held_c1_kept_v", v_c1, v0, 1.0e-6);

    // force to vlo with C1 held, then C1 precharged to vmid
    force_lo = 1'b1;
    #2000;
    check("filter_forced_vlo", vctrl, lo_params::vlo, 1.0e-4);
    check("filter_forced_c1_kept", v_c1, v0, 1.0e-6);
    c1_pre = 1'b1;
    #5000;
    check("filter_precharge_vmid", v_c1, lo_params::vmid, 1.0e-4);
    force_lo = 1'b0;
    c1_pre   = 1'b0;
    c1_hold  = 1'b0;

    // pump legs and compliance
    up = 1'b1;
    #1 check("pump_up_a", cp_current, lo_params::icp_up[16], 1.0e-9);
    up = 1'b0; dn = 1'b1;
    #1 check("pump_down_a", cp_current, -lo_params::icp_dn[16], 1.0e-9);
    vctrl_fixed = lo_params::cp_low - 0.1;
    #1 check("pump_down_rolled_off_a", cp_current, -0.5 * lo_params::icp_dn[16], 1.0e-9);
    dn = 1'b0; up = 1'b1;
    vctrl_fixed = lo_params::cp_high + 0.1;
    #1 check("pump_up_rolled_off_a", cp_current, 0.5 * lo_params::icp_up[16], 1.0e-9);
    up = 1'b0;

    // oscillator at vmid and beyond the grid, over 10 us
    vctrl_fixed = lo_params::vmid;
    @(posedge vco_clk);
    cycles0 = cycles;
    t0 = now_ns();
    #10000;
    f_want = lo_params::vco_frequency(4'd7, lo_params::vmid);
    check("vco_band7_vmid_hz", (cycles + freq * (now_ns() - edge_time * 1.0e9) * 1.0e-9 - cycles0) / ((now_ns() - t0) * 1.0e-9),
          f_want, 100.0);
    band = 4'd8;
    #10;
    check("vco_band8_lower_hz", freq, lo_params::vco_frequency(4'd8, lo_params::vmid), 1.0);
    check("vco_band_step_sign", real'(freq < f_want), 1.0, 0.0);
    vctrl_fixed = 5.0;
    #10;
    check("vco_flat_beyond_grid_hz", freq, lo_params::vco_f[8][lo_params::vco_points - 1], 1.0);

    // amplitude proportional to the tail current, and the detector against its threshold
    check("vco_amplitude_code15_v", amplitude, lo_params::amplitude, 1.0e-9);
    tail = 4'd10;
    #1 check("vco_amplitude_code10_v", amplitude, lo_params::amplitude * (1.0 - 5.0 * lo_params::tail_step), 1.0e-9);
    tail = 4'd0;
    #1 check("vco_amplitude_code0_v", amplitude, lo_params::amplitude * (1.0 - 15.0 * lo_params::tail_step), 1.0e-9);
    wrong = 0;
    for (int level = 15; level >= 0; level--) begin
      tail = 4'(level);
      #1;
      if (amp_ok != (lo_params::amplitude * (1.0 - real'(15 - level) * lo_params::tail_step)
                     > lo_params::detector_threshold))
        wrong++;
    end
    check("vco_amp_ok_codes_wrong", real'(wrong), 0.0, 0.0);
    tail = 4'd15;

    // divider: N = 2P + S oscillator cycles, P prescaler edges a period, div_out after div_delay
    vctrl_fixed = lo_params::vmid;
    #1000;
    div_times.delete();
    pre_at_div.delete();
    repeat (11) @(posedge div_clk);
    #1;
    check("divider_period_ns", (div_times[10] - div_times[0]) / 10.0,
          13.0e9 / lo_params::vco_frequency(4'd8, lo_params::vmid), 1.0e-3);
    check("divider_prescaler_edges", real'(pre_at_div[10] - pre_at_div[0]), 10.0 * 6.0, 0.0);
    check("divider_delay_ns", div_times[10] - vco_rise_ns, lo_params::div_delay * 1.0e9, 1.0e-4);

    // PFD: fb 5 ns after ref
    #7 ref_clk = 1'b1;
    #5 fb_clk = 1'b1;
    #20 ref_clk = 1'b0;
    fb_clk = 1'b0;
    check("pfd_up_width_ns", t_up_fall - t_up_rise, 5.0 + lo_params::pfd_reset * 1.0e9, 1.0e-4);
    check("pfd_dn_width_ns", t_dn_fall - t_dn_rise, lo_params::pfd_reset * 1.0e9, 1.0e-4);

    $display("case models checks = %0d", checks);
    $display("case models failures = %0d", failures);
    $finish;
  end

endmodule
