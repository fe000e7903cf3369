// Real-number model of the charge pump with its compliance roll-off.
`timescale 1ns/1fs
module lo_cp_model (
  input  logic       up,
  input  logic       dn,
  input  logic [4:0] code,
  input  real        vctrl,
  output real        current   // A, into vctrl
);

  localparam real ROLL_OFF = 0.2;  // V beyond each compliance edge

  function automatic real clip(real x);
    return x < 0.0 ? 0.0 : x > 1.0 ? 1.0 : x;
  endfunction

  real up_share, dn_share;

  // The source leg loses headroom above cp_high and the sink leg below cp_low.
  always_comb begin
    up_share = clip((lo_params::cp_high + ROLL_OFF - vctrl) / ROLL_OFF);
    dn_share = clip((vctrl - lo_params::cp_low + ROLL_OFF) / ROLL_OFF);
    current  = (up ? lo_params::icp_up[code] * up_share : 0.0)
             - (dn ? lo_params::icp_dn[code] * dn_share : 0.0);
  end

endmodule
