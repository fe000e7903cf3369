import argparse
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import flow_report
from . import loopdecks as decks
from . import model
from .lockcheck import (counted_ratios, mean_power, model_error_pct, paired_phase_errors, phase_bound,
                        read_sequence, sequence_errors, settle_time)
from .waves import MeasureError, crossings, emit, read_table, run_ngspice

PLAN_FILTER = {"icp": 20e-6, "r1": 45.5e3, "c1": 102e-12, "c2": 7.9e-12}
C2_DRAWN = 6.3e-12                  # the transistor filter's C2, before the varactor's load
PHASE_STEP = 3e-9
STEP_CYCLES = 32                    # reference cycles from the start in lock to the step
MODEL_STEP_AT = 1e-6                # the real-number loop's step, 32 cycles after its start in lock
SETTLE_WINDOW = 16
SETTLE_TAIL = 64
SPAN_MARGIN = 1.25

# d_osc places every oscillator edge from its integrated phase, and its rectangle rule loses
# (df/dt) h^2 / 2 of a cycle a step. Between pump pulses df/dt stays below about 3e11 Hz/s (a
# 3 ns pulse's 7.6 mV on C2 shared into C1 over R1 C2 = 330 ns), which at 4 ns is 2.4e-6 of a
# cycle or 6 fs a step, far below the 150 ps that 5 % of the step allows. Pulses and edges get
# short steps from the breakpoints of the reference and the bridges, and from the PFD and pump
# themselves. At 1 ns a fifth of the run's points were spent at the limit between edges.
SETTLE_MAX_STEP = 4e-9

# At tt reltol 3e-3 took a third fewer Newton iterations than 1e-3, moved vctrl by 0.21 mV and the
# fb edges by 20 ps at most, and left settle_us and model_error_pct unchanged to four digits.
SETTLE_RELTOL = 3e-3


# MODULATOR SEQUENCE
def dsm_sequence(folder, cycles, channel=decks.CHANNEL, dither=1):
    """lo_dsm's ratios from reset, from the Verilator build of the RTL, as a list."""
    program = decks.ROOT / "build" / "dsm" / "lo_dsm_sequence"
    if not program.is_file():
        raise MeasureError(f"{program} is not built (make build)")
    path = Path(folder) / f"sequence_ch{channel}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([str(program), str(channel), str(dither), str(cycles), str(path)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"lo_dsm_sequence failed: {result.stderr.strip()}")
    return read_sequence(path, cycles + 1)


def dsm_tx_sequence(folder, cycles, step_edge, offset, channel=decks.CHANNEL, dither=1):
    """The same with the fraction offset through lo_preemph from divider edge step_edge on."""
    program = decks.ROOT / "build" / "dsm" / "lo_dsm_tx_sequence"
    if not program.is_file():
        raise MeasureError(f"{program} is not built (make build)")
    path = Path(folder) / f"sequence_tx_ch{channel}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([str(program), str(channel), str(dither), str(cycles), str(path), str(offset),
                             str(step_edge)], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"lo_dsm_tx_sequence failed: {result.stderr.strip()}")
    return read_sequence(path, cycles + 1)


def mean_ratio(channel=decks.CHANNEL):
    return decks.channel_hz(channel) / decks.F_REF


def channel_fraction(channel=decks.CHANNEL):
    """lo_channel_pkg's fraction of 2^20 for the channel."""
    return round((decks.channel_hz(channel) / decks.F_REF - 12) * FRACTION_SCALE)


# SETTLING RUN
def loop_response(icp, r1, c1, c2, kvco, f_vco, cycles, substeps=16):
    """Normalised phase error after a unit step, at each reference edge, of the averaged linear loop."""
    t_ref = decks.T_REF
    dt = t_ref / substeps

    def slope(state):
        v1, v2, error = state
        current = icp * error / t_ref
        through_r1 = (v2 - v1) / r1
        return np.array([through_r1 / c1, (current - through_r1) / c2, -kvco * v2 / f_vco])

    state = np.array([0.0, 0.0, 1.0])
    response = np.empty(cycles)
    for cycle in range(cycles):
        response[cycle] = state[2]
        for _ in range(substeps):
            k1 = slope(state)
            k2 = slope(state + dt / 2 * k1)
            k3 = slope(state + dt / 2 * k2)
            k4 = slope(state + dt * k3)
            state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return response


def settle_cycles(icp, r1, c1, c2, kvco, f_vco, margin=SPAN_MARGIN, longest=2000):
    """Reference cycles to run after the step: the linear loop's settling time with margin, and the tail."""
    response = loop_response(icp, r1, c1, c2, kvco, f_vco, longest)
    times = np.arange(longest) * decks.T_REF
    predicted = settle_time(times, response, 0.0, SETTLE_WINDOW, tail_min=SETTLE_TAIL)
    return int(math.ceil(margin * predicted / decks.T_REF)) + SETTLE_WINDOW + SETTLE_TAIL, predicted


