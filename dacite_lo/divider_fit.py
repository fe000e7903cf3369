from pathlib import Path

import numpy as np

from dacite_lo.divider_post import average_power, clk_to_edge
from dacite_lo.waves import MeasureError, crossings, frequency, read_table, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
RATIO = 13                     # P = 6, S = 1, so the divide-by-3 path is in every period
PERIODS = 4
STEPS_PER_CYCLE = 100
COLUMNS = ["time", "v(clk)", "v(xdiv.pre_out)", "v(div)", "v(vdd_div)", "i(vdiv)"]

DECK = """divider delays for the behavioural fit
.include {header}
.include {netlist}
.include {divider}

* CLOCK THROUGH 1 KOHM AND A DIVBUF-LIKE INVERTER
vdiv vdd_div 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} 0 100p 100p {half:.6g} {period:.6g})
rclk clk_src clk_in 1k
xdrvp clk clk_in vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrvn clk clk_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* DIVIDER AT N = 13 WITH PFD AND MODULATOR LOAD
rp0 p0 0 1k
rp1 p1 vdd_bench 1k
rp2 p2 vdd_bench 1k
rp3 p3 0 1k
rs s vdd_bench 1k
xdiv clk p0 p1 p2 p3 s div vdd_div 0 divider
cdiv div 0 10f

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


def write_deck(header, netlist, freq_hz, folder):
    period = 1.0 / freq_hz
    stop = (RATIO * (PERIODS + 2) + 20) * period
    text = DECK.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                       divider=ROOT / "spice" / "divider.sp", half=0.5 * period - 100e-12,
                       period=period, step=period / STEPS_PER_CYCLE, stop=stop,
                       columns=" ".join(COLUMNS[1:]))
    deck = Path(folder) / "divider_fit.sp"
    deck.write_text(text)
    return deck


def analyse(path):
    """Delays from the clock edge to pre_out and div_out, and the divider's own power."""
    data = read_table(path, COLUMNS)
    time = data["time"]
    level = 0.5 * float(np.median(data["v(vdd_div)"]))
    clk_edges = crossings(time, data["v(clk)"], level)
    pre_edges = crossings(time, data["v(xdiv.pre_out)"], level)
    div_edges = crossings(time, data["v(div)"], level)[1:]
    if len(div_edges) < 3 or len(pre_edges) < 3:
        raise MeasureError(f"{path}: only {len(div_edges)} div_out edges after the first")

    counts = np.diff(np.searchsorted(clk_edges, div_edges))
    if np.any(counts != RATIO):
        raise MeasureError(f"{path}: divider periods of {counts.tolist()} clock cycles, not {RATIO}")

    pre_edges = pre_edges[pre_edges >= div_edges[0]]
    start, stop = div_edges[0], div_edges[-1]
    return {
        "freq_hz": float(frequency(time, data["v(clk)"], level)),
        "clk_to_pre_s": float(np.mean(clk_to_edge(clk_edges, pre_edges))),
        "clk_to_div_s": float(np.mean(clk_to_edge(clk_edges, div_edges))),
        "power_w": average_power(time, data["v(vdd_div)"], data["i(vdiv)"], start, stop),
        "ratio": RATIO,
    }


def measure(header, netlist, freq_hz, folder):
    """Run the divider at one clock frequency through the corner's header and netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(header, netlist, freq_hz, folder)
    run_ngspice(deck, folder)
    return analyse(folder / "fit.txt")
