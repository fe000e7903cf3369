// Phase-domain LC oscillator fitted to the transistor oscillator at one corner and band.

`include "constants.vams"
`include "disciplines.vams"

module lo_vco(outp, outn, vctrl);
    inout outp, outn, vctrl;
    electrical outp, outn, vctrl, vgate;

    parameter real f0 = 403.65e6;       // frequency at v0
    parameter real v0 = 0.846;
    parameter real kvco = 12e6 from (0:inf);   // Hz/V at v0
    parameter real k2 = 0;              // Hz/V^2
    parameter real amp = 0.45 from (0:inf);    // peak of each output
    parameter real vcm = 0.9;
    parameter real phase0 = 0;          // start phase in cycles
    parameter real rvar = 1e3 from (0:inf);    // varactor bias path
    parameter real cvar = 1e-15 from (0:inf);  // varactor load on vctrl
    parameter real rout = 50 from (0:inf);

    real dv, freq, cycles;

    analog begin
        // VARACTOR LOAD
        // The oscillator follows the varactor gate node, not vctrl, so the bias-path lag is kept.
        I(vctrl, vgate) <+ V(vctrl, vgate) / rvar;
        I(vgate) <+ cvar * ddt(V(vgate));

        // PHASE
        dv = V(vgate) - v0;
        freq = f0 + kvco * dv + k2 * dv * dv;
        cycles = idt(freq, phase0);

        // OUTPUTS
        I(outp) <+ (V(outp) - vcm - amp * sin(`M_TWO_PI * cycles)) / rout;
        I(outn) <+ (V(outn) - vcm + amp * sin(`M_TWO_PI * cycles)) / rout;
    end
endmodule
