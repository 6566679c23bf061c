#!/usr/bin/env python3
"""Write the synthetic wrdata files that the sictock_measure tests read.

Every wave is piecewise linear and written at its own breakpoints, so linear
interpolation between samples is exact and the expected figures follow from
the parameters below. Run it from anywhere; it rewrites its own folder.
"""

import json
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
STAMP = "# written by tests/cases/make_cases.py; edit the script, not this file"

VDD = 1.8
EDGE = 2e-9             # logic rise and fall time
DELAY = 2e-9            # flop clock-to-output
OSC_HIGH = 0.7e-6
RESET = 0.5e-6          # VC discharge after an osc edge
VC_PEAK = 0.35
VDIG = 1.1
VDIG_DIP = 0.033
VDIG_RECOVERY = 20e-6
RAMP = 20e-6            # VDD ramp at the start of the wake record
SHORT, LONG = 60e-6, 65e-6   # settled osc periods, alternating


class Wave:
    """A piecewise-linear wave as breakpoints."""

    def __init__(self, value=0.0):
        self.points = [(0.0, value)]

    def to(self, time, value):
        if time < self.points[-1][0]:
            raise ValueError(f"breakpoint at {time} before {self.points[-1][0]}")
        self.points.append((time, value))

    def step(self, time, value, width=EDGE):
        self.to(time, self.value(time))
        self.to(time + width, value)

    def value(self, time):
        times, values = zip(*self.points)
        return float(np.interp(time, times, values))

    def times(self):
        return [time for time, _ in self.points]

    def sample(self, times):
        times_, values = zip(*self.points)
        return np.interp(times, times_, values)


def write(folder, name, columns, waves, extra_times=()):
    folder = HERE / folder
    folder.mkdir(parents=True, exist_ok=True)
    times = sorted(set(time for wave in waves for time in wave.times()) | set(extra_times))
    times = np.array(times)
    data = np.column_stack([times] + [wave.sample(times) for wave in waves])
    header = ["time", *[name if name == "idd" else f"v({name})" for name in columns]]
    lines = [STAMP, " ".join(f"{name:<15s}" for name in header)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in data]
    (folder / name).write_text("\n".join(lines) + "\n")


def dense(start, stop, count):
    """Extra sample times so that the time step is not uniform."""
    return list(start + (stop - start) * np.linspace(0, 1, count) ** 2)


# WAKE
def osc_edges(release, start_delay, first_error, count):
    """Osc edge times after a release.

    The first charge starts start_delay after the release. The two osc
    periods that make the first CLK period (edges 9 to 11) are stretched by
    first_error, and the rest alternate between SHORT and LONG.
    """
    edges = [release + start_delay + SHORT]
    for number in range(2, count + 1):
        period = SHORT if number % 2 == 0 else LONG
        if number in (10, 11):
            period *= 1 + first_error
        edges.append(edges[-1] + period)
    return edges


