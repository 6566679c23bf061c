#!/usr/bin/env python3
"""Write the synthetic records of the frequency-trim, LG-span and trim-table tests.

The osc waves are piecewise linear, written at their breakpoints, so the expected figures
follow from the frequencies below. Run it from anywhere; it rewrites its own folders.
"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from make_cases import STAMP, VDD, Wave, dense, write  # noqa: E402

# CLK in Hz at each FT code of the trim bench; 128 to 129 is the largest step, 0.65%
FT_CLK = {0: 12600.0, 1: 12530.0, 127: 7620.0, 128: 7590.0, 129: 7540.65, 255: 4150.0}
# the same with the largest step at 0 to 1, 0.8%, and 0.3% at 128 to 129
FT_CLK_FIRST = {**FT_CLK, 1: 12499.2, 129: 7567.23}
NOMINAL_PERIOD = 62.5e-6    # core period at the nominal code, CLK 8 kHz
TOP_FLOOR = -1.2e-3         # VC at the ramp start at FT 255
LG_CLK = {0: {0: 4790.0, 27: 4870.0, 70: 4900.0}, 15: {0: 8380.0, 27: 8360.0, 70: 8240.0}}


def osc_wave(clk_hz, settling_error=0.1, tail_error=0.3, measured=3, vc_floor=None):
    """One settling period off by settling_error, measured periods, then one off by tail_error."""
    vdd, osc, vc = Wave(VDD), Wave(), Wave()
    vdd.to(1e-6, VDD)
    period = 1 / (2 * clk_hz)
    time = 5e-6
    for number in range(1, measured + 3):
        osc.step(time, VDD)
        osc.step(time + period * 0.02, 0.0)
        if vc_floor is not None:
            vc.to(time, 0.1)
            vc.to(time + period * 0.01, vc_floor)
        if number == 1:
            time += period * (1 + settling_error)
        elif number == measured + 2:
            time += period * (1 + tail_error)
        else:
            time += period
    for wave in (vdd, osc, vc):
        wave.to(time, wave.points[-1][1])
    return vdd, osc, vc


def core_record(folder, period=NOMINAL_PERIOD, cycles=9):
    """A settled core as in the core bench's tests: reset, ramp to VREF, trip."""
    ramp, reset, vref, trip = 0.75 * period, 1e-6, 0.1, 0.45
    time = np.arange(0, cycles * period, 20e-9)
    phase = np.mod(time, period)
    resetting = phase < reset
    vc = np.where(resetting, 0.0, vref / ramp * (phase - reset))
    vcomp = np.where(vc < vref, vc, vref + (vc - vref) / (vref / ramp) * 0.2e6)
    trip_time = reset + ramp + (trip - vref) / 0.2e6
    trip_b = np.where((phase > trip_time) | resetting, 0.0, VDD)
    rst = np.where(resetting, 1.0, 0.0)
    osc = np.where(resetting, VDD, 0.0)
    columns = [time, np.full_like(time, VDD), osc, vc, np.full_like(time, vref), vcomp, trip_b, rst]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    (HERE / folder).mkdir(parents=True, exist_ok=True)
    (HERE / folder / "core.dat").write_text(f"{STAMP}\ntime vdd osc vc vref vcomp trip_b rst\n{rows}\n")


def ft_case(folder, clk, top_measured=3):
    core_record(folder)
    for code, frequency in clk.items():
        if code == 255:
            vdd, osc, vc = osc_wave(frequency, measured=top_measured, vc_floor=TOP_FLOOR)
            write(folder, f"ft_{code}.dat", ["vdd", "osc", "vc"], [vdd, osc, vc], dense(0, osc.points[-1][0], 50))
        else:
            vdd, osc, _ = osc_wave(frequency)
            write(folder, f"ft_{code}.dat", ["vdd", "osc"], [vdd, osc], dense(0, osc.points[-1][0], 50))


def lg_case(folder):
    for code, points in LG_CLK.items():
        for temperature, frequency in points.items():
            # the drift post reads two settling and four measured periods
            vdd, osc = Wave(VDD), Wave()
            vdd.to(1e-6, VDD)
            period, time = 1 / (2 * frequency), 5e-6
            for number in range(1, 9):
                osc.step(time, VDD)
                osc.step(time + period * 0.3, 0.0)
                time += period * (1.1 if number <= 2 else 1.3 if number == 7 else 1.0)
            vdd.to(time, VDD)
            osc.to(time, 0.0)
            write(folder, f"lg{code}_{temperature}.dat", ["vdd", "osc"], [vdd, osc], dense(0, time, 50))


def trim_logs(folder):
    """signoff sim output of every LG code and a few FT codes, as make trim_table keeps it."""
    out = HERE / folder
    out.mkdir(parents=True, exist_ok=True)
    for code in range(16):
        f27 = 4.87 + 0.23 * code
        f0, f70 = f27 * (1 - 0.0003 * (8 - code)), f27 * (1 + 0.0004 * (8 - code))
        drift = 1e6 * (max(f0, f27, f70) - min(f0, f27, f70)) / (f27 * 70)
        (out / f"lg_{code}.log").write_text(
            f"drift3 tt lg={code}.0: drift_ppm={drift:.5g}, f_0_khz={f0:.5g}, f_27_khz={f27:.5g}, "
            f"f_70_khz={f70:.5g}\nNot a sign-off. Extracted netlists; runs in build/signoff/trim_lg{code}/spec\n")
    for code, clk in {0: 12.676, 109: 7.88, 128: 7.59, 255: 4.149}.items():
        (out / f"ft_{code}.log").write_text(f"ft_point tt ft={code}.0: clk_khz={clk}\n")


def main():
    ft_case("ft_ok", FT_CLK)
    ft_case("ft_first_largest", FT_CLK_FIRST)
    ft_case("ft_top_short", FT_CLK, top_measured=2)
    lg_case("lg_ends_ok")
    trim_logs("trim_logs")
    (HERE / "trim_logs_corner").mkdir(exist_ok=True)
    for path in (HERE / "trim_logs").glob("*.log"):
        text = path.read_text()
        if path.name == "lg_3.log":
            text = text.replace("drift3 tt ", "drift3 ss_cold ")
        (HERE / "trim_logs_corner" / path.name).write_text(text)


if __name__ == "__main__":
    main()
