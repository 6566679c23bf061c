"""Mode-change figures from a modes record: supply ramps, PD pulses and supply events."""

import sys
from dataclasses import dataclass

import numpy as np

from .wake import full_charges, interleaved, settled_peak
from .wave import MeasureError, logic_edges, main, read, run_dir

COLUMNS = ["vdd", "pd", "clk", "ready", "osc", "vc", "restart"]
CHARGES_TO_READY = 8
SETTLED_PERIODS = 2
HELD_PERIODS = 1
# VDD is judged against its working level, its value at the end of the record. VDD more than
# STEP_BAND away from it is an excursion: a supply step while VDD stays above STEP_FLOOR of the
# level, else a supply event, which lasts while VDD is below SUPPLY_LOW of it. A record that
# starts below a tenth of the highest VDD starts with a supply ramp.
SUPPLY_LOW = 0.9
STEP_BAND = 0.05
STEP_FLOOR = 0.75
RAMP_START = 0.1
# A step from below the level to above it passes through the band in a sample or two, so
# excursions less than this apart are one.
STEP_GAP = 1e-6


@dataclass
class Event:
    kind: str           # release, ramp, pulse, supply or step
    start: float
    end: float
    must_restart: bool

    def describe(self):
        if self.kind == "pulse":
            return f"PD pulse of {(self.end - self.start) * 1e9:.3g} ns at {self.start * 1e6:.1f} us"
        if self.kind == "supply":
            return f"supply event from {self.start * 1e6:.1f} to {self.end * 1e6:.1f} us"
        if self.kind == "step":
            return f"supply step from {self.start * 1e6:.1f} to {self.end * 1e6:.1f} us"
        if self.kind == "ramp":
            return "supply ramp"
        return f"release at {self.start * 1e6:.1f} us"


# EVENTS
def runs(flags):
    """(start, stop) index pairs of the runs of True in flags, stop excluded."""
    edges = np.diff(np.concatenate(([0], flags.astype(int), [0])))
    return list(zip(np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]))


def supply_events(time, vdd):
    """Supply steps and supply events after VDD first reaches its working level."""
    level = vdd[-1]
    if level < STEP_FLOOR * np.max(vdd):
        raise MeasureError(f"VDD ends at {level:.3g} V and does not come back to its highest "
                           f"{np.max(vdd):.3g} V")
    away = np.abs(vdd - level) > STEP_BAND * level
    away[:np.argmin(away)] = False
    excursions = []
    for start, stop in runs(away):
        if excursions and time[start] - time[excursions[-1][1]] < STEP_GAP:
            excursions[-1] = (excursions[-1][0], stop)
        else:
            excursions.append((start, stop))
    events = []
    for start, stop in excursions:
        if np.min(vdd[start:stop]) >= STEP_FLOOR * level:
            events.append(Event("step", float(time[start]), float(time[stop]), False))
            continue
        low = np.nonzero(vdd[start:stop] < SUPPLY_LOW * level)[0]
        events.append(Event("supply", float(time[start + low[0]]), float(time[start + low[-1] + 1]), False))
    return events


def find_events(wave):
    time, vdd = wave["time"], wave["vdd"]
    pd_rises = logic_edges(wave, "pd", "rising")
    pd_falls = logic_edges(wave, "pd", "falling")

    if vdd[0] < RAMP_START * np.max(vdd):
        level = SUPPLY_LOW * vdd[-1]
        index = int(np.argmax(vdd >= level))
        ramp_end = np.interp(level, vdd[index - 1:index + 1], time[index - 1:index + 1])
        events = [Event("ramp", float(time[0]), float(ramp_end), True)]
        since = time[0]
    else:
        if len(pd_falls) == 0:
            raise MeasureError("PD is never released")
        first = pd_falls[0]
        if np.any(pd_rises < first) or wave["pd"][0] < wave["vdd"][0] / 2:
            raise MeasureError("PD is not high from the start of the record")
        events = [Event("release", float(first), float(first), True)]
        since = first

    rises = pd_rises[pd_rises > since]
    falls = pd_falls[pd_falls > since]
    for rise in rises:
        after = falls[falls > rise]
        if len(after) == 0:
            raise MeasureError(f"PD rises at {rise * 1e6:.1f} us and is never released")
        events.append(Event("pulse", float(rise), float(after[0]), False))
    if len(falls) != len(rises):
        raise MeasureError(f"{len(rises)} PD pulses but {len(falls)} releases after the first")

    events += supply_events(time, vdd)
    events.sort(key=lambda event: event.start)
    for earlier, later in zip(events[:-1], events[1:]):
        if later.start < earlier.end:
            raise MeasureError(f"the {earlier.describe()} overlaps the {later.describe()}")
    return events