def settle_response(base, stepped, vdd, step_at, step, bound):
    """Phase error caused by the step, normalised to 1 at the step, from the two runs' tables.

    A run pair is refused when its reference edges do not move by the step within 1 %, when the
    response at the first stepped edge is outside 0.9 to 1.1, or when the unstepped run's phase
    error leaves bound before the step.
    """
    if step == 0:
        raise MeasureError("the settling run has no phase step")
    edges = []
    for table in (base, stepped):
        ref = crossings(table["time"], table["v(ref)"], vdd / 2)
        div = crossings(table["time"], table["v(fb)"], vdd / 2)
        edges.append((ref, div))
    (ref_base, div_base), (ref_step, div_step) = edges
    count = min(len(ref_base), len(ref_step), len(div_base), len(div_step))
    before = ref_base[:count] < step_at
    if np.count_nonzero(before) < 2 or np.count_nonzero(~before) < SETTLE_WINDOW + SETTLE_TAIL:
        raise MeasureError(f"{np.count_nonzero(before)} reference edges before the step and "
                           f"{np.count_nonzero(~before)} after it")

    moved = ref_step[:count] - ref_base[:count]
    if np.max(np.abs(moved[before])) > 0.01 * abs(step):
        raise MeasureError("the runs' reference edges differ before the step")
    if np.max(np.abs(moved[~before] - step)) > 0.01 * abs(step):
        raise MeasureError(f"the reference edges after the step moved by {np.min(moved[~before]):.3g} "
                           f"to {np.max(moved[~before]):.3g} s, not {step:.3g} s")

    error_base = paired_phase_errors(ref_base, div_base, count)
    error_step = paired_phase_errors(ref_step, div_step, count)
    worst = float(np.max(np.abs(error_base[before])))
    if worst > bound:
        raise MeasureError(f"the unstepped run's phase error reaches {worst * 1e9:.3g} ns before the "
                           f"step, beyond {bound * 1e9:.3g} ns")
    response = (error_step - error_base) / (-step)
    first = response[np.argmax(~before)]
    if not 0.9 <= first <= 1.1:
        raise MeasureError(f"normalised response {first:.3g} at the first stepped edge, not 0.9 to 1.1")
    return ref_base[:count], response, error_base


def inverter_delay(table, vdd):
    """Mean delay from fb_b falling to fb rising, the counter's output inverter in the settling run."""
    falls = crossings(table["time"], table["v(fb_b)"], vdd / 2, rising=False)
    rises = crossings(table["time"], table["v(fb)"], vdd / 2)
    if len(rises) == 0:
        raise MeasureError("the output inverter made no rising edge")
    index = np.searchsorted(falls, rises) - 1
    if np.any(index < 0):
        raise MeasureError("fb rose with no fall of fb_b before it")
    delays = rises - falls[index]
    if np.any(delays > 1e-9):
        raise MeasureError(f"the output inverter takes {np.max(delays) * 1e9:.3g} ns, beyond 1 ns")
    return float(np.mean(delays))


def phase_span(fit, transistors, filter_values=PLAN_FILTER, icp_code=decks.ICP_CODE):
    """Reference cycles of the phase-step run from its start in lock, and the linear loop's settling."""
    c2 = filter_values["c2"] if "lpf" not in transistors else C2_DRAWN
    after, predicted = settle_cycles(filter_values["icp"] * icp_code / decks.ICP_CODE,
                                     filter_values["r1"], filter_values["c1"], c2 + fit["cvar"],
                                     fit["kvco"], fit["f0"])
    return STEP_CYCLES + after, predicted


