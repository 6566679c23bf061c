import shutil
import sys
from pathlib import Path

import pytest

from sictock_measure.ft import measure
from sictock_measure.wave import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

from make_trim_cases import FT_CLK, NOMINAL_PERIOD, TOP_FLOOR  # noqa: E402


def figures(case):
    return dict(measure(CASES / case)[0])


def test_range_is_against_the_nominal_clk():
    values = figures("ft_ok")
    nominal = 1 / NOMINAL_PERIOD / 2
    assert values["clk_nominal_khz"] == pytest.approx(nominal / 1e3, rel=1e-4)
    assert values["range_bottom"] == pytest.approx(FT_CLK[0] / nominal, rel=1e-4)
    assert values["range_top"] == pytest.approx(FT_CLK[255] / nominal, rel=1e-4)
    assert values["clk_bottom_khz"] == pytest.approx(12.6, rel=1e-5)
    assert values["clk_top_khz"] == pytest.approx(4.15, rel=1e-5)


def test_steps_are_signed_and_the_largest_is_taken():
    values = figures("ft_ok")
    assert values["step_0_1_pct"] == pytest.approx((12530 - 12600) / 12600 * 100, rel=1e-4)
    assert values["step_127_128_pct"] == pytest.approx((7590 - 7620) / 7620 * 100, rel=1e-4)
    assert values["step_128_129_pct"] == pytest.approx(-0.65, rel=1e-3)
    assert values["step_pct"] == pytest.approx(0.65, rel=1e-3)


def test_largest_step_wherever_it_is():
    values = figures("ft_first_largest")
    assert values["step_0_1_pct"] == pytest.approx(-0.8, rel=1e-3)
    assert values["step_128_129_pct"] == pytest.approx(-0.3, rel=1e-3)
    assert values["step_pct"] == pytest.approx(0.8, rel=1e-3)


def test_ramp_start_at_the_top_code():
    assert figures("ft_ok")["vc_start_top_mv"] == pytest.approx(-TOP_FLOOR * 1e3, rel=1e-6)


def test_core_figures_at_the_nominal_code():
    values = figures("ft_ok")
    assert values["period_us"] == pytest.approx(NOMINAL_PERIOD * 1e6, rel=1e-4)
    assert values["rst_per_cycle"] == 1


def test_too_short_a_top_record_fails():
    with pytest.raises(MeasureError, match="ft_255.dat: 4 osc rising edges, 5 needed"):
        measure(CASES / "ft_top_short")


def test_missing_code_fails(tmp_path):
    case = tmp_path / "missing"
    shutil.copytree(CASES / "ft_ok", case)
    (case / "ft_128.dat").unlink()
    with pytest.raises(MeasureError, match="ft_128.dat"):
        measure(case)


def test_garbled_record_fails(tmp_path):
    case = tmp_path / "garbled"
    shutil.copytree(CASES / "ft_ok", case)
    lines = (case / "ft_1.dat").read_text().splitlines()
    lines[10] = " 1.0e-5  1.8  x"
    (case / "ft_1.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 11"):
        measure(case)
