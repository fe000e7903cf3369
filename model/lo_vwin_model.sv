// Real-number model of the window comparator on vctrl.
`timescale 1ns/1fs
module lo_vwin_model (
  input  logic en,
  input  real  vctrl,
  output logic vlow,
  output logic vhigh
);

  always_comb begin
    vlow  = en && vctrl < lo_params::vwin_low;
    vhigh = en && vctrl > lo_params::vwin_high;
  end

endmodule