def settling_run(folder, header, netlist, vdd, fit, divider_delay, transistors, c1_node,
                 filter_values=PLAN_FILTER, icp_code=decks.ICP_CODE, jobs=2, reltol=None, tx=None):
    """The phase-step run pair. With tx (edge, cycles), the unstepped run goes on past the stepped
    run's end with a fraction step of TX_STEP_LSB through the pre-emphasis from divider edge edge,
    for cycles more reference cycles."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # probe for the first divider edge, with no reference edge yet
    probe = folder / "settle_probe.sp"
    probe.write_text(decks.settle_deck(header, netlist, vdd, fit, divider_delay, transistors, "dc 0",
                                       fit["vlock"], 80e-9, "settle_probe.txt", c1_node, filter_values,
                                       icp_code, max_step=SETTLE_MAX_STEP, reltol=reltol))
    run_ngspice(probe, folder)
    names = ["time", "v(fb)"] + (["v(fb_b)"] if header else [])
    table = read_table(folder / "settle_probe.txt", names)
    edges = crossings(table["time"], table["v(fb)"], vdd / 2)
    if len(edges) == 0:
        raise MeasureError("the divider made no edge in the settling probe run")

    # The runs take the inverter's own delay off the behavioural divider's, so the first edge
    # comes earlier by as much.
    inverter = inverter_delay(table, vdd) if header else 0.0
    t_first = edges[0] - inverter

    # span from the linear loop with the fitted gain
    cycles, predicted = phase_span(fit, transistors, filter_values, icp_code)
    step_at = t_first + (STEP_CYCLES - 0.5) * decks.T_REF
    tstop = t_first + (cycles - 0.5) * decks.T_REF
    base_cycles, offset = cycles, None
    if tx is None:
        sequence = dsm_sequence(folder, cycles)
    else:
        tx_edge, tx_cycles = tx
        if tx_edge < cycles:
            raise MeasureError(f"the fraction step at divider edge {tx_edge} comes before the phase "
                               f"step's span of {cycles} cycles ends")
        base_cycles = tx_edge + tx_cycles
        offset = (t_first + (tx_edge - 0.5) * decks.T_REF, TX_STEP_LSB)
        sequence = dsm_tx_sequence(folder, base_cycles, tx_edge, TX_STEP_LSB)
    bound = phase_bound(sequence[:STEP_CYCLES], mean_ratio(), 1 / fit["f0"], OFFSET)

    # base and stepped runs, the reference crossing vdd/2 at the first divider edge
    runs = {}
    plans = (("base", 0.0, base_cycles, offset), ("step", PHASE_STEP, cycles, None))
    for name, step, run_cycles, run_offset in plans:
        reference = decks.reference_pwl(vdd, t_first - decks.EDGE / 2, run_cycles, step_at, step)
        text = decks.settle_deck(header, netlist, vdd, fit, divider_delay, transistors, reference,
                                 fit["vlock"], t_first + (run_cycles - 0.5) * decks.T_REF,
                                 f"settle_{name}.txt", c1_node, filter_values, icp_code,
                                 max_step=SETTLE_MAX_STEP, inverter_delay=inverter, reltol=reltol,
                                 offset=run_offset)
        deck = folder / f"settle_{name}.sp"
        deck.write_text(text)
        runs[name] = deck
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda deck: run_ngspice(deck, folder), runs.values()))
    names = ["time", "v(ref)", "v(fb)", "v(vctrl)"]
    tables = {name: read_table(folder / f"settle_{name}.txt", names + (["v(fout)"] if run_offset else []))
              for name, _, _, run_offset in plans}
    times, response, base_error = settle_response(tables["base"], tables["step"], vdd, step_at,
                                                  PHASE_STEP, bound)
    settle = settle_time(times, response, step_at, SETTLE_WINDOW, tail_min=SETTLE_TAIL)
    result = {"settle_s": settle, "predicted_s": predicted, "times": times, "response": response,
              "inverter_s": inverter,
              "base_error": base_error, "step_at": step_at, "stop": tstop, "bound": bound,
              "vctrl": tables["base"]["v(vctrl)"], "time": tables["base"]["time"]}
    if offset is not None:
        try:
            result["tx"] = settled_tx_response(tables["base"], vdd, sequence, offset[0], tx_edge)
            result["tx"]["stop"] = t_first + (base_cycles - 0.5) * decks.T_REF
        except MeasureError as error:
            print(f"loop: settling run's frequency step: {error}", file=sys.stderr)
    (folder / "settle.json").write_text(json.dumps(
        {"step_at": step_at, "step": PHASE_STEP, "bound": bound, "stop": tstop, "settle_s": settle,
         "inverter_s": inverter, "transistors": sorted(transistors),
         "tx_step_at": None if offset is None else offset[0], "tx_stop": result.get("tx", {}).get("stop")},
        indent=1))
    return result


# TRANSMIT STEP
TX_STEP_LSB = 1638                  # 49.988 kHz, the GFSK peak deviation
TX_SAMPLE_CYCLES = 20               # lo_tx's 1.6 MS/s, and the frequency window
TX_LEAD = 2 * TX_SAMPLE_CYCLES      # compared windows that end before the step
TX_LEVEL = 0.1                      # baseline and settled level, of the step
TX_LONGEST = 1280                   # model cycles after the step
TX_CORNERS = ("tt",)
PERIOD_TOLERANCE = 0.25             # oscillator cycles
FRACTION_SCALE = 2 ** 20


def tx_step_edge(cycles):
    """The first divider edge from cycles on at which the modulator's harness takes a sample."""
    return cycles + (-(cycles + 1)) % TX_SAMPLE_CYCLES


def check_periods(cycles, ratios, what):
    """Oscillator cycles in each divider period, measured, against the modulator's ratios."""
    cycles = np.asarray(cycles, dtype=float)
    if len(cycles) == 0 or len(ratios) < len(cycles):
        raise MeasureError(f"{what}: {len(cycles)} divider periods and {len(ratios)} ratios")
    if not np.all(np.isfinite(cycles)):
        raise MeasureError(f"{what}: a divider period is not finite")
    worst = np.argmax(np.abs(cycles - np.asarray(ratios[:len(cycles)])))
    if abs(cycles[worst] - ratios[worst]) > PERIOD_TOLERANCE:
        raise MeasureError(f"{what}: divider period {worst} holds {cycles[worst]:.3f} oscillator cycles, "
                           f"not the modulator's {ratios[worst]}")


def window_frequency(div_edges, cycles, window=TX_SAMPLE_CYCLES):
    """Mean oscillator frequency over each run of window whole divider periods, with the run's
    first and last edge; cycles is the oscillator's phase in cycles at each divider edge."""
    edges = np.asarray(div_edges, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if edges.ndim != 1 or edges.shape != cycles.shape:
        raise MeasureError("divider edges and oscillator cycles differ in shape")
    if len(edges) < window + 1:
        raise MeasureError(f"{len(edges)} divider edges, fewer than a window of {window} periods")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(cycles))) or np.any(np.diff(edges) <= 0):
        raise MeasureError("divider edges are not increasing")
    start, end = edges[:-window], edges[window:]
    return start, end, (cycles[window:] - cycles[:-window]) / (end - start)


