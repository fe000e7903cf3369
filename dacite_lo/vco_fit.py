from pathlib import Path

import numpy as np

from dacite_lo.vco_post import RUN_WINDOW, frequency_run, vctrl_load
from dacite_lo.waves import MeasureError, read_table, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
VVAR_FRACTION = 0.8333
FIT_STEP = 10e-12                           # 200 steps a cycle at 500 MHz
FIT_STOP = 150e-9
KICK_AMPS = 37.5e-3

# The fixture matches tb/vco.sp: replica tail bias, vvar from a source, buffers with their loads.
FIXTURE = """\
.param vc=0.846 ikick={kick:g}
vcore vdd_vco 0 {{vdd}}
vlobuf vdd_lobuf 0 {{vdd}}
vdivbuf vdd_divbuf 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}
ibias vtail 0 50u
xref vtail vtail vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
vvar vvar 0 {{{vvar:g}*vdd}}
vvc vctrl 0 dc {{vc}} ac 1
{bands}
xvco outp outn vctrl vvar vtail band0 band1 band2 band3 vdd_vco 0 vco
xcoil outp outn coil
xlobuf outp outn lo_p lo_n vdd_lobuf 0 lobuf
xdivbuf outp outn clk vdd_divbuf 0 divbuf
clo_p lo_p 0 200f
clo_n lo_n 0 200f
xpre_p pre clk vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpre_n pre clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
cpre pre 0 5f
ikick outp outn pulse(0 {{ikick}} 1n 20p 20p 60p 1)
.options method=trap
"""


# DECKS
def band_sources(band):
    if not 0 <= band <= 15:
        raise MeasureError(f"band {band} is outside 0..15")
    lines = []
    for bit in range(4):
        level = "{vdd}" if (band >> bit) & 1 else "0"
        lines.append(f"vb{bit} bs{bit} 0 {level}")
        lines.append(f"rb{bit} bs{bit} band{bit} 1k")
    return "\n".join(lines)


def _head(title, header, netlist, band):
    return (f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
            f".include {ROOT / 'spice' / 'vco.sp'}\n.include {ROOT / 'tb' / 'coil.sp'}\n"
            + FIXTURE.format(kick=KICK_AMPS, vvar=VVAR_FRACTION, bands=band_sources(band)))


def fit_deck(header, netlist, band, vctrl_list, step=FIT_STEP, stop=FIT_STOP):
    """Deck with one kicked transient for each vctrl, each written to fit_<index>.txt."""
    if not vctrl_list:
        raise MeasureError("no vctrl points")
    runs = []
    for index, vctrl in enumerate(vctrl_list):
        runs.append(f"alterparam vc={vctrl:.6g}\nreset\ntran {step:.4g} {stop:.4g} 0 {step:.4g}\n"
                    f"let vd = v(outp) - v(outn)\nlet vcm = (v(outp) + v(outn)) / 2\n"
                    f"wrdata fit_{index}.txt vd vcm\ndestroy all")
    control = "\n".join(runs)
    return (_head(f"oscillator fit, band {band}", header, netlist, band)
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + control + "\n.endc\n.end\n")


def load_deck(header, netlist, band, vctrl):
    """Deck of the small-signal admittance into vctrl, written to vctrl_ac.txt."""
    return (_head(f"oscillator vctrl load, band {band}", header, netlist, band)
            + f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"alterparam vc={vctrl:.6g}\nalterparam ikick=0\nreset\nac dec 20 10k 10meg\n"
            "let yr = real(-i(vvc))\nlet yi = imag(-i(vvc))\nwrdata vctrl_ac.txt yr yi\n.endc\n.end\n")


# READING
def read_points(folder, vctrl_list):
    folder = Path(folder)
    frequencies, amplitudes, common = [], [], []
    for index in range(len(vctrl_list)):
        path = folder / f"fit_{index}.txt"
        hertz, amplitude = frequency_run(path)
        table = read_table(path, ["time", "vcm"])
        last = table["time"] >= table["time"][-1] - RUN_WINDOW
        frequencies.append(hertz)
        amplitudes.append(amplitude)
        common.append(float(np.mean(table["vcm"][last])))
    return frequencies, amplitudes, common


# MEASUREMENTS
def measure(header, netlist, band, vctrl_list, folder):
    """Frequency (Hz) and differential amplitude (V) of one band at each vctrl."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"vco_fit_band{band}.sp"
    deck.write_text(fit_deck(header, netlist, band, list(vctrl_list)))
    run_ngspice(deck, folder)
    frequencies, amplitudes, common = read_points(folder, list(vctrl_list))
    return {"band": band, "vctrl": list(vctrl_list), "frequency_hz": frequencies,
            "amplitude_v": amplitudes, "common_mode_v": common}


def measure_load(header, netlist, band, vctrl, folder):
    """Capacitance (F) and series resistance (ohm) into vctrl at 100 kHz."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"vco_load_band{band}.sp"
    deck.write_text(load_deck(header, netlist, band, vctrl))
    run_ngspice(deck, folder)
    capacitance, resistance = vctrl_load(folder / "vctrl_ac.txt")
    return {"band": band, "vctrl": vctrl, "capacitance_f": capacitance, "resistance_ohm": resistance}
