// Frequency of the LC oscillator fitted at one corner and band, with its varactor load on vctrl.

`include "constants.vams"
`include "disciplines.vams"

module lo_vco(fout, vctrl);
    inout fout, vctrl;
    electrical fout, vctrl, vgate;

    parameter real f0 = 403.65e6;       // frequency at v0
    parameter real v0 = 0.846;
    parameter real kvco = 12e6 from (0:inf);   // Hz/V at v0
    parameter real k2 = 0;              // Hz/V^2
    parameter real rvar = 1e3 from (0:inf);    // varactor bias path
    parameter real cvar = 1e-15 from (0:inf);  // varactor load on vctrl
    parameter real fbase = 0 from [0:inf);     // frequency at 0 V on fout
    parameter real fscale = 1e9 from (0:inf);  // Hz per volt on fout

    real dv;

    analog begin
        // VARACTOR LOAD
        // The oscillator follows the varactor gate node, not vctrl, so the bias-path lag is kept.
        I(vctrl, vgate) <+ V(vctrl, vgate) / rvar;
        I(vgate) <+ cvar * ddt(V(vgate));

        // FREQUENCY
        // The phase is integrated by the d_osc that reads fout, which places every edge exactly
        // instead of on the next time point of a sampled sine.
        dv = V(vgate) - v0;
        V(fout) <+ (f0 + kvco * dv + k2 * dv * dv - fbase) / fscale;
    end
endmodule
