import math
import os
import subprocess
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


# FILE READING
def read_table(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable line ({error})") from None
    if data.size == 0:
        raise MeasureError(f"{path}: no data rows")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: columns[name.lower()] for name in names}


# EDGES
def crossings(time, value, level, rising=True):
    """Times at which value crosses level, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value differ in shape")
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-v0) / (v1 - v0)


def frequency(time, value, level, start=0.0, cycles_min=8):
    """Mean frequency from rising crossings after start."""
    edges = crossings(time, value, level)
    edges = edges[edges >= start]
    if len(edges) < cycles_min + 1:
        raise MeasureError(f"only {len(edges)} rising crossings after {start:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# WINDOWS
def window_integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop, end points interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


# FIGURES
def emit(name, value, digits=6):
    """Print one figure as signoff reads it; a figure that is not finite is an error."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"figure {name} is not a finite number ({value})")
    print(f"{name} = {value:.{digits}g}", flush=True)


# NGSPICE
def run_ngspice(deck, folder, log_name=None, timeout_s=3600, extra_env=None):
    """Run one batch ngspice job in its own folder; a failed run is an error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = Path(deck)
    log = folder / (log_name or deck.with_suffix(".log").name)
    env = dict(os.environ, OMP_NUM_THREADS="1", **(extra_env or {}))
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=timeout_s, env=env)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
           or "timestep too small" in line.lower() or "failed to load" in line.lower()
           or "could not find a valid modelname" in line.lower()]
    if result.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed on {deck} (exit {result.returncode}): "
                           + ("; ".join(bad[:3]) or f"see {log}"))
    return text