def wake_record(folder, delays, errors, pedestal_cycle=None, columns=None, dump_cycle=None):
    """Ramp, release, 14 osc edges, PD pulse mid-charge, release, 23 edges."""
    vdd, pd, clk, ready, osc, vc, vdig = (Wave() for _ in range(7))
    vdd.to(RAMP, VDD)
    pd.to(RAMP, VDD)

    release = 100e-6
    summary = {"releases": [], "ready_us": [], "first_us": [], "edges": []}
    counts = [14, 23]
    for run, (delay, error, count) in enumerate(zip(delays, errors, counts)):
        pd.step(release, 0.0)
        vdig.to(release + 5e-6, 0.0)
        vdig.to(release + 15e-6, VDIG)
        edges = osc_edges(release, delay, error, count)
        start = release + delay
        vc.to(start, 0.0)
        for number, edge in enumerate(edges, 1):
            # a reset that leaves a pedestal, so the next ramp is no full charge
            floor = 0.2 * VC_PEAK if pedestal_cycle == (run, number + 1) else 0.0
            # charge dumped into C in 2 us, so the ramp is no full charge
            if dump_cycle == (run, number):
                vc.to(edge - 2e-6, 0.0)
            vc.to(edge - 50e-9, VC_PEAK)
            vc.to(edge + RESET, floor)
            start = edge + RESET
            osc.step(edge, VDD)
            osc.step(edge + OSC_HIGH, 0.0)
            vdig.to(edge, VDIG)
            vdig.to(edge + 1e-9, VDIG - VDIG_DIP)
            vdig.to(edge + VDIG_RECOVERY, VDIG)
            if number == 8:
                ready.step(edge + DELAY, VDD)
            if number >= 9:
                clk.step(edge + DELAY, VDD if number % 2 == 1 else 0.0)
        summary["releases"].append(release)
        summary["ready_us"].append((edges[7] + DELAY - release) * 1e6)
        summary["first_us"].append((edges[10] - edges[8]) * 1e6)
        summary["edges"].append(edges)
        if run == 0:
            # PD pulse in the middle of the fifteenth charge
            power_down = edges[-1] + RESET + 30e-6
            vc.to(power_down, VC_PEAK * 30e-6 / LONG)
            pd.step(power_down, VDD)
            ready.step(power_down + DELAY, 0.0)
            clk.step(power_down + DELAY, 0.0)
            vc.step(power_down + DELAY, 0.0, 0.2e-6)
            vdig.to(power_down + 5e-6, VDIG)
            vdig.to(power_down + 15e-6, 0.0)
            release = power_down + 50e-6
        else:
            end = edges[-1] + 20e-6
            vc.to(end, VC_PEAK * 19.5e-6 / LONG)
            for wave in (vdd, pd, clk, ready, osc, vdig):
                wave.to(end, wave.points[-1][1])

    names = ["vdd", "pd", "clk", "ready", "osc", "vc", "vdig"]
    waves = dict(zip(names, (vdd, pd, clk, ready, osc, vc, vdig)))
    chosen = columns or names
    extra = dense(0, end, 400)
    write(folder, "wake.dat", chosen, [waves[name] for name in chosen], extra)
    (HERE / folder / "expected.json").write_text(json.dumps(summary, indent=1) + "\n")


# POINTS
def osc_record(clk_hz, settling_error=0.1, tail_error=0.3, periods=7):
    """A VDD logic osc wave at twice clk_hz, started from a running bias.

    The first two periods are off by settling_error and the one after the
    four measured ones by tail_error, so only periods 3 to 6 give clk_hz.
    """
    vdd, osc = Wave(VDD), Wave()
    vdd.to(1e-6, VDD)
    period = 1 / (2 * clk_hz)
    time = 5e-6
    for number in range(1, periods + 2):
        osc.step(time, VDD)
        osc.step(time + period * 0.3, 0.0)
        if number <= 2:
            time += period * (1 + settling_error)
        elif number == 7:
            time += period * (1 + tail_error)
        else:
            time += period
    vdd.to(time, VDD)
    osc.to(time, 0.0)
    return vdd, osc


def points_files(folder, name, keyed):
    for key, clk_hz in keyed.items():
        vdd, osc = osc_record(clk_hz)
        write(folder, f"{name}_{key}.dat", ["vdd", "osc"], [vdd, osc],
              dense(0, osc.points[-1][0], 50))


# SUPPLY
def supply_record(folder, running_na, pulse_fc, tail_us, period=62.5e-6):
    """Osc pulses with a charge pulse in idd each, then PD high and idd settling."""
    vdd, pd, osc, idd = Wave(VDD), Wave(VDD), Wave(), Wave(60e-9)
    vdd.to(1e-6, VDD)
    pd.step(10e-6, 0.0)
    time = 30e-6
    for number in range(1, 11):
        level = 60e-9 if number <= 4 else running_na * 1e-9
        idd.to(time, level)
        idd.to(time + 0.5e-9, level + 2 * pulse_fc * 1e-15 / 1e-9)
        idd.to(time + 1e-9, level)
        osc.step(time, VDD)
        osc.step(time + 0.7e-6, 0.0)
        time += period
    power_down = time - period + 25e-6
    idd.to(power_down, running_na * 1e-9)
    pd.step(power_down, VDD)
    idd.to(power_down + 100e-6, 0.5e-9)
    end = power_down + tail_us * 1e-6
    for wave in (vdd, pd, osc, idd):
        wave.to(end, wave.points[-1][1])
    write(folder, "supply.dat", ["vdd", "pd", "osc", "idd"], [vdd, pd, osc, idd], dense(0, end, 300))


def garble(folder, name, line_number, text):
    path = HERE / folder / name
    lines = path.read_text().splitlines()
    lines[line_number] = text
    path.write_text("\n".join(lines) + "\n")