def counted_cycles(ratios, edges):
    """Oscillator cycles from the first divider edge to each edge, from the modulator's ratios."""
    periods = len(edges) - 1
    if periods < 1 or len(ratios) < periods:
        raise MeasureError(f"{periods} divider periods but only {len(ratios)} ratios")
    return np.concatenate([[0.0], np.cumsum(np.asarray(ratios[:periods], dtype=float))])


def tx_step_response(div_edges, cycles, t_step, f_channel, f_step, window=TX_SAMPLE_CYCLES):
    """Oscillator frequency over whole samples around a fraction step, 0 before it and 1 for the step.

    The windows start TX_LEAD cycles before the step, at times of their middle less t_step. A run is
    refused when the windows that end before the step are more than TX_LEVEL of the step from 0 on
    average, or the last SETTLE_TAIL windows more than TX_LEVEL from 1.
    """
    if f_step == 0:
        raise MeasureError("the transmit run has no frequency step")
    start, end, frequency = window_frequency(div_edges, cycles, window)
    response = (frequency - f_channel) / f_step
    lead = end >= t_step - TX_LEAD * decks.T_REF
    before = lead & (end < t_step)
    after = start >= t_step
    if np.count_nonzero(before) < window or np.count_nonzero(after) < SETTLE_TAIL:
        raise MeasureError(f"{np.count_nonzero(before)} frequency windows before the step and "
                           f"{np.count_nonzero(after)} after it")
    baseline = float(np.mean(response[before]))
    level = float(np.mean(response[after][-SETTLE_TAIL:]))
    if abs(baseline) > TX_LEVEL:
        raise MeasureError(f"the frequency before the step reads {baseline:+.3g} of the step")
    if abs(level - 1) > TX_LEVEL:
        raise MeasureError(f"the frequency settles at {level:.3g} of the step, not 1")
    return (start[lead] + end[lead]) / 2 - t_step, response[lead]


def tx_step_error_pct(times_a, response_a, times_b, response_b):
    """Largest difference of two frequency-step responses over whole samples, in % of the step."""
    return model_error_pct(times_a, response_a, times_b, response_b, window=1)


def tx_frequencies(channel=decks.CHANNEL):
    channel_hz = decks.F_REF * (12 + channel_fraction(channel) / FRACTION_SCALE)
    return channel_hz, decks.F_REF * TX_STEP_LSB / FRACTION_SCALE


def settled_tx_response(table, vdd, sequence, t_step, step_edge):
    """The settling run's frequency step: the oscillator's phase integrated from fout, read at the
    fb edges, whose periods must hold the modulator's ratios.

    fb's crossings come from the solver's points and some land up to 150 ps late, which over a
    sample reads as twice the step, so the windows take the phase at each edge rather than the
    counted cycles.
    """
    edges = crossings(table["time"], table["v(fb)"], vdd / 2)
    frequency = decks.FREQUENCY_BASE + decks.FREQUENCY_SCALE * np.asarray(table["v(fout)"], dtype=float)
    phase = np.concatenate([[0.0], np.cumsum(np.diff(table["time"]) * (frequency[1:] + frequency[:-1]) / 2)])
    cycles = np.interp(edges, table["time"], phase)
    check_periods(np.diff(cycles), sequence, "settling run")
    if len(edges) <= step_edge or not edges[step_edge - 1] < t_step < edges[step_edge]:
        raise MeasureError(f"the fraction step at {t_step * 1e6:.3f} us is not just before divider edge "
                           f"{step_edge}")
    f_channel, f_step = tx_frequencies()
    times, response = tx_step_response(edges, cycles - cycles[0], t_step, f_channel, f_step)
    return {"times": times, "response": response, "step_at": t_step}


