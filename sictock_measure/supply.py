"""Running and power-down supply current from supply.dat."""

import sys

import numpy as np

from .wave import MeasureError, average, logic_edges, main, read, run_dir

RUNNING_PERIODS = 4
QUIET_S = 200e-6
SETTLE_S = 300e-6


def measure(path):
    wave = read(path, ["vdd", "pd", "osc", "idd"])
    time, idd = wave["time"], wave["idd"]

    pd_rises = logic_edges(wave, "pd", "rising")
    if len(pd_rises) != 1:
        raise MeasureError(f"{len(pd_rises)} PD rising edges, expected one")
    power_down = pd_rises[0]
    if np.any(logic_edges(wave, "pd", "falling") > power_down):
        raise MeasureError("PD falls again after it rises")

    # RUNNING
    rises = logic_edges(wave, "osc", "rising")
    before = rises[rises < power_down]
    if len(before) < RUNNING_PERIODS + 1:
        raise MeasureError(f"{len(before)} osc rising edges before PD rises, {RUNNING_PERIODS + 1} needed")
    running = average(time, idd, before[-RUNNING_PERIODS - 1], before[-1])

    # POWER-DOWN
    start = time[-1] - QUIET_S
    if start < power_down + SETTLE_S:
        raise MeasureError(f"the record ends {(time[-1] - power_down) * 1e6:.0f} us after PD rises, "
                           f"{(QUIET_S + SETTLE_S) * 1e6:.0f} us needed")
    quiet = average(time, idd, start, time[-1])
    return [("idd_na", running * 1e9), ("ipd_na", quiet * 1e9)], []


def cli(argv):
    return main(lambda: measure(run_dir() / "supply.dat"), "sictock_measure.supply")


if __name__ == "__main__":
    sys.exit(cli(sys.argv))
