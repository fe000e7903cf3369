from pathlib import Path

import numpy as np

from dacite_lo.divider_post import average_power
from dacite_lo.waves import MeasureError, crossings, frequency, read_table, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
RATIO = 13                     # P = 6, S = 1, so the divide-by-3 path is in every period
PRESCALER_CYCLES = 6
PERIODS = 4
STEPS_PER_CYCLE = 100
COLUMNS = ["time", "v(outp)", "v(outn)", "v(clk)", "v(xdiv.pre_out)", "v(div)", "v(vdd_div)", "i(vdiv)"]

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


def last_before(edges, times, label):
    """Index of the last edge before each time."""
    index = np.searchsorted(edges, times, side="left") - 1
    if np.any(index < 0):
        raise MeasureError(f"a {label} edge is missing before the first one it clocks")
    return index


def clocking_edges(osc_edges, clk_edges, pre_edges, div_edges):
    """The oscillator crossing that clocked each div_out edge, traced back stage by stage.

    div_out rises on the pre_out edge that reloads the counter, pre_out on a clk edge and clk on
    an oscillator crossing. Each stage is faster than its own clock, so each step back takes the
    last edge before. Tracing the whole path keeps a delay longer than an oscillator period from
    wrapping onto a later crossing.
    """
    pre = last_before(pre_edges, div_edges, "pre_out")
    clk = last_before(clk_edges, pre_edges[pre], "clk")
    osc = last_before(osc_edges, clk_edges[clk], "oscillator")
    for name, index, cycles in (("clk", clk, RATIO), ("pre_out", pre, PRESCALER_CYCLES),
                                ("oscillator", osc, RATIO)):
        counts = np.diff(index)
        if np.any(counts != cycles):
            raise MeasureError(f"divider periods of {counts.tolist()} {name} cycles, not {cycles}")
    return osc_edges[osc]


def analyse(path):
    """Delay from the oscillator crossing that clocked each div_out edge, and the divider's power.

    The crossing is the one the behavioural divider is clocked by, so the delay covers divbuf,
    the prescaler and the counter.
    """
    data = read_table(path, COLUMNS)
    time = data["time"]
    level = 0.5 * float(np.median(data["v(vdd_div)"]))
    osc_edges = crossings(time, data["v(outp)"] - data["v(outn)"], 0.0)
    clk_edges = crossings(time, data["v(clk)"], level)
    pre_edges = crossings(time, data["v(xdiv.pre_out)"], level)
    div_edges = crossings(time, data["v(div)"], level)[1:]
    if len(div_edges) < 3:
        raise MeasureError(f"{path}: only {len(div_edges)} div_out edges after the first")

    try:
        delays = div_edges - clocking_edges(osc_edges, clk_edges, pre_edges, div_edges)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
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
