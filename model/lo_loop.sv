// Real-number models of the analog blocks, wired as the loop around the logic.
`timescale 1ns/1fs
module lo_loop (
  input  logic       ref_clk,
  input  logic       rst_n,       // divider counters
  input  logic [3:0] band,
  input  logic [4:0] icp,
  input  logic [3:0] tail,
  input  logic       force_lo,
  input  logic       force_mid,
  input  logic       force_hi,
  input  logic       c1_hold,
  input  logic       c1_pre,
  input  logic       vwin_en,
  input  logic [3:0] p,
  input  logic       s,
  input  logic       preset,      // every capacitor to preset_v
  input  real        preset_v,
  output logic       vco_clk,
  output logic       pre_clk,
  output logic       div_clk,
  output logic       vlow,
  output logic       vhigh,
  output logic       amp_ok,
  output real        amplitude,
  output real        vctrl,
  output real        v_c1,
  output real        freq,
  output real        cycles,      // oscillator phase at its last edge
  output real        edge_time    // s
);

  logic up, dn;
  real  current;
  real  load_r, load_c;
  real  vctrl_slope, vctrl_time;

  lo_vco_model vco (
    .band        (band),
    .vctrl       (vctrl),
    .vctrl_slope (vctrl_slope),
    .vctrl_time  (vctrl_time),
    .tail        (tail),
    .amplitude   (amplitude),
    .amp_ok      (amp_ok),
    .clk         (vco_clk),
    .freq        (freq),
    .cycles      (cycles),
    .edge_time   (edge_time),
    .load_r      (load_r),
    .load_c      (load_c)
  );

  lo_divider_model divider (
    .clk     (vco_clk),
    .rst_n   (rst_n),
    .p       (p),
    .s       (s),
    .pre_clk (pre_clk),
    .div_clk (div_clk)
  );

  lo_pfd_model pfd (
    .ref_clk (ref_clk),
    .fb_clk  (div_clk),
    .up      (up),
    .dn      (dn)
  );

  lo_cp_model cp (
    .up      (up),
    .dn      (dn),
    .code    (icp),
    .vctrl   (vctrl),
    .current (current)
  );

  lo_lpf_model lpf (
    .current     (current),
    .load_r      (load_r),
    .load_c      (load_c),
    .force_lo    (force_lo),
    .force_mid   (force_mid),
    .force_hi    (force_hi),
    .c1_hold     (c1_hold),
    .c1_pre      (c1_pre),
    .sample      (vco_clk),
    .preset      (preset),
    .preset_v    (preset_v),
    .vctrl       (vctrl),
    .vctrl_slope (vctrl_slope),
    .vctrl_time  (vctrl_time),
    .v_c1        (v_c1)
  );

  lo_vwin_model vwin (
    .en    (vwin_en),
    .vctrl (vctrl),
    .vlow  (vlow),
    .vhigh (vhigh)
  );

endmodule
