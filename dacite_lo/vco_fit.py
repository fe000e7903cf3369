from pathlib import Path

import numpy as np

from dacite_lo.vco_post import RUN_WINDOW, frequency_run, vctrl_load
from dacite_lo.waves import MeasureError, read_table, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
FIT_STEP = 10e-12                           # 200 steps a cycle at 500 MHz
FIT_STOP = 150e-9
KICK_AMPS = 37.5e-3
FIXTURE = ROOT / "tb" / "vco_fixture.sp"


# DECKS
def _check_band(band):
    if not 0 <= band <= 15:
        raise MeasureError(f"band {band} is outside 0..15")


def _check_tail(tail_code):
    if tail_code not in range(16):
        raise MeasureError(f"tail code {tail_code!r} is outside 0..15")


def _head(title, header, netlist, band, vctrl, kick, tail_code):
    """Models, cells and the oscillator bench's own fixture: bias cell, loads and supplies."""
    _check_band(band)
    _check_tail(tail_code)
    return (f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
            f".include {ROOT / 'spice' / 'vco.sp'}\n.include {ROOT / 'tb' / 'coil.sp'}\n"
            f".param band={band} tcode={tail_code} vc={vctrl:.6g} ikick={kick:g} dvstep=0 tstep=200n\n"
            f".include {FIXTURE}\n.options method=trap\n")


def fit_deck(header, netlist, band, vctrl_list, step=FIT_STEP, stop=FIT_STOP, tail_code=15):
    """Deck with one kicked transient for each vctrl, each written to fit_<index>.txt."""
    if not vctrl_list:
        raise MeasureError("no vctrl points")
    runs = []
    for index, vctrl in enumerate(vctrl_list):
        runs.append(f"alterparam vc={vctrl:.6g}\nreset\ntran {step:.4g} {stop:.4g} 0 {step:.4g}\n"
                    f"let vd = v(outp) - v(outn)\nlet vcm = (v(outp) + v(outn)) / 2\n"
                    f"wrdata fit_{index}.txt vd vcm\ndestroy all")
    control = "\n".join(runs)
    return (_head(f"oscillator fit, band {band}", header, netlist, band, vctrl_list[0], KICK_AMPS, tail_code)
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + control + "\n.endc\n.end\n")


def load_deck(header, netlist, band, vctrl, tail_code=15):
    """Deck of the small-signal admittance into the oscillator's vctrl pin, written to vctrl_ac.txt."""
    return (_head(f"oscillator vctrl load, band {band}", header, netlist, band, vctrl, 0, tail_code)
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            "ac dec 20 10k 10meg\nlet yr = real(i(vosc))\nlet yi = imag(i(vosc))\n"
            "wrdata vctrl_ac.txt yr yi\n.endc\n.end\n")


# READING
def read_points(folder, vctrl_list):
    folder = Path(folder).resolve()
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
def measure(header, netlist, band, vctrl_list, folder, tail_code=15):
    """Frequency (Hz) and differential amplitude (V) of one band at each vctrl."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"vco_fit_band{band}.sp"
    deck.write_text(fit_deck(header, netlist, band, list(vctrl_list), tail_code=tail_code))
    run_ngspice(deck, folder)
    frequencies, amplitudes, common = read_points(folder, list(vctrl_list))
    return {"band": band, "vctrl": list(vctrl_list), "frequency_hz": frequencies,
            "amplitude_v": amplitudes, "common_mode_v": common}


def measure_load(header, netlist, band, vctrl, folder, tail_code=15):
    """Capacitance (F) and series resistance (ohm) into vctrl at 100 kHz."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"vco_load_band{band}.sp"
    deck.write_text(load_deck(header, netlist, band, vctrl, tail_code))
    run_ngspice(deck, folder)
    capacitance, resistance = vctrl_load(folder / "vctrl_ac.txt")
    return {"band": band, "vctrl": vctrl, "capacitance_f": capacitance, "resistance_ohm": resistance}
