"""Wake-up figures from wake.dat: CLK, READY after both releases, charges and VDIG."""

import sys

import numpy as np

from .wave import MeasureError, average, high_fraction, logic_edges, main, read, run_dir

COLUMNS = ["vdd", "pd", "clk", "ready", "osc", "vc", "vdig"]
RELEASES = 2
CHARGES_TO_READY = 8
SETTLED_PERIODS = 4
LEAST_FINAL_PERIODS = 6
LOW, HIGH = 0.1, 0.9
# A full charge takes at least this share of a settled ramp. A rise ten times faster is
# charge dumped into C by a start-up surge, not a cycle of the oscillator.
LEAST_RAMP = 0.1


def settled_peak(time, vc, start, stop):
    """Median VC peak of the cycles between start and stop.

    Cycles are split where VC falls through half of its highest value.
    """
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], vc[inside]
    top = np.max(v)
    if top <= 0:
        raise MeasureError("VC never rises in the settled cycles")
    half = top / 2
    falls = np.nonzero((v[:-1] > half) & (v[1:] <= half))[0]
    if len(falls) < 2:
        raise MeasureError("fewer than two VC discharges in the settled cycles")
    peaks = [np.max(v[a:b + 1]) for a, b in zip(falls[:-1], falls[1:])]
    return float(np.median(peaks))


def charges(time, vc, peak):
    """Times at which VC reaches 90% of the peak after starting below 10%, and how long
    each rise took from the last sample below 10%."""
    ends, rises = [], []
    low_since = None
    for index in range(len(vc)):
        if vc[index] < LOW * peak:
            low_since = time[index]
        elif low_since is not None and vc[index] >= HIGH * peak:
            before, after = vc[index - 1], vc[index]
            t0, t1 = time[index - 1], time[index]
            end = t0 + (t1 - t0) * (HIGH * peak - before) / (after - before)
            ends.append(end)
            rises.append(end - low_since)
            low_since = None
    return np.array(ends), np.array(rises)


def full_charges(time, vc, peak, settled_start, settled_stop):
    """Ends of the charges whose rise takes at least LEAST_RAMP of a settled one."""
    ends, rises = charges(time, vc, peak)
    settled = rises[(ends > settled_start) & (ends <= settled_stop)]
    if len(settled) == 0:
        raise MeasureError("no full charge in the settled cycles")
    return ends[rises >= LEAST_RAMP * np.median(settled)]


def interleaved(charges, edges):
    """True when every osc edge follows its own full charge."""
    if len(charges) != len(edges):
        return False
    following = np.append(charges[1:], np.inf)
    return bool(np.all((charges < edges) & (edges < following)))


def measure(path):
    wave = read(path, COLUMNS)
    time = wave["time"]

    # RELEASES
    releases = logic_edges(wave, "pd", "falling")
    if len(releases) != RELEASES:
        raise MeasureError(f"{len(releases)} PD releases, expected {RELEASES}")
    ends = [releases[1], time[-1]]
    pd_rises = logic_edges(wave, "pd", "rising")
    if np.any(pd_rises > releases[1]):
        raise MeasureError("PD rises again after the second release")

    ready_rises = logic_edges(wave, "ready", "rising")
    clk_rises = logic_edges(wave, "clk", "rising")
    clk_falls = logic_edges(wave, "clk", "falling")
    osc_rises = logic_edges(wave, "osc", "rising")

    # READY
    readies = []
    for release, end in zip(releases, ends):
        after = ready_rises[(ready_rises > release) & (ready_rises <= end)]
        if len(after) == 0:
            raise MeasureError(f"no READY rising edge after the release at {release * 1e6:.1f} us")
        readies.append(after[0])

    # SETTLED CLK
    final = clk_rises[clk_rises > readies[1]]
    if len(final) < LEAST_FINAL_PERIODS + 1:
        raise MeasureError(f"{max(len(final) - 1, 0)} CLK periods after the second READY, "
                           f"at least {LEAST_FINAL_PERIODS} needed")
    last = final[-SETTLED_PERIODS - 1:]
    settled = (last[-1] - last[0]) / SETTLED_PERIODS
    duty = high_fraction(last, clk_falls)

    # FIRST PERIODS
    first_errors = []
    for ready, end in zip(readies, ends):
        rises = clk_rises[(clk_rises > ready) & (clk_rises <= end)]
        if len(rises) < 2:
            raise MeasureError(f"fewer than two CLK rising edges after READY at {ready * 1e6:.1f} us")
        first_errors.append(abs(rises[1] - rises[0] - settled) / settled * 100)

    # CHARGES
    peak = settled_peak(time, wave["vc"], last[0], last[-1])
    charges = full_charges(time, wave["vc"], peak, last[0], last[-1])
    notes = []
    counts = []
    right = []
    for number, (release, ready) in enumerate(zip(releases, readies), 1):
        owned = charges[(charges > release) & (charges <= ready)]
        edges = osc_rises[(osc_rises > release) & (osc_rises <= ready)]
        counts.append(len(owned))
        good = (len(owned) == CHARGES_TO_READY and len(edges) == CHARGES_TO_READY
                and interleaved(owned, edges))
        right.append(good)
        if not good:
            notes.append(f"wake: release {number} has {len(owned)} full charges and {len(edges)} osc edges "
                         f"before READY where {CHARGES_TO_READY} of each, every edge after its own charge, "
                         f"are needed, so its READY time is withheld")
    worst_count = max(counts, key=lambda count: abs(count - CHARGES_TO_READY))

    settled_charges = charges[(charges > last[0]) & (charges <= last[-1])]
    settled_edges = osc_rises[(osc_rises > last[0]) & (osc_rises <= last[-1])]
    if len(settled_charges) == 0:
        raise MeasureError("no full charge in the settled cycles")

    # VDIG
    vdig_min = float(np.min(wave["vdig"][(time >= last[0]) & (time <= last[-1])]))
    vdig_mean = average(time, wave["vdig"], last[0], last[-1])
    if vdig_mean <= 0:
        raise MeasureError("VDIG is not positive in the settled cycles")

    ready_times = [(ready - release) * 1e6 for release, ready in zip(releases, readies)]
    figures = [("clk_khz", 1 / settled / 1e3), ("duty_pct", duty * 100)]
    if all(right):
        figures.append(("ready_us", max(ready_times)))
    for number, (ready_time, good) in enumerate(zip(ready_times, right), 1):
        if good:
            figures.append((f"ready{number}_us", ready_time))
    figures += [
        ("first_err_pct", max(first_errors)),
        ("charges_to_ready", worst_count),
        ("osc_per_charge", len(settled_edges) / len(settled_charges)),
        ("vdig_min_v", vdig_min),
        ("vdig_dip_pct", (vdig_mean - vdig_min) / vdig_mean * 100),
    ]
    return figures, notes


def cli(argv):
    return main(lambda: measure(run_dir() / "wake.dat"), "sictock_measure.wake")


if __name__ == "__main__":
    sys.exit(cli(sys.argv))