def model_tx_step(params_path, band, code, vlock, step_edge, folder, binary=None):
    """The real-number loop's frequency step at the same divider edge, on the settling run's channel."""
    folder = Path(folder)
    params = model.read_params(params_path)
    t_first = 1e-9 + params["div_delay"]
    t_step = t_first + (step_edge - 0.5) * decks.T_REF
    cycles = step_edge + TX_LONGEST
    trace = folder / "tx_step.txt"
    edges_path = folder / "tx_step_edges.txt"
    folder.mkdir(parents=True, exist_ok=True)
    edges_path.unlink(missing_ok=True)
    model.run_loop_model({"params": Path(params_path).resolve(), "mode": "step", "channel": decks.CHANNEL,
                          "band": band, "code": code, "vctrl": f"{vlock:.5g}", "step_ns": "0",
                          "step_us": f"{t_step * 1e6:.6f}", "fstep_lsb": TX_STEP_LSB,
                          "fstep_us": f"{t_step * 1e6:.6f}",
                          "stop_us": f"{(t_first + cycles * decks.T_REF) * 1e6:.6f}", "out": trace.resolve(),
                          "edges": edges_path.resolve()},
                         folder, "tx_step.log", binary or model.LOOP_BINARY)
    table = model.read_trace(trace)
    if abs(table["ref_edge"][0] - t_first) > 1e-12:
        raise MeasureError(f"the model's first reference edge is at {table['ref_edge'][0] * 1e9:.4g} ns, "
                           f"not {t_first * 1e9:.4g} ns")
    edges = read_edges(edges_path, table["div_edge"])
    sequence = dsm_tx_sequence(folder, cycles, step_edge, TX_STEP_LSB)
    check_periods(np.asarray(table["freq"][:len(edges) - 1]) * np.diff(edges), sequence, "model")
    f_channel, f_step = tx_frequencies()
    times, response = tx_step_response(edges, counted_cycles(sequence, edges), t_step, f_channel, f_step)
    settle = settle_time(times, response - 1, 0.0, SETTLE_WINDOW, tail_min=SETTLE_TAIL)
    return {"times": times, "response": response, "settle_s": settle, "step_at": t_step}


def read_edges(path, traced, tolerance=20e-12):
    """The model's divider edges (ns in the file), which must agree with its trace's to its 10 ps."""
    try:
        edges = np.array([float(line) for line in Path(path).read_text().split()]) * 1e-9
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    except ValueError:
        raise MeasureError(f"{path}: a line is not a number") from None
    traced = np.asarray(traced, dtype=float)
    count = min(len(edges), len(traced))
    if count < TX_SAMPLE_CYCLES + 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{path}: {len(edges)} divider edges")
    if np.max(np.abs(edges[:count] - traced[:count])) > tolerance:
        raise MeasureError(f"{path}: the divider edges differ from the trace's")
    return edges[:count]


def tx_span_cycles(settle):
    """Reference cycles that the settling run goes on for after the fraction step."""
    return int(math.ceil(SPAN_MARGIN * settle / decks.T_REF)) + SETTLE_WINDOW + SETTLE_TAIL + TX_SAMPLE_CYCLES


# TEN-CYCLE TRANSISTOR RUN
TEN_CYCLES = 10                     # the tenth divider period ends half a cycle before the stop
OFFSET = 2e-9
RESET_RELEASE = 8.2e-9
PROBE_STOP = 50e-9                  # the first divider edge after reset comes within 16 cycles

# The runs hold the oscillator to 50 steps a cycle, enough for its frequency, and the probe reads
# the start frequency at the same settings, so the phase bound includes trap's own frequency
# error. In probe runs at tt, reltol 3e-3 with 50 ps took a third fewer Newton iterations than
# 1e-3 with 25 ps, and either change alone a sixth or less.
TEN_MAX_STEP = 50e-12
TEN_RELTOL = 3e-3

# The runs use ngspice's own charge tolerance. With 1e-15 C they took 45 % more points and three
# times the rejected steps. A run that stops on a time step too small is repeated with it,
# because 1e-15 C once cleared a stall where a reference edge met a bridge event.
STALL_CHARGE_TOLERANCE = 1e-15


def first_divider_edge(table, vdd):
    edges = crossings(table["time"], table["v(div_out)"], vdd / 2)
    edges = edges[edges > RESET_RELEASE]
    if len(edges) == 0:
        raise MeasureError("the divider made no edge after reset in the probe run")
    return edges[0]


def start_frequency(table, t_div):
    """Oscillator frequency from the probe's edges before the first divider edge, less the first."""
    edges = crossings(table["time"], table["v(outp)"] - table["v(outn)"], 0.0)
    edges = edges[edges < t_div][1:]
    if len(edges) < 4:
        raise MeasureError(f"only {len(edges)} oscillator edges before the first divider edge")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def ten_cycle_result(table, vdd, sequence, offset, f_start=None):
    """Divider counts against the modulator's sequence, phase error, and vctrl's move.

    The phase bound is the start offset and the modulator's own excursion, widened by the drift of
    the oscillator's measured start frequency from the channel, which the loop has barely begun to
    correct in so few cycles. A divider that slips counts the wrong ratio and leaves it all the same.
    """
    time = table["time"]
    if np.max(table["v(overload)"]) > vdd / 2:
        raise MeasureError("the modulator flagged overload")
    cycles = crossings(time, table["v(outp)"] - table["v(outn)"], 0.0)
    div = crossings(time, table["v(div_out)"], vdd / 2)
    div = div[div > RESET_RELEASE]
    ref = crossings(time, table["v(ref)"], vdd / 2)
    counts = counted_ratios(cycles, div)
    errors, periods, distinct = sequence_errors(counts, sequence)
    phase = paired_phase_errors(ref, div)
    f_channel = decks.channel_hz(decks.CHANNEL)
    bound = phase_bound(sequence[:len(phase) - 1], mean_ratio(), 1 / f_channel, offset)
    if f_start is not None:
        bound += abs(f_start - f_channel) / f_channel * (ref[len(phase) - 1] - ref[0])
    last = time >= time[-1] - decks.T_REF
    start = float(table["v(vctrl)"][0])
    end = float(np.mean(table["v(vctrl)"][last]))
    return {"errors": errors, "periods": periods, "distinct": distinct, "counts": counts.tolist(),
            "phase": phase, "bound": bound, "vctrl_start": start, "vctrl_end": end,
            "vctrl_move": end - start, "div_edges": div, "ref_edges": ref}