# PRIMITIVES
def square_record(folder, period, duty, count):
    """A VDD square wave whose crossings sit at the middle of each edge."""
    vdd, square = Wave(VDD), Wave()
    time = 10e-6
    for _ in range(count):
        square.step(time, VDD)
        square.step(time + period * duty, 0.0)
        time += period
    vdd.to(time, VDD)
    square.to(time, 0.0)
    write(folder, "square.dat", ["vdd", "square"], [vdd, square], dense(0, time, 200))


def ramp_record(folder):
    """Up at 0.18 V/us for 10 us, flat for 10 us, down at 0.09 V/us for 20 us."""
    vdd, ramp = Wave(VDD), Wave()
    ramp.to(10e-6, VDD)
    ramp.to(20e-6, VDD)
    ramp.to(40e-6, 0.0)
    vdd.to(40e-6, VDD)
    # crowd the samples into the flat part, where a plain mean would be biased
    write(folder, "ramp.dat", ["vdd", "ramp"], [vdd, ramp], dense(10e-6, 20e-6, 300))


# MODES
HOLD = 5e-6             # restart held after a release, a pulse or a supply event
FILTER = 1e-6           # PD filter delay
START = 5e-6            # first ramp begins this long after the restart falls
SUPPLY_EDGE = 1e-6


