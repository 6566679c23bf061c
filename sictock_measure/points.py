"""Frequency at each operating point of the drift, line and mismatch benches."""

import re
import sys

import numpy as np

from .wave import MeasureError, logic_edges, main, read, run_dir

SETTLING_PERIODS = 2
MEASURED_PERIODS = 4
SPAN_C = 70 - 0
STEP_V = 0.2
LG_ENDS = (0, 15)


def osc_frequency(path):
    """Osc frequency from the four periods after two settling ones."""
    wave = read(path, ["vdd", "osc"])
    rises = logic_edges(wave, "osc", "rising")
    needed = SETTLING_PERIODS + MEASURED_PERIODS + 1
    if len(rises) < needed:
        raise MeasureError(f"{path}: {len(rises)} osc rising edges, {needed} needed")
    used = rises[SETTLING_PERIODS:needed]
    return MEASURED_PERIODS / (used[-1] - used[0])


def keyed_points(folder, name):
    """{key: clk frequency in Hz} from NAME_KEY.dat; CLK is osc divided by two."""
    points = {}
    pattern = re.compile(rf"{re.escape(name)}_(.+)\.dat")
    for path in sorted(folder.glob(f"{name}_*.dat")):
        match = pattern.fullmatch(path.name)
        try:
            key = float(match.group(1))
        except ValueError:
            raise MeasureError(f"{path.name}: {match.group(1)} is not a number")
        if key in points:
            raise MeasureError(f"{path.name}: a second file for {key:g}")
        points[key] = osc_frequency(path) / 2
    if not points:
        raise MeasureError(f"no {name}_KEY.dat in {folder}")
    return points


def find(points, key, what):
    for point, frequency in points.items():
        if abs(point - key) < 1e-6:
            return frequency
    raise MeasureError(f"no point at {key:g} {what}")


def label(key, digits):
    """Figure names take no '.' or '-': 1.8 V is 1v8 and -40 C is m40."""
    return f"{key:.{digits}f}".replace("-", "m").replace(".", "v")


def drift(folder):
    points = keyed_points(folder, "drift")
    room = find(points, 27, "C")
    find(points, 0, "C")
    find(points, 70, "C")
    frequencies = list(points.values())
    ppm = 1e6 * (max(frequencies) - min(frequencies)) / (room * SPAN_C)
    figures = [("drift_ppm", ppm)]
    figures += [(f"f_{label(key, 0)}_khz", points[key] / 1e3) for key in sorted(points)]
    return figures, []


def slope_ppm(points):
    """End-point slope from 0 to 70 C over the 27 C frequency, signed."""
    room = find(points, 27, "C")
    return 1e6 * (find(points, 70, "C") - find(points, 0, "C")) / (room * SPAN_C)


def lg_ends(folder):
    figures = []
    for code in LG_ENDS:
        points = keyed_points(folder, f"lg{code}")
        frequencies = list(points.values())
        room = find(points, 27, "C")
        figures += [(f"lg{code}_drift_ppm", 1e6 * (max(frequencies) - min(frequencies)) / (room * SPAN_C)),
                    (f"lg{code}_slope_ppm", slope_ppm(points)),
                    (f"lg{code}_f_27_khz", room / 1e3)]
    return figures, []


def line(folder):
    points = keyed_points(folder, "line")
    low, mid, high = (find(points, key, "V") for key in (1.6, 1.8, 2.0))
    steeper = max(abs(mid - low), abs(high - mid))
    figures = [("line_pct_v", 100 * steeper / (mid * STEP_V))]
    figures += [(f"f_{label(key, 1)}_khz", points[key] / 1e3) for key in sorted(points)]
    return figures, []


def mismatch(folder):
    return [("clk_khz", osc_frequency(folder / "mismatch.dat") / 2 / 1e3)], []


def point(folder):
    return [("clk_khz", osc_frequency(folder / "point.dat") / 2 / 1e3)], []


BENCHES = {"drift": drift, "line": line, "mismatch": mismatch, "lg_ends": lg_ends, "point": point}


def measure(name):
    if name not in BENCHES:
        raise MeasureError(f"unknown bench {name}, expected one of {', '.join(BENCHES)}")
    return BENCHES[name](run_dir())


def cli(argv):
    if len(argv) != 2:
        print("usage: python3 -m sictock_measure.points drift|line|mismatch|lg_ends|point", file=sys.stderr)
        return 2
    return main(lambda: measure(argv[1]), "sictock_measure.points")


if __name__ == "__main__":
    sys.exit(cli(sys.argv))
