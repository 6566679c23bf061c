from pathlib import Path

import numpy as np
import pytest

from sictock_measure.wave import (MeasureError, average, crossings, high_fraction, logic_edges,
                                  periods, read)

CASES = Path(__file__).resolve().parent / "cases"
EDGE = 2e-9


# SQUARE WAVE
@pytest.fixture
def square():
    return read(CASES / "wave_square" / "square.dat", ["vdd", "square"])


def test_rising_edges_sit_mid_edge(square):
    rises = logic_edges(square, "square", "rising")
    expected = 10e-6 + 50e-6 * np.arange(6) + EDGE / 2
    assert len(rises) == 6
    assert rises == pytest.approx(expected, abs=1e-12)


def test_falling_edges_follow_high_time(square):
    falls = logic_edges(square, "square", "falling")
    expected = 10e-6 + 50e-6 * np.arange(6) + 0.3 * 50e-6 + EDGE / 2
    assert falls == pytest.approx(expected, abs=1e-12)


def test_period(square):
    rises = logic_edges(square, "square", "rising")
    assert periods(rises) == pytest.approx(np.full(5, 50e-6), rel=1e-9)


def test_duty_is_high_time(square):
    rises = logic_edges(square, "square", "rising")
    falls = logic_edges(square, "square", "falling")
    assert high_fraction(rises, falls) == pytest.approx(0.3, abs=1e-6)


def test_duty_needs_one_fall_each_period(square):
    rises = logic_edges(square, "square", "rising")
    with pytest.raises(MeasureError):
        high_fraction(rises, np.array([]))


# RAMPS
@pytest.fixture
def ramp():
    return read(CASES / "wave_ramp" / "ramp.dat", ["vdd", "ramp"])


def test_rising_ramp_crossing(ramp):
    rises = crossings(ramp["time"], ramp["ramp"], 0.9, "rising", 0.18)
    assert rises == pytest.approx([5e-6], abs=1e-12)


def test_falling_ramp_crossing(ramp):
    falls = crossings(ramp["time"], ramp["ramp"], 0.9, "falling", 0.18)
    assert falls == pytest.approx([30e-6], abs=1e-12)


def test_crossing_at_other_level(ramp):
    rises = crossings(ramp["time"], ramp["ramp"], 0.45, "rising", 0.1)
    falls = crossings(ramp["time"], ramp["ramp"], 0.45, "falling", 0.1)
    assert rises == pytest.approx([2.5e-6], abs=1e-12)
    assert falls == pytest.approx([35e-6], abs=1e-12)


def test_trapezoid_average_on_uneven_steps(ramp):
    assert average(ramp["time"], ramp["ramp"], 0, 40e-6) == pytest.approx(1.125, rel=1e-9)


def test_average_of_partial_window(ramp):
    # 5 to 25 us: 0.9 to 1.8 V over 5 us, 1.8 V for 10 us, 1.8 to 1.35 V over 5 us
    expected = (1.35 * 5 + 1.8 * 10 + 1.575 * 5) / 20
    assert average(ramp["time"], ramp["ramp"], 5e-6, 25e-6) == pytest.approx(expected, rel=1e-9)


def test_average_keeps_sign(ramp):
    assert average(ramp["time"], -ramp["ramp"], 0, 40e-6) == pytest.approx(-1.125, rel=1e-9)


def test_window_outside_record_fails(ramp):
    with pytest.raises(MeasureError):
        average(ramp["time"], ramp["ramp"], 0, 50e-6)


def test_noise_inside_band_is_one_edge():
    time = np.array([0, 1, 2, 3, 4, 5, 6.0])
    signal = np.array([0, 0.85, 0.95, 0.85, 0.95, 1.8, 1.8])
    assert crossings(time, signal, 0.9, "rising", 0.18) == pytest.approx([3.5])


# READING
def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read(tmp_path / "none.dat", ["vdd"])


def test_missing_column(tmp_path):
    (tmp_path / "a.dat").write_text(" time v(vdd)\n 0 1.8\n 1 1.8\n")
    with pytest.raises(MeasureError, match="no column osc"):
        read(tmp_path / "a.dat", ["vdd", "osc"])


@pytest.mark.parametrize("line", [" 2 1.8 x", " 2 1.8", " 2 1.8 0.1 0.2", " 2 nan 0.1", " time v(vdd) v(osc)"])
def test_garbled_line(tmp_path, line):
    (tmp_path / "a.dat").write_text(f" time v(vdd) v(osc)\n 0 1.8 0\n 1 1.8 0\n{line}\n 3 1.8 0\n")
    with pytest.raises(MeasureError):
        read(tmp_path / "a.dat", ["vdd", "osc"])


def test_time_going_backwards(tmp_path):
    (tmp_path / "a.dat").write_text(" time v(vdd)\n 0 1.8\n 2 1.8\n 1 1.8\n")
    with pytest.raises(MeasureError, match="backwards"):
        read(tmp_path / "a.dat", ["vdd"])


def test_plain_and_v_names(tmp_path):
    (tmp_path / "a.dat").write_text(" time v(vdd) idd\n 0 1.8 1e-9\n 1 1.8 2e-9\n")
    wave = read(tmp_path / "a.dat", ["vdd", "idd"])
    assert wave["idd"] == pytest.approx([1e-9, 2e-9])