class ModesRecord:
    """A modes record built in time order: releases, PD pulses and supply events."""

    NAMES = ["vdd", "pd", "clk", "ready", "osc", "vc", "restart"]

    def __init__(self, ramp=False):
        self.waves = {name: Wave() for name in self.NAMES}
        if ramp:
            for name in ("vdd", "restart"):
                self.waves[name].to(RAMP, VDD)
        else:
            for name in ("vdd", "pd", "restart"):
                self.waves[name] = Wave(VDD)
        self.ramp_start = 0.0
        self.next_edge = None
        self.summary = {"ready_us": [], "first_pct": [], "step_mv": [], "held_pct": []}

    def __getattr__(self, name):
        if name in self.NAMES:
            return self.waves[name]
        raise AttributeError(name)

    def release(self, time, event_end, delay=START, first_error=0.0, stretch=None, step=0.0,
                head=0.0, ready_edge=8):
        """Release the core at time and run until stop() or the next event.

        step is a charge dumped into C while the core runs for 0.3 us before hold catches up
        and holds it for another HOLD, head a charge left on C at the last release.
        """
        if step:
            glitch = time + FILTER
            self.restart.step(glitch, 0.0)
            self.vc.to(glitch, 0.0)
            self.vc.to(glitch + 0.2e-6, step)
            self.restart.step(glitch + 0.3e-6, VDD)
            self.vc.to(glitch + 0.4e-6, 0.0)
            time += HOLD
        self.restart.step(time, 0.0)
        self.vc.to(time, head)
        self.summary["step_mv"].append(max(step, head) * 1e3)
        self.event_end = event_end
        self.ready_edge = ready_edge
        self.stretch = stretch or {}
        self.first_error = first_error
        self.number = 0
        self.ramp_start = time + delay
        self.vc.to(self.ramp_start, head)
        self.next_edge = self.ramp_start + SHORT
        self.edges = []

    def run(self, stop):
        """Osc cycles until the next edge would come too close to stop."""
        while self.next_edge + RESET + OSC_HIGH < stop:
            edge = self.next_edge
            self.number += 1
            number = self.number
            self.vc.to(edge - 50e-9, VC_PEAK)
            self.vc.to(edge + RESET, 0.0)
            self.osc.step(edge, VDD)
            self.osc.step(edge + OSC_HIGH, 0.0)
            if number == self.ready_edge:
                self.ready.step(edge + DELAY, VDD)
                self.summary["ready_us"].append((edge + DELAY - self.event_end) * 1e6)
            if number > self.ready_edge:
                self.clk.step(edge + DELAY, VDD if (number - self.ready_edge) % 2 == 1 else 0.0)
            self.edges.append(edge)
            period = SHORT if (number + 1) % 2 == 0 else LONG
            if number + 1 in (self.ready_edge + 2, self.ready_edge + 3):
                period *= 1 + self.first_error
            period *= 1 + self.stretch.get(number + 1, 0.0)
            self.ramp_start = edge + RESET
            self.next_edge = edge + period
            if number == self.ready_edge + 3:
                first = self.edges[-1] - self.edges[-3]
                self.summary["first_pct"].append(abs(first / (SHORT + LONG) - 1) * 100)
        if stop >= self.next_edge - 50e-9:
            raise ValueError(f"an event at {stop} comes too close to the osc edge at {self.next_edge}")
        self.vc.to(stop, self.vc_at(stop))

    def vc_at(self, time):
        fraction = (time - self.ramp_start) / (self.next_edge - 50e-9 - self.ramp_start)
        return self.vc.value(self.ramp_start) + (VC_PEAK - self.vc.value(self.ramp_start)) * min(max(fraction, 0.0), 1.0)

    def held_pulse(self, time, width):
        self.run(time)
        self.pd.step(time, VDD)
        self.pd.step(time + width, 0.0)

    def restart_pulse(self, time, width, **wake):
        """A PD pulse that the filter passes FILTER after its start, so C ramps on until then."""
        self.pd.step(time, VDD)
        self.pd.step(time + width, 0.0)
        passed = time + FILTER
        self.run(passed)
        for name in ("ready", "clk"):
            if self.waves[name].value(passed) > VDD / 2:
                self.waves[name].step(passed + DELAY, 0.0)
        self.restart.step(passed, VDD)
        self.vc.step(passed, 0.0, 0.2e-6)
        self.release(time + width + HOLD, time + width, **wake)

    def supply_event(self, time, width, kept=False, level=0.0, **wake):
        """VDD falls to level for width. kept: READY and the count survive, osc only pauses."""
        self.run(time)
        down, up = time + SUPPLY_EDGE, time + SUPPLY_EDGE + width
        back = up + SUPPLY_EDGE
        self.vdd.to(time, VDD)
        self.vdd.to(down, level)
        self.vdd.to(up, level)
        self.vdd.to(back, VDD)
        high = [name for name in ("clk", "ready") if self.waves[name].value(time) > VDD / 2]
        for name in high:
            self.waves[name].to(time, VDD)
            self.waves[name].to(down, level)
            self.waves[name].to(up, level)
            self.waves[name].to(back, VDD if kept else level)
        self.vc.to(down, 0.0)
        if kept:
            # the cycle in progress starts again from VSS once VDD is back
            self.vc.to(back, 0.0)
            self.ramp_start = back
            delay = back - self.edges[-1]
            self.next_edge += delay
            self.summary["held_pct"].append(delay / (SHORT + LONG) * 100)
            return
        self.restart.to(up, level)
        self.restart.to(back, VDD)
        self.release(back + HOLD, back, **wake)

    def supply_step(self, time, levels, delay=0.0, drop=False):
        """VDD through levels, (time after the start, volts) pairs, with PD low. The outputs stay
        at VDD. delay stretches the osc period in progress, and drop takes READY low and restarts
        the macro once VDD is back."""
        self.run(time)
        back = time + levels[-1][0]
        if back >= self.next_edge - 50e-9:
            raise ValueError(f"the step from {time} to {back} reaches the osc edge at {self.next_edge}")
        for offset, level in levels:
            self.vdd.to(time + offset, level)
        self.vdd.to(back, VDD)
        if not drop:
            self.next_edge += delay
            self.summary["step_pct"] = [delay / (SHORT + LONG) * 100]
            return
        fall = time + levels[1][0]
        for name in ("clk", "ready"):
            if self.waves[name].value(fall) > VDD / 2:
                self.waves[name].step(fall + DELAY, 0.0)
        self.restart.step(fall, VDD)
        self.vc.step(fall, 0.0, 0.2e-6)
        self.release(back + HOLD, back)

    def end(self, stop, folder, columns=None):
        self.run(stop)
        for name in self.NAMES:
            if name != "vc":
                self.waves[name].to(stop, self.waves[name].points[-1][1])
        chosen = columns or self.NAMES
        write(folder, "modes.dat", chosen, [self.waves[name] for name in chosen], dense(0, stop, 400))
        (HERE / folder / "expected.json").write_text(json.dumps(self.summary, indent=1) + "\n")


def modes_pulses(folder, delays, errors, steps, held_stretch=0.0, columns=None, stop=2000e-6):
    """Release, READY, held pulses of 3 ns and 300 ns, a 3 us pulse that restarts, READY."""
    record = ModesRecord()
    record.pd.step(10e-6, 0.0)
    record.release(10e-6, 10e-6, delay=delays[0], first_error=errors[0], step=steps[0],
                   stretch={13: held_stretch})
    # the CLK period from edge 11 to 13 holds both short pulses
    record.summary["held_pct"].append(held_stretch * LONG / (SHORT + LONG) * 100)
    record.held_pulse(770e-6, 3e-9)
    record.held_pulse(800e-6, 300e-9)
    record.restart_pulse(1000e-6, 3e-6, delay=delays[1], first_error=errors[1], head=steps[1])
    record.end(stop, folder, columns)
    return record


