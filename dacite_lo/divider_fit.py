from pathlib import Path

import numpy as np

from dacite_lo.divider_post import average_power, clk_to_edge
from dacite_lo.waves import MeasureError, crossings, frequency, read_table, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
RATIO = 13                     # P = 6, S = 1, so the divide-by-3 path is in every period
PERIODS = 4
STEPS_PER_CYCLE = 100
COLUMNS = ["time", "v(outp)", "v(outn)", "v(clk)", "v(div)", "v(vdd_div)", "i(vdiv)"]

DECK = """divider delay from the oscillator crossing to div_out, for the behavioural fit
.include {header}
.include {netlist}
.include {divider}
.include {fixture}

* SUPPLIES
vdiv vdd_div 0 {{vdd}}
vdivbuf vdd_divbuf 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}

* CLOCK THROUGH DIVBUF
xdrive outp outn clk vdd_divbuf 0 divider_drive freq={freq:.6e} vtank={vtank:.4g} vcm={vcm:.4g}

* DIVIDER AT N = 13 WITH PFD AND MODULATOR LOAD
rp0 p0 0 1k
rp1 p1 vdd_bench 1k
rp2 p2 vdd_bench 1k
rp3 p3 0 1k
rs s vdd_bench 1k
xdiv clk p0 p1 p2 p3 s div vdd_div 0 divider
cdiv div 0 15f $ wire estimate of div_out

.options method=trap
.control
set num_threads=1
tran {step:.4g} {stop:.4g} 0 {step:.4g}
set wr_singlescale
set wr_vecnames
wrdata fit.txt {columns}
.endc
.end
"""


def write_deck(header, netlist, freq_hz, vtank, vcm, folder):
    period = 1.0 / freq_hz
    stop = (RATIO * (PERIODS + 2) + 20) * period
    text = DECK.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                       divider=ROOT / "spice" / "divider.sp", fixture=ROOT / "tb" / "divider_fixture.sp",
                       freq=freq_hz, vtank=vtank, vcm=vcm, step=period / STEPS_PER_CYCLE, stop=stop,
                       columns=" ".join(COLUMNS[1:]))
    deck = Path(folder) / "divider_fit.sp"
    deck.write_text(text)
    return deck


def analyse(path):
    """Delay from the oscillator's differential crossing to div_out, and the divider's own power.

    The crossing is the one the behavioural divider is clocked by, so the delay covers divbuf,
    the prescaler and the counter.
    """
    data = read_table(path, COLUMNS)
    time = data["time"]
    level = 0.5 * float(np.median(data["v(vdd_div)"]))
    osc_edges = crossings(time, data["v(outp)"] - data["v(outn)"], 0.0)
    clk_edges = crossings(time, data["v(clk)"], level)
    div_edges = crossings(time, data["v(div)"], level)[1:]
    if len(div_edges) < 3:
        raise MeasureError(f"{path}: only {len(div_edges)} div_out edges after the first")

    counts = np.diff(np.searchsorted(osc_edges, div_edges))
    if np.any(counts != RATIO):
        raise MeasureError(f"{path}: divider periods of {counts.tolist()} oscillator cycles, not {RATIO}")
    clk_counts = np.diff(np.searchsorted(clk_edges, div_edges))
    if np.any(clk_counts != RATIO):
        raise MeasureError(f"{path}: divider periods of {clk_counts.tolist()} clk cycles, not {RATIO}")

    delays = clk_to_edge(osc_edges, div_edges)
    period = 1 / float(frequency(time, data["v(outp)"] - data["v(outn)"], 0.0))
    if np.ptp(delays) > 0.1 * period:
        raise MeasureError(f"{path}: oscillator to div_out delay spreads by {np.ptp(delays) * 1e12:.0f} ps")
    start, stop = div_edges[0], div_edges[-1]
    return {
        "freq_hz": 1 / period,
        "osc_to_div_s": float(np.mean(delays)),
        "power_w": average_power(time, data["v(vdd_div)"], data["i(vdiv)"], start, stop),
        "ratio": RATIO,
    }


def measure(header, netlist, freq_hz, vtank, vcm, folder):
    """Run the divider behind divbuf at one oscillator frequency and amplitude."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(header, netlist, freq_hz, vtank, vcm, folder)
    run_ngspice(deck, folder)
    return analyse(folder / "fit.txt")
