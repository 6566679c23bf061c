"""Reading ngspice wrdata files and measuring edges, periods and averages."""

import math
import os
import sys
from pathlib import Path

import numpy as np

# Hysteresis around the VDD/2 level, as a fraction of the highest VDD in the file.
# It keeps noise on a slow edge from giving two crossings.
BAND = 0.1


class MeasureError(Exception):
    pass


# READING
def column_name(word):
    name = word.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read(path, columns, scale="time"):
    """Return {name: array} for the named columns of a wrdata file.

    The file is written with wr_singlescale and wr_vecnames: a header of
    vector names, then one row of numbers per point, the scale (time or
    frequency) first. Lines starting with '#' are allowed before the header only.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    while lines and lines[0][1].lstrip().startswith("#"):
        lines.pop(0)
    if not lines:
        raise MeasureError(f"{path}: no header")
    header = [column_name(word) for word in lines[0][1].split()]
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: a column name appears twice in {header}")
    if header[0] != scale:
        raise MeasureError(f"{path}: the first column is {header[0]}, not {scale}")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in {header}")

    rows = []
    for number, line in lines[1:]:
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(words)} fields, the header {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numbers: {line.strip()[:60]}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {scale} goes backwards")
    return {name: data[:, header.index(name)] for name in [scale, *columns]}


# EDGES
def crossings(time, signal, level, edge, band):
    """Times where signal crosses level, rising or falling, by linear interpolation.

    level may be an array (VDD/2 at each point). An edge counts once the
    signal has gone band beyond the level on the other side.
    """
    if edge not in ("rising", "falling"):
        raise ValueError(edge)
    offset = np.asarray(signal, float) - level
    state = np.where(offset > band, 1, np.where(offset < -band, -1, 0))
    defined = np.nonzero(state)[0]
    if len(defined) < 2:
        return np.array([])
    states = state[defined]
    changes = np.nonzero(states[1:] != states[:-1])[0]
    times = []
    for change in changes:
        start, end = defined[change], defined[change + 1]
        rising = states[change + 1] > 0
        if rising != (edge == "rising"):
            continue
        # last sign change of the offset inside the swing
        segment = offset[start:end + 1]
        if rising:
            steps = np.nonzero((segment[:-1] < 0) & (segment[1:] >= 0))[0]
        else:
            steps = np.nonzero((segment[:-1] > 0) & (segment[1:] <= 0))[0]
        index = start + steps[-1]
        before, after = offset[index], offset[index + 1]
        t0, t1 = time[index], time[index + 1]
        times.append(t0 + (t1 - t0) * (0 - before) / (after - before))
    return np.array(times)


def logic_edges(wave, name, edge):
    """Edges of a VDD logic signal at VDD/2, VDD from the file's vdd column."""
    vdd = wave["vdd"]
    return crossings(wave["time"], wave[name], vdd / 2, edge, BAND * np.max(vdd))


def periods(rising):
    return np.diff(rising)


def high_fraction(rising, falling):
    """High time over whole periods: each period from one rising edge to the next."""
    if len(rising) < 2:
        raise MeasureError("fewer than two rising edges for a duty cycle")
    high = 0.0
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the period from {start:.6g} s")
        high += inside[0] - start
    return high / (rising[-1] - rising[0])


# AVERAGES
def window(time, signal, start, stop):
    """Samples of signal from start to stop, with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return t, y


def average(time, signal, start, stop):
    """Time average by the trapezoid rule, since the time step is not uniform."""
    t, y = window(time, signal, start, stop)
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2 / (stop - start))


# OUTPUT
def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def emit(figures, notes=()):
    for note in notes:
        print(note)
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main(measure, program):
    """Run measure() and print its figures, or only the reason and exit 1."""
    try:
        figures, notes = measure()
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        print(f"{program}: no figures", file=sys.stderr)
        return 1
    emit(figures, notes)
    return 0