def lock_problems(name, result, direction):
    """Reasons a ten-cycle run does not show lock; direction is -1 for early, +1 for late."""
    problems = []
    worst = float(np.max(np.abs(result["phase"])))
    if worst > result["bound"]:
        problems.append(f"{name}: phase error {worst * 1e9:.3g} ns beyond {result['bound'] * 1e9:.3g} ns")
    if np.sign(result["vctrl_move"]) != direction:
        problems.append(f"{name}: vctrl moved {result['vctrl_move'] * 1e3:+.3g} mV from its start")
    return problems


TEN_NAMES = ["time", "v(ref)", "v(div_out)", "v(outp)", "v(outn)", "v(vctrl)", "v(p0)", "v(p1)",
             "v(p2)", "v(p3)", "v(s)", "v(overload)"] + [f"i(vdd_{name})" for name in decks.SUPPLIES]


def run_whole_loop(folder, name, write_deck, runner=None):
    """Write and run one whole-loop deck; write_deck(charge_tolerance) returns its text.

    Only a stall on the time step brings the second try with the tighter charge tolerance.
    """
    runner = runner or run_ngspice
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(write_deck(None))
    try:
        return runner(deck, folder)
    except MeasureError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"loop: {name} stalled, run again with chgtol={STALL_CHARGE_TOLERANCE:g}", file=sys.stderr)
    deck.write_text(write_deck(STALL_CHARGE_TOLERANCE))
    return runner(deck, folder)


def ten_cycle_probe(folder, header, netlist, vdd, band, vlock, amplitude, c1_node, dsm_delay,
                    icp_code=decks.ICP_CODE, tail_code=15):
    """First divider edge after reset, from a run with no reference edge yet."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run_whole_loop(folder, "probe", lambda tolerance: decks.transistor_deck(
        header, netlist, vdd, band, vlock, c1_node, amplitude, "dc 0", PROBE_STOP, "probe.txt", dsm_delay,
        icp_code=icp_code, max_step=TEN_MAX_STEP, charge_tolerance=tolerance, reltol=TEN_RELTOL,
        tail_code=tail_code))
    table = read_table(folder / "probe.txt", TEN_NAMES)
    t_div = first_divider_edge(table, vdd)
    return t_div, start_frequency(table, t_div)


def ten_cycle_runs(folder, header, netlist, vdd, band, vlock, amplitude, c1_node, dsm_delay,
                   icp_code=decks.ICP_CODE, jobs=2, probe=None, tail_code=15):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = TEN_NAMES
    if probe is None:
        probe = ten_cycle_probe(folder, header, netlist, vdd, band, vlock, amplitude, c1_node, dsm_delay,
                                icp_code, tail_code)
    t_div, f_start = probe
    sequence = dsm_sequence(folder, TEN_CYCLES + 2)

    # divider 2 ns early, then 2 ns late, at the crossings of vdd/2
    runs = {"early": (t_div + OFFSET, -OFFSET), "late": (t_div - OFFSET, OFFSET)}
    tstop = t_div + (TEN_CYCLES + 0.5) * decks.T_REF

    def run(name):
        reference = decks.reference_pwl(vdd, runs[name][0] - decks.EDGE / 2, TEN_CYCLES + 1)
        run_whole_loop(folder, name, lambda tolerance: decks.transistor_deck(
            header, netlist, vdd, band, vlock, c1_node, amplitude, reference, tstop, f"{name}.txt", dsm_delay,
            icp_code=icp_code, max_step=TEN_MAX_STEP, charge_tolerance=tolerance, reltol=TEN_RELTOL,
            tail_code=tail_code))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(run, runs))

    results = {}
    for name, (_, offset) in runs.items():
        table = read_table(folder / f"{name}.txt", names)
        results[name] = ten_cycle_result(table, vdd, sequence, offset, f_start)
        results[name]["f_start"] = f_start
        start = t_div + 2 * decks.T_REF
        results[name]["power"] = {supply: mean_power(table["time"], table[f"i(vdd_{supply})"], vdd,
                                                     start, table["time"][-1])
                                  for supply in decks.SUPPLIES}
    return t_div, results


# FITS AT THE CORNER
def cold_start_choice(params_path, folder):
    """Band and pump code that the logic sets in the model's cold start from the measured params."""
    run = model.cold_start(params_path, 0.0, folder, channel=decks.CHANNEL)
    try:
        band, code = float(run["band"]), float(run["code"])
    except (KeyError, TypeError, ValueError):
        raise MeasureError("the cold start gave no band or code") from None
    if band != int(band) or not 0 <= band <= 15 or code != int(code) or not 1 <= code <= 31:
        raise MeasureError(f"the cold start ended at band {band:g} and code {code:g}")
    return int(band), int(code), run


CURVE_STEP = 0.01


