import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

import numpy as np

from sictock_measure.modes import measure, supply_events
from sictock_measure.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SETTLED = 125e-6                 # 60 us + 65 us osc periods
RAMP_END = 0.9 * 20e-6           # the 20 us ramp reaches 90% of VDD


def figures(case):
    values, notes = measure(CASES / case / "modes.dat")
    return dict(values), notes


def expected(case):
    return json.loads((CASES / case / "expected.json").read_text())


def run(case):
    env = dict(os.environ, SIGNOFF_DIR=str(CASES / case))
    return subprocess.run([sys.executable, "-m", "sictock_measure.modes", "modes"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


# KNOWN ANSWERS
@pytest.mark.parametrize("case", ["modes_pulses_a", "modes_pulses_b", "modes_ramp_ok", "modes_cycle"])
def test_settled_clock(case):
    values, _ = figures(case)
    assert values["clk_khz"] == pytest.approx(1 / SETTLED / 1e3, rel=1e-6)


@pytest.mark.parametrize("case", ["modes_pulses_a", "modes_pulses_b"])
def test_short_pulses_hold_and_long_one_restarts(case):
    values, notes = figures(case)
    assert values["restarts"] == 2
    assert values["charges_to_ready"] == 8
    assert values["wrong_wakes"] == 0
    assert sum("leaves READY high" in note for note in notes) == 2
    assert sum("restarts the macro" in note for note in notes) == 2


@pytest.mark.parametrize("case", ["modes_pulses_a", "modes_pulses_b"])
def test_worst_first_period_in_either_order(case):
    values, _ = figures(case)
    firsts = expected(case)["first_pct"]
    assert sorted(firsts) == pytest.approx([1, 3])
    assert values["period_err_pct"] == pytest.approx(3, abs=1e-4)


@pytest.mark.parametrize("case", ["modes_pulses_a", "modes_pulses_b"])
def test_worst_step_in_either_order(case):
    values, _ = figures(case)
    assert sorted(expected(case)["step_mv"]) == [20, 30]
    assert values["vc_step_mv"] == pytest.approx(30, abs=1e-6)


@pytest.mark.parametrize("case", ["modes_pulses_a", "modes_pulses_b"])
def test_latest_ready_in_either_order(case):
    values, _ = figures(case)
    times = expected(case)["ready_us"]
    assert times[0] != pytest.approx(times[1], abs=1)
    assert values["ready_us"] == pytest.approx(max(times), abs=1e-3)


def test_held_pulse_period():
    values, notes = figures("modes_held_stretch")
    # one osc period of 65 us stretched by 10% in a 125 us CLK period
    assert expected("modes_held_stretch")["held_pct"] == pytest.approx([5.2])
    assert values["period_err_pct"] == pytest.approx(5.2, abs=1e-4)
    assert values["restarts"] == 2


def test_supply_ramp():
    values, notes = figures("modes_ramp_ok")
    assert values["restarts"] == 1
    assert values["charges_to_ready"] == 8
    assert values["wrong_wakes"] == 0
    assert values["ready_us"] == pytest.approx(expected("modes_ramp_ok")["ready_us"][0] + 2, abs=1e-3)
    assert values["vc_step_mv"] == pytest.approx(0, abs=1e-9)


def test_ready_on_the_seventh_charge():
    values, notes = figures("modes_ramp_seven")
    assert values["charges_to_ready"] == 7
    assert values["wrong_wakes"] == 1
    assert "ready_us" not in values
    assert any("7 full charges" in note for note in notes)


def test_power_cycle_restarts():
    values, _ = figures("modes_cycle")
    assert values["restarts"] == 2
    assert values["charges_to_ready"] == 8
    assert values["period_err_pct"] == pytest.approx(2, abs=1e-4)


def test_power_cycle_that_keeps_ready():
    values, notes = figures("modes_cycle_kept")
    assert values["restarts"] == 1
    assert values["period_err_pct"] == pytest.approx(expected("modes_cycle_kept")["held_pct"][0], abs=1e-3)
    assert values["period_err_pct"] > 5
    assert any("supply event" in note and "leaves READY high" in note for note in notes)


# SUPPLY STEPS
@pytest.mark.parametrize("case", ["modes_step_up", "modes_step_down", "modes_step_through"])
def test_step_that_keeps_ready(case):
    values, notes = figures(case)
    assert values["step_ready_drops"] == 0
    assert values["step_period_pct"] == pytest.approx(expected(case)["step_pct"][0], abs=1e-6)
    assert values["restarts"] == 1
    assert any("supply step" in note and "leaves READY high" in note for note in notes)


@pytest.mark.parametrize("levels, kinds", [
    ([2.0, 2.0, 1.6, 1.6, 2.0, 2.0], ["step"]),              # down and back at 2.0 V
    ([1.6, 1.6, 2.0, 2.0, 1.6, 1.6], ["step"]),              # up and back at 1.6 V
    ([1.6, 1.6, 0.7, 0.7, 1.6, 1.6], ["supply"]),            # dip below the range
    ([2.0, 1.6, 2.0, 2.0, 0.0, 2.0], ["step", "supply"]),
    ([1.8, 1.6, 1.6, 1.8, 2.0, 1.6, 1.6, 1.8], ["step", "step"]),
])
def test_step_or_supply_event(levels, kinds):
    time = np.arange(len(levels)) * 2e-6
    assert [event.kind for event in supply_events(time, np.array(levels))] == kinds


def test_step_through_the_level_is_one_event():
    # 1.6 V to 2.0 V in 100 ns passes 1.8 V in one sample
    time = np.array([0, 10, 20, 20.05, 20.1, 40, 40.1, 50, 60]) * 1e-6
    vdd = np.array([1.8, 1.6, 1.6, 1.8, 2.0, 2.0, 1.6, 1.6, 1.8])
    events = supply_events(time, vdd)
    assert [event.kind for event in events] == ["step"]
    assert events[0].end == pytest.approx(60e-6)


def test_step_is_kept_out_of_the_other_figures():
    values, _ = figures("modes_step_through")
    # the step stretches a CLK period by 4%, the first period after READY is 1% off
    assert values["step_period_pct"] == pytest.approx(4, abs=1e-6)
    assert values["period_err_pct"] == pytest.approx(1, abs=1e-6)
    assert values["clk_khz"] == pytest.approx(1 / SETTLED / 1e3, rel=1e-6)


def test_step_that_drops_ready():
    values, notes = figures("modes_step_drop")
    assert values["step_ready_drops"] == 1
    assert values["step_period_pct"] > 100
    assert values["restarts"] == 2
    assert values["charges_to_ready"] == 8
    assert any("READY falls in the supply step" in note for note in notes)


@pytest.mark.parametrize("case", ["modes_pulses_a", "modes_cycle", "modes_ramp_ok"])
def test_no_step_figures_without_a_step(case):
    values, _ = figures(case)
    assert "step_ready_drops" not in values
    assert "step_period_pct" not in values


def test_printed_figures():
    result = run("modes_pulses_a")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["charges_to_ready"]) == 8
    assert float(printed["vc_step_mv"]) == pytest.approx(30, abs=1e-3)


# INPUTS THAT CANNOT BE MEASURED
@pytest.mark.parametrize("case, reason", [
    ("modes_no_restart", "no column restart"),
    ("modes_garbled", "not finite"),
    ("modes_short", "settled CLK periods"),
])
def test_unmeasurable_record_fails(case, reason):
    with pytest.raises(MeasureError, match=reason):
        measure(CASES / case / "modes.dat")
    result = run(case)
    assert result.returncode == 1
    assert " = " not in result.stdout
    assert reason in result.stderr


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure(tmp_path / "modes.dat")


def test_no_ready_after_a_restart_fails(tmp_path):
    lines = (CASES / "modes_pulses_a" / "modes.dat").read_text().splitlines()
    header = lines[1].split()
    cut = [line for line in lines[2:] if float(line.split()[0]) < 1300e-6]
    (tmp_path / "modes.dat").write_text("\n".join([" ".join(header), *cut]) + "\n")
    with pytest.raises(MeasureError, match="no READY rising edge after the PD pulse"):
        measure(tmp_path / "modes.dat")


def test_wrong_arguments():
    result = subprocess.run([sys.executable, "-m", "sictock_measure.modes"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
