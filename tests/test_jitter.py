import numpy as np
import pytest

from sictock_measure.jitter import charge_variance, estimate, measure, operating_point, threshold_variance
from sictock_measure.wave import MeasureError

PERIOD = 61e-6
FREQUENCY = np.logspace(0, 6, 61)


# CHARGE NOISE
def test_white_current_gives_half_period():
    density = np.full_like(FREQUENCY, 1e-15)
    assert charge_variance(FREQUENCY, density, PERIOD) == pytest.approx(1e-30 * PERIOD / 2, rel=0.02)


def test_charge_variance_follows_density_squared():
    low = charge_variance(FREQUENCY, np.full_like(FREQUENCY, 1e-15), PERIOD)
    high = charge_variance(FREQUENCY, np.full_like(FREQUENCY, 2e-15), PERIOD)
    assert high / low == pytest.approx(4, rel=1e-9)


# TRIP NOISE
def test_white_vref_integrates_from_one_over_period():
    density = np.full_like(FREQUENCY, 1e-6)
    expected = 1e-12 * (1e6 - 1 / PERIOD)
    assert threshold_variance(FREQUENCY, density, PERIOD) == pytest.approx(expected, rel=0.03)


def test_trip_band_too_narrow_fails():
    with pytest.raises(MeasureError):
        threshold_variance(np.array([1.0, 10.0]), np.array([1e-6, 1e-6]), PERIOD)


# ESTIMATE
def test_estimate_known_answer():
    current = np.full_like(FREQUENCY, 1e-15)
    silent = np.full_like(FREQUENCY, 0.0)
    total, from_charge, from_trip = estimate(2.5e-9, 0.1, FREQUENCY, current, FREQUENCY, silent, PERIOD)
    expected = 1e6 * 1e-15 * np.sqrt(PERIOD / 2) / (2.5e-9 * PERIOD)
    assert from_charge == pytest.approx(expected, rel=0.02)
    assert from_trip == 0
    assert total == pytest.approx(from_charge, rel=1e-9)


def test_estimate_doubles_with_half_the_current():
    current = np.full_like(FREQUENCY, 1e-15)
    vref = np.full_like(FREQUENCY, 1e-7)
    full = estimate(2.5e-9, 0.1, FREQUENCY, current, FREQUENCY, vref, PERIOD)[1]
    half = estimate(1.25e-9, 0.1, FREQUENCY, current, FREQUENCY, vref, PERIOD)[1]
    assert half / full == pytest.approx(2, rel=1e-9)


# INPUTS
def write_case(folder, log, current="1e-15", vref="1e-7"):
    (folder / "run.log").write_text(log)
    rows = "\n".join(f" {f:.6e}  {current}" for f in FREQUENCY)
    (folder / "current_noise.dat").write_text(" frequency  current_noise\n" + rows + "\n")
    rows = "\n".join(f" {f:.6e}  {vref}" for f in FREQUENCY)
    (folder / "vref_noise.dat").write_text(" frequency  vref_noise\n" + rows + "\n")


def test_measure_reads_its_files(tmp_path):
    write_case(tmp_path, "charge_na = 2.5\nvref_v = 0.1\n")
    figures = dict(measure(tmp_path)[0])
    assert figures["charge_jitter_ppm"] == pytest.approx(1e6 * 1e-15 * np.sqrt(PERIOD / 2) / (2.5e-9 * PERIOD), rel=0.02)
    assert figures["period_jitter_ppm"] >= figures["charge_jitter_ppm"]


def test_missing_spectrum_fails(tmp_path):
    write_case(tmp_path, "charge_na = 2.5\nvref_v = 0.1\n")
    (tmp_path / "vref_noise.dat").unlink()
    with pytest.raises(MeasureError):
        measure(tmp_path)


def test_garbled_spectrum_fails(tmp_path):
    write_case(tmp_path, "charge_na = 2.5\nvref_v = 0.1\n", current="nan-ish")
    with pytest.raises(MeasureError):
        measure(tmp_path)


@pytest.mark.parametrize("log", [
    "vref_v = 0.1\n",
    "charge_na = 2.5\ncharge_na = 2.6\nvref_v = 0.1\n",
    "charge_na = -2.5\nvref_v = 0.1\n",
    "charge_na = many\nvref_v = 0.1\n",
])
def test_bad_operating_point_fails(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(MeasureError):
        operating_point(tmp_path / "run.log")