def table_fit(oscillator, band, target, window):
    """Oscillator values of the settling run at one band, from the model's band table.

    oscillator is measure_params' oscillator fit: its band table, and the staircase band's amplitude,
    common mode and varactor load. The lock point must lie within the window comparator's trip
    points, where the loop holds it.
    """
    table = oscillator["table"]
    vlock = table.lock_voltage(band, target)
    low, high = window
    if not low <= vlock <= high:
        raise MeasureError(f"band {band} reaches {target / 1e6:.2f} MHz at {vlock:.3f} V, outside "
                           f"the window {low:.3f} to {high:.3f} V")
    below, at, above = (float(table.frequency(band, vlock + offset))
                        for offset in (-CURVE_STEP, 0.0, CURVE_STEP))
    kvco = (above - below) / (2 * CURVE_STEP)
    if kvco <= 0:
        raise MeasureError(f"the oscillator gain of band {band} at {vlock:.3f} V is not positive")
    amplitude = float(oscillator["amplitude"])
    return {"f0": target, "v0": vlock, "kvco": kvco, "k2": (above - 2 * at + below) / (2 * CURVE_STEP ** 2),
            "amp": amplitude / 2, "amp_diff": amplitude, "vcm": float(oscillator["vcm"]),
            "rvar": max(float(oscillator["rvar"]), 1.0), "cvar": float(oscillator["cvar"]),
            "vlock": vlock, "band": band}


# SWAP LADDER
def plan_fit(vdd, channel=decks.CHANNEL):
    """Oscillator values of the plan, for the behavioural ladder run without a corner."""
    vmid = 0.47 * vdd
    return {"f0": decks.channel_hz(channel), "v0": vmid, "kvco": 12e6, "k2": 0.0, "amp": 0.45,
            "vcm": vdd / 2, "rvar": 1e3, "cvar": 1e-15, "vlock": vmid}


