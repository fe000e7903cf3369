# dacite-lo

dacite-lo is a fractional-N charge-pump frequency synthesizer IP on SKY130 for the MICS transceiver of
an implantable device. It makes the ten 300 kHz channels from 402.15 to 404.85 MHz out of a 32 MHz
reference, from 1.8 V ±5 % between −20 and 85 °C. A third-order feedforward delta-sigma modulator
with a 3-bit quantizer dithers a pulse-swallow divider between 9 and 16, so the average ratio is
12.567 to 12.652. The oscillator is a complementary LC core with a 4-bit MIM bank and a pfet
inversion-mode varactor, tuned over 372 to 435 MHz at the typical corner.

```
 ref ──►┌─────┐ up,dn ┌────┐      ┌─────┐ vctrl ┌───────────────────────┐ outp,outn ┌───────┐
        │ pfd ├──────►│ cp ├─────►│ lpf ├──────►│ vco_core+bank+varactor├──────────►│ lobuf ├─► lo_p, lo_n
 fb ───►│     │       └─▲──┘      └─────┘   │   └───────────┬───────────┘  (coil    └───────┘  200 fF each
        └─────┘      icp[4:0]               └─► vwin ─► vlow, vhigh        outside)
           ▲                                            ▼ divbuf
           │ div_out ┌──────────┐ p[3:0], s ┌────────┐  clk ┌───────────┐
           └─────────┤ pcounter │◄──────────┤ lo_dsm │      │ prescaler │ 2/3 TSPC, mc retimed
                     │          │◄──────────────────────────┤           │
                     └──────────┘  pre_out  └────────┘      └───────────┘
 bias: iref, vtail, vvar, vlo, vmid, vhi
```

## Results

RESULTS_TABLE

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, OpenVAF, Verilator, Python 3 with numpy,
scipy, matplotlib and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command
of this workplace. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`.

## Use

On a fresh machine, `bash .ci/run` installs the Python packages and runs the whole check. After that:

| command | what it does |
|---|---|
| `make loop` | the loop bench at the typical corner (band search, fits, settling run, ten-cycle transistor runs) |
| `make test` | unit tests, the lo_dsm bench and the short ngspice tests |
| `make check` | `make test`, then `signoff run signoff/dacite_lo.toml` |

The test command is `make check`. CI runs it through `.ci/run`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the assemblies `vco.sp` and `top.sp` |
| `rtl/` | lo_dsm, its channel table and the d_cosim wrappers |
| `va/` | the Verilog-A oscillator of the settling run |
| `tb/` | ngspice testbenches (vco, pfdcp, divider, d_cosim smoke test) and the coil |
| `dacite_lo/` | measurement code and the loop script |
| `tests/` | unit tests and the lo_dsm Verilator bench |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review and the failure log |
