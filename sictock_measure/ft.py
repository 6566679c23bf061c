"""Frequency-trim figures: the core at the nominal code, the FT range, its largest steps."""

import sys

import numpy as np

from . import core
from .wave import MeasureError, logic_edges, main, read, run_dir

SETTLING_PERIODS = 1
MEASURED_PERIODS = 3
# code pairs whose step is judged: the first step of each half and the coarse carry
STEPS = [(0, 1), (127, 128), (128, 129)]
BOTTOM, TOP = 0, 255


def clk_frequency(path):
    """CLK (osc over two) from three osc periods after one settling period."""
    wave = read(path, ["vdd", "osc"])
    rises = logic_edges(wave, "osc", "rising")
    needed = SETTLING_PERIODS + MEASURED_PERIODS + 1
    if len(rises) < needed:
        raise MeasureError(f"{path}: {len(rises)} osc rising edges, {needed} needed")
    used = rises[SETTLING_PERIODS:needed]
    return MEASURED_PERIODS / (used[-1] - used[0]) / 2


def ramp_start(path):
    """Largest |VC| at the start of each measured ramp, the lowest VC of each cycle."""
    wave = read(path, ["vdd", "osc", "vc"])
    rises = logic_edges(wave, "osc", "rising")
    needed = SETTLING_PERIODS + MEASURED_PERIODS + 1
    if len(rises) < needed:
        raise MeasureError(f"{path}: {len(rises)} osc rising edges, {needed} needed")
    time, vc = wave["time"], wave["vc"]
    lowest = []
    for start, stop in zip(rises[SETTLING_PERIODS:needed - 1], rises[SETTLING_PERIODS + 1:needed]):
        cycle = (time >= start) & (time <= stop)
        lowest.append(np.min(vc[cycle]))
    return max(abs(value) for value in lowest)


def measure(folder):
    figures, notes = core.measure(folder / "core.dat")
    nominal = dict(figures)["period_us"]
    clk_nominal = 1e6 / nominal / 2
    codes = sorted({BOTTOM, TOP, *[code for pair in STEPS for code in pair]})
    clk = {code: clk_frequency(folder / f"ft_{code}.dat") for code in codes}

    steps = []
    for low, high in STEPS:
        step = (clk[high] - clk[low]) / clk[low] * 100
        steps.append(abs(step))
        figures.append((f"step_{low}_{high}_pct", step))
    figures += [
        ("clk_nominal_khz", clk_nominal / 1e3),
        ("clk_bottom_khz", clk[BOTTOM] / 1e3),
        ("clk_top_khz", clk[TOP] / 1e3),
        ("range_bottom", clk[BOTTOM] / clk_nominal),
        ("range_top", clk[TOP] / clk_nominal),
        ("step_pct", max(steps)),
        ("vc_start_top_mv", ramp_start(folder / f"ft_{TOP}.dat") * 1e3),
    ]
    return figures, notes


def cli(argv):
    return main(lambda: measure(run_dir()), "sictock_measure.ft")


if __name__ == "__main__":
    sys.exit(cli(sys.argv))
