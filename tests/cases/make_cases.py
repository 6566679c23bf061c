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


if __name__ == "__main__":
    main()