# JUDGEMENT
def period_error(rises, index, settled):
    return abs(rises[index + 1] - rises[index] - settled) / settled * 100


def settled_period(clk_rises, not_before):
    """Mean of the last SETTLED_PERIODS CLK periods, which must start after not_before."""
    if len(clk_rises) < SETTLED_PERIODS + 1:
        raise MeasureError(f"{max(len(clk_rises) - 1, 0)} CLK periods in the record, "
                           f"{SETTLED_PERIODS} settled ones needed")
    last = clk_rises[-SETTLED_PERIODS - 1:]
    if last[0] < not_before:
        raise MeasureError(f"the settled CLK periods start at {last[0] * 1e6:.1f} us, before the "
                           f"checked ones end at {not_before * 1e6:.1f} us")
    return (last[-1] - last[0]) / SETTLED_PERIODS, last


def released_charge(wave, start, release):
    """Largest VC of either sign while the core runs between start and its last release, and
    at that release.

    C must be discharged whenever the core is released, so any charge on it then is a step
    that the first ramp starts from. While the restart holds the core, C is clamped and
    emptied again before the release, so a surge then is left out. A dump after the last
    release makes the first ramp too fast to count as a full charge, and the charge count
    catches it.
    """
    time, vc = wave["time"], wave["vc"]
    if not time[0] <= start <= release <= time[-1]:
        raise MeasureError(f"window {start * 1e6:.1f} to {release * 1e6:.1f} us is outside the record")
    inside = (time > start) & (time < release) & (wave["restart"] < wave["vdd"] / 2)
    return float(max(np.max(np.abs(vc[inside]), initial=0.0), abs(np.interp(release, time, vc))))


def spanning_period(clk_rises, event):
    """The CLK rising edges before and after an event that stopped CLK."""
    before = clk_rises[clk_rises <= event.start]
    after = clk_rises[clk_rises >= event.end]
    if len(before) == 0 or len(after) == 0:
        raise MeasureError(f"no CLK rising edge on either side of the {event.describe()}")
    return before[-1], after[0]


