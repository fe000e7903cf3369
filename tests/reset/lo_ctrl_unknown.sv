// Stand-in for lo_ctrl with 18 unknown output bits, to check the reset testbench.
module lo_ctrl #(
  parameter int TRIM_K = 1676
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        pre_clk,
  input  logic        div_clk,
  input  logic        reg_write,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  input  logic        vlow,
  input  logic        vhigh,
  input  logic        amp_ok,
  output logic        en,
  output logic        cal,
  output logic [3:0]  band,
  output logic [4:0]  icp,
  output logic [3:0]  tail,
  output logic        force_lo,
  output logic        force_mid,
  output logic        force_hi,
  output logic        c1_hold,
  output logic        c1_pre,
  output logic        vwin_en,
  output logic [3:0]  p,
  output logic        s,
  output logic        locked,
  output logic        cal_fail,
  input  logic        tx_data,
  output logic        tx_strobe,
  output logic        tx_valid
);

  logic never_reset;

  // locked and tx_valid come from a flop with no reset, and address 5 reads all Z
  always_ff @(posedge ref_clk)
    never_reset <= never_reset;

  assign reg_rdata = (reg_addr == 3'd5) ? 16'hzzzz : {13'd0, reg_addr};
  assign {en, cal, band, icp, tail, force_lo, force_mid, force_hi, c1_hold, c1_pre, vwin_en, p, s} = '0;
  assign locked    = never_reset;
  assign cal_fail  = 1'b0;
  assign tx_strobe = tx_data;
  assign tx_valid  = never_reset;

endmodule
