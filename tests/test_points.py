import os
import subprocess
import sys
from pathlib import Path

import pytest

from sictock_measure.points import drift, lg_ends, line, mismatch
from sictock_measure.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(case, name):
    env = dict(os.environ, SIGNOFF_DIR=str(CASES / case))
    return subprocess.run([sys.executable, "-m", "sictock_measure.points", name], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def drift_ppm(high, low, room):
    return 1e6 * (high - low) / (room * 70)


# DRIFT
@pytest.mark.parametrize("case, expected", [
    ("drift_falling", drift_ppm(8100, 7930, 8000)),
    ("drift_rising", drift_ppm(8100, 7930, 7970)),
    ("drift_peaked", drift_ppm(8050, 7900, 8050)),
])
def test_drift_box(case, expected):
    values = dict(drift(CASES / case)[0])
    assert values["drift_ppm"] == pytest.approx(expected, rel=1e-6)


def test_drift_points_are_clk():
    values = dict(drift(CASES / "drift_falling")[0])
    assert values["f_0_khz"] == pytest.approx(8.1, rel=1e-6)
    assert values["f_27_khz"] == pytest.approx(8.0, rel=1e-6)
    assert values["f_70_khz"] == pytest.approx(7.93, rel=1e-6)


def test_drift_needs_27():
    with pytest.raises(MeasureError, match="27"):
        drift(CASES / "drift_no_27")


# LINE
def test_line_peak_at_nominal():
    values = dict(line(CASES / "line_peak")[0])
    assert values["line_pct_v"] == pytest.approx(12.5, rel=1e-6)
    assert values["f_1v8_khz"] == pytest.approx(8.0, rel=1e-6)


@pytest.mark.parametrize("case", ["line_low_steep", "line_high_steep"])
def test_line_takes_steeper_segment(case):
    values = dict(line(CASES / case)[0])
    assert values["line_pct_v"] == pytest.approx(10.0, rel=1e-6)


# MISMATCH
def test_mismatch_skips_settling_and_tail():
    values = dict(mismatch(CASES / "mismatch_one")[0])
    assert values["clk_khz"] == pytest.approx(8.2, rel=1e-6)


def test_too_few_edges():
    with pytest.raises(MeasureError, match="needed"):
        mismatch(CASES / "mismatch_few")


# COMMAND
def test_command_line_output():
    result = run("line_peak", "line")
    assert result.returncode == 0
    assert "line_pct_v = 12.5" in result.stdout.splitlines()


@pytest.mark.parametrize("case, name", [("mismatch_few", "mismatch"), ("drift_no_27", "drift"),
                                        ("wake_late1", "drift"), ("line_peak", "jitter")])
def test_failures_print_no_figure(case, name):
    result = run(case, name)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_garbled_point(tmp_path):
    lines = (CASES / "line_peak" / "line_1.8.dat").read_text().splitlines()
    lines[10] = lines[10].replace("e", "E+", 1) + " 0"
    for key in ("1.6", "2.0"):
        (tmp_path / f"line_{key}.dat").write_text((CASES / "line_peak" / f"line_{key}.dat").read_text())
    (tmp_path / "line_1.8.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        line(tmp_path)


def test_missing_osc_column(tmp_path):
    for key in ("1.6", "1.8", "2.0"):
        text = (CASES / "line_peak" / f"line_{key}.dat").read_text().replace("v(osc)", "v(out)")
        (tmp_path / f"line_{key}.dat").write_text(text)
    with pytest.raises(MeasureError, match="osc"):
        line(tmp_path)


# LG SPAN
def test_lg_ends_slopes_have_their_signs():
    values = dict(lg_ends(CASES / "lg_ends_ok")[0])
    assert values["lg0_slope_ppm"] == pytest.approx(1e6 * (4900 - 4790) / (4870 * 70), rel=1e-6)
    assert values["lg15_slope_ppm"] == pytest.approx(1e6 * (8240 - 8380) / (8360 * 70), rel=1e-6)
    assert values["lg0_drift_ppm"] == pytest.approx(drift_ppm(4900, 4790, 4870), rel=1e-6)
    assert values["lg15_drift_ppm"] == pytest.approx(drift_ppm(8380, 8240, 8360), rel=1e-6)
    assert values["lg15_f_27_khz"] == pytest.approx(8.36, rel=1e-6)


def test_lg_ends_need_both_codes(tmp_path):
    for path in (CASES / "lg_ends_ok").glob("lg0_*.dat"):
        (tmp_path / path.name).write_bytes(path.read_bytes())
    with pytest.raises(MeasureError, match="no lg15_KEY.dat"):
        lg_ends(tmp_path)
