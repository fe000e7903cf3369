// Real-number model of the LC oscillator, its bank and its varactor load on vctrl.
`timescale 1ns/1fs
module lo_vco_model (
  input  logic [3:0] band,
  input  real        vctrl,
  input  real        vctrl_slope,  // V/s, from the filter's last solution
  input  real        vctrl_time,   // s, time of that solution
  input  logic [3:0] tail,
  output real        amplitude,    // V, differential peak
  output logic       amp_ok,
  output logic       clk,
  output real        freq,         // Hz
  output real        cycles,       // accumulated phase in cycles at the last edge
  output real        edge_time,    // s, time of the last edge
  output real        load_r,       // varactor load on vctrl, series R
  output real        load_c        // and C
);

  localparam real START_NS = 1.0;

  // $realtime goes through a variable, because Verilator 5.046 truncates it to whole time units
  // inside an expression.
  function automatic real now_ns();
    real t;
    t = $realtime;
    return t;
  endfunction

  real t_edge;  // s
  real t_next;
  real half;

  function automatic real frequency_at(real t);
    return lo_params::vco_frequency(band, vctrl + vctrl_slope * (t - vctrl_time));
  endfunction

  // AMPLITUDE
  // The detector follows the tail code and the band at once. The frequency does not depend on the code.
  initial begin
    amplitude = 0.0;
    amp_ok    = 1'b0;
    wait (lo_params::loaded);
    amplitude = lo_params::band_amplitude(band, tail);
    amp_ok    = amplitude > lo_params::detector_threshold;
  end

  always @(tail or band)
    if (lo_params::loaded) begin
      amplitude = lo_params::band_amplitude(band, tail);
      amp_ok    = amplitude > lo_params::detector_threshold;
    end

  // PHASE ACCUMULATOR
  // Every half cycle adds half a cycle of phase at the frequency of the middle of that half cycle,
  // extrapolated from the filter's last solution. Edge times are kept in real seconds and each delay
  // is taken from the present time, so the 1 fs rounding never accumulates.
  initial begin
    clk       = 1'b0;
    cycles    = 0.0;
    freq      = 0.0;
    edge_time = 0.0;
    t_edge    = START_NS * 1.0e-9;
    load_r    = 1.0e30;             // no load until the parameters are read
    load_c    = 1.0e-30;
    wait (lo_params::loaded);
    load_r = lo_params::rvar;
    load_c = lo_params::cvar;
    #(START_NS - now_ns());
    edge_time = t_edge;
    clk       = 1'b1;
    forever begin
      half   = 0.5 / frequency_at(t_edge);
      freq   = frequency_at(t_edge + 0.5 * half);
      half   = 0.5 / freq;
      t_next = t_edge + half;
      #((t_next - now_ns() * 1.0e-9) * 1.0e9);
      t_edge    = t_next;
      edge_time = t_edge;
      cycles    = cycles + 0.5;
      clk       = ~clk;
    end
  end

endmodule
