import numpy as np
import pytest

from sictock_measure.core import measure
from sictock_measure.wave import MeasureError

PERIOD = 60e-6
RAMP = 45e-6        # VC reaches VREF this long after the reset ends
RESET = 1e-6
VREF = 0.1
TRIP = 0.45         # vcomp when trip_b falls through VDD/2
CYCLES = 9


def record(path, extra_reset=None, vc_floor=0.0):
    """A settled core: VC ramps at VREF / RAMP, vcomp rises to the trip, rst discharges."""
    time = np.arange(0, CYCLES * PERIOD, 20e-9)
    phase = np.mod(time, PERIOD)
    resetting = phase < RESET
    ramp_phase = phase - RESET
    vc = np.where(resetting, vc_floor, vc_floor + VREF / RAMP * ramp_phase)
    # vcomp follows VC, then rises at 0.2 V/us from VREF once VC passes VREF
    vcomp = np.where(vc < VREF, vc, VREF + (vc - VREF) / (VREF / RAMP) * 0.2e6)
    trip_time = RESET + RAMP + (TRIP - VREF) / 0.2e6
    trip_b = np.where((phase > trip_time) | resetting, 0.0, 1.8)
    rst = np.where(resetting, 1.0, 0.0)
    if extra_reset is not None:
        rst = np.where((phase > extra_reset) & (phase < extra_reset + 0.3e-6), 1.0, rst)
    osc = np.where(resetting, 1.8, 0.0)
    vref = np.full_like(time, VREF)
    vdd = np.full_like(time, 1.8)
    columns = [time, vdd, osc, vc, vref, vcomp, trip_b, rst]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    path.write_text("time vdd osc vc vref vcomp trip_b rst\n" + rows + "\n")
    return path


def figures(path):
    return dict(measure(path)[0])


def test_known_core(tmp_path):
    values = figures(record(tmp_path / "core.dat"))
    assert values["period_us"] == pytest.approx(PERIOD * 1e6, rel=1e-3)
    assert values["ramp_us"] == pytest.approx(RAMP * 1e6, rel=1e-2)
    assert values["overhead_pct"] == pytest.approx((PERIOD - RAMP) / PERIOD * 100, rel=2e-2)
    assert values["trip_minus_vref_mv"] == pytest.approx((TRIP - VREF) * 1e3, rel=1e-2)
    assert values["rst_per_cycle"] == 1


@pytest.mark.parametrize("floor", [0.004, -0.004])
def test_pedestal_is_reported_either_sign(tmp_path, floor):
    values = figures(record(tmp_path / "core.dat", vc_floor=floor))
    assert values["vc_start_mv"] == pytest.approx(4, rel=1e-3)


def test_second_reset_is_counted(tmp_path):
    values = figures(record(tmp_path / "core.dat", extra_reset=30e-6))
    assert values["rst_per_cycle"] == 2


def test_missing_column_fails(tmp_path):
    path = record(tmp_path / "core.dat")
    text = path.read_text().replace("trip_b", "tripb", 1)
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure(tmp_path / "core.dat")


def test_too_few_cycles_fails(tmp_path):
    path = record(tmp_path / "core.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 3]) + "\n")
    with pytest.raises(MeasureError):
        measure(path)