def modes_ramp(folder, ready_edge=8):
    record = ModesRecord(ramp=True)
    record.release(RAMP + 15e-6, RAMP, ready_edge=ready_edge)
    record.end(RAMP + 1000e-6, folder)


def modes_supply(folder, kept):
    record = ModesRecord()
    record.pd.step(10e-6, 0.0)
    record.release(10e-6, 10e-6)
    record.supply_event(770e-6, 10e-6, kept=kept, first_error=0.02)
    record.end(1800e-6, folder)


# VDD as (time, volts) for the three kinds of 0.4 V step: up and back from the bottom of the
# supply range, down and back from its top, and from 1.8 V through the bottom of the range
STEP_EDGE = 100e-9
STEP_HOLD = 20e-6
STEP_SHAPES = {
    "up": [(0, VDD), (STEP_EDGE, VDD + 0.4), (STEP_EDGE + STEP_HOLD, VDD + 0.4),
           (2 * STEP_EDGE + STEP_HOLD, VDD)],
    "down": [(0, VDD), (STEP_EDGE, VDD - 0.4), (STEP_EDGE + STEP_HOLD, VDD - 0.4),
             (2 * STEP_EDGE + STEP_HOLD, VDD)],
    "through": [(0, VDD), (10e-6, 1.6), (15e-6, 1.6), (15e-6 + STEP_EDGE, 2.0),
                (15e-6 + STEP_EDGE + STEP_HOLD, 2.0), (15e-6 + 2 * STEP_EDGE + STEP_HOLD, 1.6),
                (20e-6 + 2 * STEP_EDGE + STEP_HOLD, 1.6), (30e-6 + 2 * STEP_EDGE + STEP_HOLD, VDD)],
}


def modes_step(folder, shape, delay=0.0, drop=False):
    """Release, READY, a supply step between osc edges 13 and 14, settled CLK periods."""
    record = ModesRecord()
    record.pd.step(10e-6, 0.0)
    record.release(10e-6, 10e-6, first_error=0.01)
    record.supply_step(830e-6, STEP_SHAPES[shape], delay=delay, drop=drop)
    record.end(2000e-6 if drop else 1400e-6, folder)


