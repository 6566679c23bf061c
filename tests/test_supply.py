import os
import subprocess
import sys
from pathlib import Path

import pytest

from sictock_measure.supply import measure
from sictock_measure.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_running_current_over_whole_periods():
    values = dict(measure(CASES / "supply_ok" / "supply.dat")[0])
    assert values["idd_na"] == pytest.approx(40.0 + 5e-15 / 62.5e-6 * 1e9, rel=1e-6)


def test_power_down_current():
    values = dict(measure(CASES / "supply_ok" / "supply.dat")[0])
    assert values["ipd_na"] == pytest.approx(0.5, rel=1e-6)


def test_record_too_short_after_power_down():
    with pytest.raises(MeasureError, match="500 us needed"):
        measure(CASES / "supply_short" / "supply.dat")


def test_missing_file(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "sictock_measure.supply"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_idd_column(tmp_path):
    text = (CASES / "supply_ok" / "supply.dat").read_text().replace(" idd ", " i(vdd) ")
    (tmp_path / "supply.dat").write_text(text)
    with pytest.raises(MeasureError, match="idd"):
        measure(tmp_path / "supply.dat")