def ladder(folder, vdd=1.8):
    """Settle the behavioural loop, then with each block swapped for transistors in turn."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    steps = [set(), {"pfd"}, {"pfd", "cp"}, {"pfd", "cp", "lpf"}]
    fit = plan_fit(vdd)
    for transistors in steps:
        if transistors and not header:
            raise MeasureError("transistor steps need SIGNOFF_HEADER and SIGNOFF_NETLIST")
        name = "_".join(sorted(transistors)) or "behavioural"
        c1_node = "xlpf.c1t" if "lpf" in transistors else "lpf_c1"
        result = settling_run(Path(folder) / name, header, netlist, vdd, fit, 0.5e-9, transistors, c1_node,
                              reltol=SETTLE_RELTOL)
        emit(f"settle_{name}_us", result["settle_s"] * 1e6)


# CORNER RUN
C1_NODE = "xlpf.c1t"


def corner_run(folder, header, netlist, vdd, corner="tt", process="tt"):
    folder = Path(folder)
    target = decks.channel_hz(decks.CHANNEL)
    dsm_delay = decks.dsm_output_delay(process)
    # The routed logic's power is read at the typical Liberty alone, so the whole IP's figure is made
    # at tt only, and a missing or broken report stops the bench before its runs.
    logic = flow_report.logic_power() if process == "tt" else None

    # model fits and the cold start's band and code
    params_path, fits = model.measure_params(header, netlist, vdd, folder / "model", corner)
    params = model.read_params(params_path)
    band, code, cold = cold_start_choice(params_path, folder / "model" / "coldstart")
    table = fits["oscillator"]["table"]
    fit = table_fit(fits["oscillator"], band, target, (params["vwin_low"], params["vwin_high"]))
    delay = fits["divider"]["osc_to_div_s"]
    tail_code = fits["tail_code"]

    # the model's fraction step first, because its settling sets the settling run's extra span
    # A failed model run leaves the settling run without the step and tx_step_error_pct unprinted.
    transistors = {"pfd", "cp", "lpf"}
    tx_model, tx = None, None
    if corner in TX_CORNERS:
        tx_edge = tx_step_edge(phase_span(fit, transistors, icp_code=code)[0])
        try:
            tx_model = model_tx_step(params_path, band, code, fit["vlock"], tx_edge, folder / "model" / "tx")
            tx = (tx_edge, tx_span_cycles(tx_model["settle_s"]))
        except MeasureError as error:
            print(f"loop: model frequency step: {error}", file=sys.stderr)

    # settling run beside the ten-cycle probe
    with ThreadPoolExecutor(max_workers=1) as pool:
        probe_job = pool.submit(ten_cycle_probe, folder / "ten", header, netlist, vdd, band,
                                fit["vlock"], fit["amp_diff"], f"xtop.{C1_NODE}", dsm_delay, code, tail_code)
        settle = settling_run(folder / "settle", header, netlist, vdd, fit, delay, transistors,
                              C1_NODE, icp_code=code, reltol=SETTLE_RELTOL, tx=tx)
        probe = probe_job.result()

    tx_error = None
    if "tx" in settle:
        try:
            tx_error = tx_step_error_pct(settle["tx"]["times"], settle["tx"]["response"], tx_model["times"],
                                         tx_model["response"])
        except MeasureError as error:
            print(f"loop: frequency step comparison: {error}", file=sys.stderr)

    # the real-number loop on the same step, at the same band and code, locked on its own channel
    # A failed comparison leaves model_error_pct unprinted, so only its own row fails.
    span = settle["stop"] - settle["step_at"]
    model_error = None
    try:
        model_vlock = table.lock_voltage(band, model.channel_hz(model.CHANNEL))
        times_model, response_model = model.step_response(
            params_path, band, code, model_vlock, PHASE_STEP * 1e9, MODEL_STEP_AT * 1e6,
            (MODEL_STEP_AT + span) * 1e6, folder / "model")
        model_error = model_error_pct(settle["times"] - settle["step_at"], settle["response"],
                                      np.asarray(times_model) - MODEL_STEP_AT, response_model)
    except MeasureError as error:
        print(f"loop: model comparison: {error}", file=sys.stderr)

    # ten-cycle runs
    t_div, ten = ten_cycle_runs(folder / "ten", header, netlist, vdd, band, fit["vlock"],
                                fit["amp_diff"], f"xtop.{C1_NODE}", dsm_delay, icp_code=code, probe=probe,
                                tail_code=tail_code)

    # fits and settling run
    emit("band", band)
    emit("icp_code", code)
    emit("tail_code", tail_code)
    emit("tail_cal_fail", int(fits["tail_cal_fail"]))
    emit("staircase_band", fits["oscillator"]["band"])
    emit("cold_start_vctrl_v", cold["vctrl_v"])
    emit("vlock_v", fit["vlock"])
    emit("kvco_mhz_v", fit["kvco"] / 1e6)
    emit("cvar_pf", fit["cvar"] * 1e12)
    emit("divider_delay_ns", delay * 1e9)
    emit("dsm_delay_ns", dsm_delay * 1e9)
    emit("inverter_delay_ps", settle["inverter_s"] * 1e12)
    emit("settle_us", settle["settle_s"] * 1e6)
    emit("settle_linear_us", settle["predicted_s"] * 1e6)
    emit("settle_span_us", (settle["stop"] - settle["step_at"]) * 1e6)
    if model_error is not None:
        emit("model_error_pct", model_error)
    if tx_error is not None:
        emit("tx_step_edge", tx[0])
        emit("tx_settle_model_us", tx_model["settle_s"] * 1e6)
        emit("tx_span_us", (settle["tx"]["stop"] - settle["tx"]["step_at"]) * 1e6)
        emit("tx_step_error_pct", tx_error)

    # ten-cycle runs
    emit("count_errors", sum(run["errors"] for run in ten.values()))
    emit("periods_checked", min(run["periods"] for run in ten.values()))
    emit("distinct_ratios", min(run["distinct"] for run in ten.values()))
    emit("phase_error_ns", max(float(np.max(np.abs(run["phase"]))) for run in ten.values()) * 1e9)
    emit("phase_bound_ns", min(run["bound"] for run in ten.values()) * 1e9)
    emit("start_offset_khz", (ten["early"]["f_start"] - target) / 1e3)
    emit("vctrl_early_mv", ten["early"]["vctrl_move"] * 1e3)
    emit("vctrl_late_mv", ten["late"]["vctrl_move"] * 1e3)
    emit("correction_mv", (ten["late"]["vctrl_end"] - ten["early"]["vctrl_end"]) * 1e3)
    powers = {supply: np.mean([run["power"][supply] for run in ten.values()]) for supply in decks.SUPPLIES}
    for supply, watts in powers.items():
        emit(f"power_{supply}_mw", watts * 1e3)
    emit("power_mw", sum(powers.values()) * 1e3)
    if logic is not None:
        total, parts = flow_report.ip_power(sum(powers.values()), logic, flow_report.GLITCH_SHARE)
        for name, watts in parts.items():
            emit(name.replace("_w", "_mw"), watts * 1e3)
        emit("glitch_share", flow_report.GLITCH_SHARE)
        emit("glitch_measured", int(flow_report.GLITCH_MEASURED))
        emit("ip_power_mw", total * 1e3)

    # A run that leaves its phase bound or corrects the wrong way has not shown lock, whatever its
    # counts, so the bench fails after printing what it measured.
    problems = lock_problems("early", ten["early"], -1) + lock_problems("late", ten["late"], 1)
    if problems:
        raise MeasureError("; ".join(problems))
    return {"fit": fit, "settle": settle, "ten": ten, "code": code, "delay": delay, "t_div": t_div}


def main(argv=None):
    parser = argparse.ArgumentParser(description="dacite-lo loop runs at one corner")
    parser.add_argument("--ladder", action="store_true", help="behavioural loop and block swaps")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    args = parser.parse_args(argv)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        if args.ladder:
            ladder(args.folder, vdd)
            return 0
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        process = os.environ.get("SIGNOFF_PROCESS")
        if not header or not netlist:
            raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
        if not process:
            raise MeasureError("SIGNOFF_PROCESS must name the corner's process")
        corner_run(args.folder, header, netlist, vdd, os.environ.get("SIGNOFF_CORNER", "tt"), process)
        return 0
    except (MeasureError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
