"""Core cycle figures from core.dat: reset, ramp and trip of the settled cycles."""

import sys

import numpy as np

from .wave import MeasureError, average, crossings, logic_edges, main, read, run_dir

COLUMNS = ["vdd", "osc", "vc", "vref", "vcomp", "trip_b", "rst"]
SETTLED_CYCLES = 4
RAMP_LOW, RAMP_HIGH = 0.3, 0.7


def ramp_slope(time, vc, start, stop, vref):
    """Mean dVC/dt while VC climbs from 30% to 70% of VREF inside one cycle."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], vc[inside]
    low = crossings(t, v, RAMP_LOW * vref, "rising", 0)
    high = crossings(t, v, RAMP_HIGH * vref, "rising", 0)
    if len(low) != 1 or len(high) != 1 or high[0] <= low[0]:
        raise MeasureError(f"the ramp from {start * 1e6:.1f} us does not cross 30% and 70% of VREF once each")
    return (RAMP_HIGH - RAMP_LOW) * vref / (high[0] - low[0])


def measure(path):
    wave = read(path, COLUMNS)
    time = wave["time"]
    osc = logic_edges(wave, "osc", "rising")
    if len(osc) < SETTLED_CYCLES + 3:
        raise MeasureError(f"{len(osc)} osc edges, at least {SETTLED_CYCLES + 3} needed")
    # one period is left after the last edge, so every reset window lies inside the record
    edges = osc[-SETTLED_CYCLES - 2:-1]
    period = (edges[-1] - edges[0]) / SETTLED_CYCLES

    # RESET AND TRIP
    half = wave["vdd"] / 2
    band = 0.1 * np.max(wave["vdd"])
    trips = crossings(time, wave["trip_b"], half, "falling", band)
    rst_rises = crossings(time, wave["rst"], np.max(wave["rst"]) / 2 * np.ones_like(time), "rising",
                          0.1 * np.max(wave["rst"]))
    starts, ramps, margins, resets = [], [], [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        vref = average(time, wave["vref"], start, stop)
        cycle = (time >= start) & (time <= stop)
        starts.append(np.min(wave["vc"][cycle]))
        ramps.append(vref / ramp_slope(time, wave["vc"], start, stop, vref))
        inside = trips[(trips > start) & (trips <= stop)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} trips in the cycle from {start * 1e6:.1f} us")
        margins.append(np.interp(inside[0], time, wave["vcomp"]) - vref)
        # the reset of this cycle rises a gate delay before the osc edge that ends it
        shift = (stop - start) / 2
        resets.append(np.count_nonzero((rst_rises > start + shift) & (rst_rises <= stop + shift)))

    ramp = float(np.mean(ramps))
    return [
        ("period_us", period * 1e6),
        ("ramp_us", ramp * 1e6),
        ("overhead_pct", (period - ramp) / period * 100),
        ("trip_minus_vref_mv", min(margins) * 1e3),
        ("vc_start_mv", max(abs(start) for start in starts) * 1e3),
        ("rst_per_cycle", max(resets, key=lambda count: abs(count - 1))),
    ], []


def cli(argv):
    return main(lambda: measure(run_dir() / "core.dat"), "sictock_measure.core")


if __name__ == "__main__":
    sys.exit(cli(sys.argv))