def datasheet_values(folder):
    """values.csv of a sign-off run, with the tt figure neither the least nor the greatest."""
    corners = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
    spread = [5.0, 3.0, 9.0, 4.0, 7.0]
    lines = ["row,where,value,unit,netlist"]
    macro = [("clk_corners", "kHz"), ("clk_every_corner", "%"), ("ready_time", "us"), ("first_period", "%"),
             ("drift", "ppm/C"), ("line_sensitivity", "%/V"), ("jitter", "ppm"), ("regulator_phase_margin", "deg"),
             ("filter_width", "us")]
    for index, (row, unit) in enumerate(macro):
        lines += [f"{row},{corner},{factor * (index + 1)},{unit},schematic" for corner, factor in zip(corners, spread)]
    lines.append('mismatch_sigma,"tt, sigma/mean of 30 samples",0.0375,,schematic')
    lines.append("supply_current,tt,72.5,nA,schematic")
    lines.append("powerdown_current,tt,0.35,nA,schematic")
    for corner, start, static, error in zip(corners, [260, 330, 190, 300, 185], [0.004, 0.003, 0.008, 0.0035, 0.0075],
                                            [1.5, 0.5, 2.5, 1.0, 2.0]):
        lines.append(f"bias_startup,{corner},{start},us,configured")
        lines.append(f"startup_static,{corner},{static},nA,configured")
        lines.append(f"model_agreement,{corner},{error},%,schematic")
    path = HERE / folder / "values.csv"
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main():
    square_record("wave_square", period=50e-6, duty=0.3, count=6)
    ramp_record("wave_ramp")

    # wake: release 1 later READY, release 2 worse first period; then the reverse
    wake_record("wake_late1", delays=(40e-6, 20e-6), errors=(0.01, 0.03))
    wake_record("wake_late2", delays=(20e-6, 40e-6), errors=(0.03, 0.01))
    wake_record("wake_pedestal", delays=(40e-6, 20e-6), errors=(0.01, 0.03), pedestal_cycle=(1, 3))
    wake_record("wake_dump", delays=(40e-6, 20e-6), errors=(0.01, 0.03), dump_cycle=(0, 1))
    wake_record("wake_no_vdig", delays=(40e-6, 20e-6), errors=(0.01, 0.03),
                columns=["vdd", "pd", "clk", "ready", "osc", "vc"])
    wake_record("wake_garbled", delays=(40e-6, 20e-6), errors=(0.01, 0.03))
    garble("wake_garbled", "wake.dat", 40, " 1.0e-4  1.8  0.0  0.0  x  0.0  0.0  1.1")
    wake_record("wake_short_line", delays=(40e-6, 20e-6), errors=(0.01, 0.03))
    garble("wake_short_line", "wake.dat", 40, " 1.0e-4  1.8  0.0")

    # drift: falling, rising and peaked with temperature
    temps = [0, 10, 27, 40, 55, 70]
    points_files("drift_falling", "drift", dict(zip(temps, [8100, 8060, 8000, 7970, 7950, 7930])))
    points_files("drift_rising", "drift", dict(zip(temps, [7930, 7950, 7970, 8000, 8060, 8100])))
    points_files("drift_peaked", "drift", dict(zip(temps, [7980, 8020, 8050, 8010, 7960, 7900])))
    points_files("drift_no_27", "drift", {0: 8100, 40: 7970, 70: 7930})

    # line: peak at 1.8 V, steeper low segment, steeper high segment
    supplies = ["1.6", "1.8", "2.0"]
    points_files("line_peak", "line", dict(zip(supplies, [7800, 8000, 7820])))
    points_files("line_low_steep", "line", dict(zip(supplies, [7840, 8000, 8100])))
    points_files("line_high_steep", "line", dict(zip(supplies, [7900, 8000, 8160])))

    # mismatch: one point, and one with too few edges
    vdd, osc = osc_record(8200)
    write("mismatch_one", "mismatch.dat", ["vdd", "osc"], [vdd, osc])
    vdd, osc = osc_record(8200, periods=5)
    write("mismatch_few", "mismatch.dat", ["vdd", "osc"], [vdd, osc])

    # supply: running then power-down, and a record that ends too soon
    supply_record("supply_ok", running_na=40.0, pulse_fc=5.0, tail_us=800)
    supply_record("supply_short", running_na=40.0, pulse_fc=5.0, tail_us=400)

    # modes: worse first period, step and READY time in either wake, in both orders
    modes_pulses("modes_pulses_a", delays=(5e-6, 25e-6), errors=(0.01, 0.03), steps=(0.03, 0.02))
    modes_pulses("modes_pulses_b", delays=(25e-6, 5e-6), errors=(0.03, 0.01), steps=(0.02, 0.03))
    modes_pulses("modes_held_stretch", delays=(5e-6, 5e-6), errors=(0.01, 0.01), steps=(0.0, 0.0),
                 held_stretch=0.1)
    modes_ramp("modes_ramp_ok")
    modes_ramp("modes_ramp_seven", ready_edge=7)
    modes_supply("modes_cycle", kept=False)
    modes_supply("modes_cycle_kept", kept=True)
    modes_step("modes_step_up", "up")
    modes_step("modes_step_down", "down", delay=3e-6)
    modes_step("modes_step_through", "through", delay=5e-6)
    modes_step("modes_step_drop", "through", drop=True)

    # modes records that cannot be measured
    modes_pulses("modes_no_restart", delays=(5e-6, 5e-6), errors=(0.0, 0.0), steps=(0.0, 0.0),
                 columns=["vdd", "pd", "clk", "ready", "osc", "vc"])
    modes_pulses("modes_garbled", delays=(5e-6, 5e-6), errors=(0.0, 0.0), steps=(0.0, 0.0))
    garble("modes_garbled", "modes.dat", 60, " 2.0e-4  1.8  0.0  0.0  1.8  0.0  nan  0.0")
    modes_pulses("modes_short", delays=(5e-6, 5e-6), errors=(0.0, 0.0), steps=(0.0, 0.0), stop=1700e-6)

    # datasheet table: five corners, tt in the middle, single figures at tt
    datasheet_values("datasheet_values")


if __name__ == "__main__":
    main()
