import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from sictock_measure.wake import measure
from sictock_measure.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SETTLED = 125e-6                 # 60 us + 65 us osc periods
VDIG, DIP, RECOVERY = 1.1, 0.033, 20e-6


def figures(case):
    values, notes = measure(CASES / case / "wake.dat")
    return dict(values), notes


def expected(case):
    return json.loads((CASES / case / "expected.json").read_text())


def run(case):
    env = dict(os.environ, SIGNOFF_DIR=str(CASES / case))
    return subprocess.run([sys.executable, "-m", "sictock_measure.wake"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def printed(output):
    return [line for line in output.splitlines() if " = " in line]


@pytest.mark.parametrize("case", ["wake_late1", "wake_late2"])
def test_settled_clock(case):
    values, notes = figures(case)
    assert values["clk_khz"] == pytest.approx(1 / SETTLED / 1e3, rel=1e-6)
    assert values["duty_pct"] == pytest.approx(48.0, abs=1e-4)
    assert notes == []


@pytest.mark.parametrize("case", ["wake_late1", "wake_late2"])
def test_ready_is_the_later_release(case):
    values, _ = figures(case)
    times = expected(case)["ready_us"]
    assert times[0] != pytest.approx(times[1], abs=1)
    assert values["ready1_us"] == pytest.approx(times[0], abs=1e-3)
    assert values["ready2_us"] == pytest.approx(times[1], abs=1e-3)
    assert values["ready_us"] == pytest.approx(max(times), abs=1e-3)


@pytest.mark.parametrize("case, errors", [("wake_late1", (1, 3)), ("wake_late2", (3, 1))])
def test_first_error_is_the_worse_release(case, errors):
    values, _ = figures(case)
    firsts = expected(case)["first_us"]
    assert [abs(first / (SETTLED * 1e6) - 1) * 100 for first in firsts] == pytest.approx(list(errors))
    assert values["first_err_pct"] == pytest.approx(max(errors), abs=1e-4)


def test_charges_and_osc_edges():
    values, _ = figures("wake_late1")
    assert values["charges_to_ready"] == 8
    assert values["osc_per_charge"] == pytest.approx(1.0)


def test_vdig_dip():
    values, _ = figures("wake_late1")
    mean = VDIG - 8 * DIP * RECOVERY / 2 / (4 * SETTLED)
    assert values["vdig_min_v"] == pytest.approx(VDIG - DIP, abs=1e-6)
    assert values["vdig_dip_pct"] == pytest.approx((mean - (VDIG - DIP)) / mean * 100, rel=1e-3)


# a pedestal spoils a charge of release 2, a dump at release spoils the first of release 1
@pytest.mark.parametrize("case, spoilt", [("wake_pedestal", 2), ("wake_dump", 1)])
def test_spoilt_charge_withholds_ready(case, spoilt):
    values, notes = figures(case)
    good = 3 - spoilt
    assert "ready_us" not in values
    assert f"ready{spoilt}_us" not in values
    assert values[f"ready{good}_us"] == pytest.approx(expected(case)["ready_us"][good - 1], abs=1e-3)
    assert values["charges_to_ready"] == 7
    assert len(notes) == 1 and f"release {spoilt}" in notes[0]


def test_pedestal_prints_reason_not_ready():
    result = run("wake_pedestal")
    assert "release 2 has 7 full charges" in result.stdout
    assert not any(line.startswith("ready_us") for line in printed(result.stdout))


def test_command_prints_figures():
    result = run("wake_late1")
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in printed(result.stdout)]
    assert names == ["clk_khz", "duty_pct", "ready_us", "ready1_us", "ready2_us", "first_err_pct",
                     "charges_to_ready", "osc_per_charge", "vdig_min_v", "vdig_dip_pct"]


@pytest.mark.parametrize("case", ["wake_no_vdig", "wake_garbled", "wake_short_line", "mismatch_one"])
def test_bad_record_fails_without_figures(case):
    result = run(case)
    assert result.returncode != 0
    assert printed(result.stdout) == []


def test_missing_column_names_it():
    with pytest.raises(MeasureError, match="vdig"):
        figures("wake_no_vdig")


def test_no_run_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "sictock_measure.wake"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert printed(result.stdout) == []


def test_one_release_fails(tmp_path):
    lines = (CASES / "wake_late1" / "wake.dat").read_text().splitlines()
    release2 = expected("wake_late1")["releases"][1]
    kept = [line for line in lines[:2]]
    kept += [line for line in lines[2:] if float(line.split()[0]) < release2 - 40e-6]
    (tmp_path / "wake.dat").write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError):
        measure(tmp_path / "wake.dat")