def measure(path):
    wave = read(path, COLUMNS)
    time = wave["time"]
    events = find_events(wave)

    ready_rises = logic_edges(wave, "ready", "rising")
    ready_falls = logic_edges(wave, "ready", "falling")
    clk_rises = logic_edges(wave, "clk", "rising")
    osc_rises = logic_edges(wave, "osc", "rising")
    restart_rises = logic_edges(wave, "restart", "rising")
    restart_falls = logic_edges(wave, "restart", "falling")

    # OUTCOMES
    wakes, held, dropped = [], [], []
    checked_until = events[-1].end
    for number, event in enumerate(events):
        horizon = events[number + 1].start if number + 1 < len(events) else time[-1]
        falls = ready_falls[(ready_falls >= event.start) & (ready_falls < horizon)]
        rises = ready_rises[(ready_rises > event.start) & (ready_rises < horizon)]
        if event.kind == "step" and (len(falls) or len(rises)):
            dropped.append((event, spanning_period(clk_rises, event)))
        if event.must_restart or len(falls) or len(rises):
            if len(falls):
                rises = rises[rises > falls[0]]
            if len(rises) == 0:
                raise MeasureError(f"no READY rising edge after the {event.describe()}")
            ready = rises[0]
            # a later pulse that leaves READY high may fall inside the first CLK period
            later = ready_falls[ready_falls > ready]
            after = clk_rises[(clk_rises > ready) & (clk_rises < (later[0] if len(later) else time[-1]))]
            if len(after) < 2:
                raise MeasureError(f"fewer than two CLK rising edges after READY at {ready * 1e6:.1f} us")
            restarts = restart_falls[(restart_falls > event.start) & (restart_falls < ready)]
            start = restarts[-1] if len(restarts) else event.end
            wakes.append((event, start, ready, after))
            checked_until = max(checked_until, after[1])
        else:
            before = ready_rises[ready_rises < event.start]
            if len(before) == 0 or np.any(ready_falls[ready_falls > before[-1]] < event.start):
                raise MeasureError(f"READY is not high before the {event.describe()}")
            first = np.nonzero(clk_rises <= event.start)[0]
            if len(first) == 0:
                raise MeasureError(f"no CLK rising edge before the {event.describe()}")
            index = first[-1]
            stop = index + 1 + HELD_PERIODS + int(np.sum((clk_rises > event.start) & (clk_rises < event.end)))
            later = ready_falls[ready_falls > event.start]
            limit = later[0] if len(later) else time[-1]
            if stop >= len(clk_rises) or clk_rises[stop] > limit:
                raise MeasureError(f"the record has too few CLK periods after the {event.describe()}")
            held.append((event, index, stop))
            checked_until = max(checked_until, clk_rises[stop])

    settled, last = settled_period(clk_rises, checked_until)

    # CHARGES
    peak = settled_peak(time, wave["vc"], last[0], last[-1])
    charges = full_charges(time, wave["vc"], peak, last[0], last[-1])

    notes, counts, errors, steps, ready_times = [], [], [], [], []
    wrong = 0
    for event, start, ready, after in wakes:
        owned = charges[(charges > start) & (charges <= ready)]
        edges = osc_rises[(osc_rises > start) & (osc_rises <= ready)]
        counts.append(len(owned))
        if not (len(owned) == CHARGES_TO_READY and len(edges) == CHARGES_TO_READY and interleaved(owned, edges)):
            wrong += 1
            notes.append(f"modes: after the {event.describe()}, {len(owned)} full charges and {len(edges)} osc "
                         f"edges come before READY where {CHARGES_TO_READY} of each, every edge after its "
                         f"own charge, are needed")
        error = period_error(after, 0, settled)
        errors.append(error)
        ready_times.append((ready - event.end) * 1e6)
        # a pulse reaches the core only once the filter passes it, and C ramps on until then
        held_from = event.start
        running = np.interp(event.start, time, wave["restart"]) < np.interp(event.start, time, wave["vdd"]) / 2
        if running:
            asserted = restart_rises[(restart_rises > event.start) & (restart_rises < start)]
            held_from = asserted[0] if len(asserted) else start
        steps.append(released_charge(wave, held_from, start) * 1e3)
        notes.append(f"modes: the {event.describe()} restarts the macro, READY {ready_times[-1]:.1f} us "
                     f"after it ends, first CLK period {error:.3g}% off")

    # supply steps are judged apart, with READY high throughout
    step_errors = []
    for event, index, stop in held:
        error = max(period_error(clk_rises, number, settled) for number in range(index, stop))
        (step_errors if event.kind == "step" else errors).append(error)
        notes.append(f"modes: the {event.describe()} leaves READY high, CLK periods at most {error:.3g}% off")
    for event, (before, after) in dropped:
        step_errors.append(abs(after - before - settled) / settled * 100)
        notes.append(f"modes: READY falls in the {event.describe()}, CLK stops from {before * 1e6:.1f} "
                     f"to {after * 1e6:.1f} us")

    worst_count = max(counts, key=lambda count: abs(count - CHARGES_TO_READY))
    figures = [
        ("clk_khz", 1 / settled / 1e3),
        ("restarts", len(wakes)),
        ("charges_to_ready", worst_count),
        ("wrong_wakes", wrong),
        ("period_err_pct", max(errors)),
        ("vc_step_mv", max(steps)),
    ]
    if wrong == 0:
        figures.append(("ready_us", max(ready_times)))
    if step_errors:
        figures += [("step_ready_drops", len(dropped)), ("step_period_pct", max(step_errors))]
    return figures, notes


def cli(argv):
    if len(argv) != 2:
        print("usage: python3 -m sictock_measure.modes NAME, which reads NAME.dat", file=sys.stderr)
        return 2
    return main(lambda: measure(run_dir() / f"{argv[1]}.dat"), "sictock_measure.modes")


if __name__ == "__main__":
    sys.exit(cli(sys.argv))
