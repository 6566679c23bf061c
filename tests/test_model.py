import math
from pathlib import Path

import numpy as np
import pytest

from sictock_measure.model import (
    BOLTZMANN_EV,
    CELSIUS,
    DRIFT_TEMPERATURES,
    PAIR_RATIO,
    block_points,
    cap_fills,
    cap_values,
    channel,
    channel_fit,
    channel_slopes,
    channel_surface,
    mn14_charges,
    OVERDRIVE_FLOOR_V,
    FLOOR_WIDTH_V,
    clk_khz,
    core_cycle,
    drift_figures,
    drift_table,
    expand,
    figures,
    net_lines,
    nodes_of,
    nominal_codes,
    power_fit,
    ramp_cycles,
    running_levels,
    settled_edges,
    slope_factor,
    slope_factors,
    STEP_V,
    trim_levels,
    with_port,
    write_deck,
)
from sictock_measure.wave import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 62.5e-6      # osc period, so CLK is 8 kHz
WIDTH = 1.2e-6        # rst high time
TRIP = 0.6            # vcomp where rst rises
TAU = 30e-9           # VC's discharge time constant
C = 2.0e-12
VC_PEAK = 0.15


# SYNTHETIC CORE
def square(periods=12, period=PERIOD, high=WIDTH, step=5e-9):
    """osc and rst high for WIDTH at the start of every period, with 5 ns edges."""
    points = [(0.0, 0.0)]
    for index in range(periods):
        start = 1e-6 + index * period
        points += [(start, 0.0), (start + step, 1.0), (start + high, 1.0), (start + high + step, 0.0)]
    points.append((1e-6 + periods * period, 0.0))
    time = np.array([point[0] for point in points])
    level = np.array([point[1] for point in points])
    return time, level


def core_record(periods=12):
    """A core cycle: from each rst mid-rise VC falls from VC_PEAK with TAU and vcomp from TRIP,
    then VC ramps to VC_PEAK and vcomp rises to TRIP in the last 2 us of the period."""
    edges_time, level = square(periods)
    starts = edges_time[1:-1].reshape(periods, 4)[:, 0] + 2.5e-9
    fine = np.concatenate([np.linspace(start, start + WIDTH + 10e-9, 400) for start in starts])
    time = np.unique(np.concatenate([np.linspace(0, edges_time[-1], 20000), fine, edges_time, starts]))
    rst = np.interp(time, edges_time, level)
    since = np.full_like(time, np.inf)
    for start in starts:
        since = np.where(time >= start, time - start, since)
    decay = np.exp(-np.where(np.isinf(since), 0, since) / TAU)
    ramp = np.clip((since - WIDTH) / (PERIOD - WIDTH), 0, 1) * VC_PEAK
    late = np.clip((since - (PERIOD - 2e-6)) / 2e-6, 0, 1) * (TRIP - VC_PEAK)
    resetting = since < WIDTH
    vc = np.where(resetting, VC_PEAK * decay, ramp)
    vcomp = np.where(resetting, vc + (TRIP - VC_PEAK) * decay, ramp + late)
    vc = np.where(np.isinf(since), 0.0, vc)
    vcomp = np.where(np.isinf(since), 0.0, vcomp)
    wave = {"vdd": np.full_like(time, VDD), "osc": VDD * rst, "rst": 1.1 * rst, "vc": vc, "vcomp": vcomp}
    return time, wave


def test_clk_is_half_the_osc_frequency():
    time, level = square()
    edges = settled_edges(time, {"vdd": np.full_like(time, VDD), "osc": VDD * level})
    assert len(edges) == 9
    assert clk_khz(edges) == pytest.approx(1 / (2 * PERIOD) / 1e3, rel=1e-6)
    assert clk_khz(edges) == pytest.approx(8.0, rel=1e-6)


def test_settled_edges_are_the_last_eight_periods():
    time, level = square(periods=14, period=PERIOD)
    edges = settled_edges(time, {"vdd": np.full_like(time, VDD), "osc": VDD * level})
    assert edges[-1] == pytest.approx(1e-6 + 13 * PERIOD + 2.5e-9, abs=1e-10)
    assert edges[0] == pytest.approx(1e-6 + 5 * PERIOD + 2.5e-9, abs=1e-10)


def test_too_few_edges_fail():
    time, level = square(periods=10)
    with pytest.raises(MeasureError, match="10 osc rising edges, 11 needed"):
        settled_edges(time, {"vdd": np.full_like(time, VDD), "osc": VDD * level})


def test_core_cycle_reads_trip_width_and_discharge():
    time, wave = core_record()
    edges = settled_edges(time, wave)
    trip, width, conductance = core_cycle(time, wave, edges, C)
    assert trip == pytest.approx(TRIP, abs=2e-3)
    assert width == pytest.approx(WIDTH, rel=1e-3)
    assert conductance == pytest.approx(C / TAU, rel=0.02)


def test_inverted_reset_fails():
    # rst low while it should be high puts the rises at the ends of the pulses
    time, wave = core_record()
    edges = settled_edges(time, wave)
    wave["rst"] = 1.1 - wave["rst"]
    with pytest.raises(MeasureError, match="VC does not discharge"):
        core_cycle(time, wave, edges, C)


def test_flat_reset_fails():
    time, wave = core_record()
    edges = settled_edges(time, wave)
    wave["rst"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="rst swings only"):
        core_cycle(time, wave, edges, C)


def test_ramp_cycles_read_the_settled_resets():
    time, wave = core_record()
    wave.update({net: np.full_like(time, 0.5) for net in ("vbp", "cs", "vg13", "g", "vref")})
    trip, width, tau, levels = ramp_cycles(time, wave)
    assert trip == pytest.approx(TRIP, abs=2e-3)
    assert width == pytest.approx(WIDTH, rel=1e-3)
    assert tau == pytest.approx(TAU, rel=0.02)
    assert levels["vref"] == pytest.approx(0.5)


def test_ramp_cycles_need_settled_resets():
    time, wave = core_record(periods=3)
    with pytest.raises(MeasureError, match="3 resets on the driven ramp, 4 needed"):
        ramp_cycles(time, wave)


def test_with_port_brings_the_net_out():
    text = ".subckt core VDD VSS rst\nX1 vc rst VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends core\n"
    lines = with_port(text, "core", "vc", "core_vc").splitlines()
    assert lines[0] == ".subckt core_vc VDD VSS rst vc"
    assert lines[1].startswith("X1 vc rst") and lines[2] == ".ends core_vc"
    with pytest.raises(MeasureError, match="already a port"):
        with_port(text, "core", "rst", "core_rst")
    with pytest.raises(MeasureError, match="no device of core touches vg"):
        with_port(text, "core", "vg", "core_vg")


# BLOCK RUN
def test_block_points_read_every_temperature():
    points = block_points((CASES / "model_blocks" / "ok.log").read_text(), [17, 27, 37])
    assert points[1] == (27.0, 6.44804e-09, 5.38827e-09, 0.124509)


def test_garbled_block_value_fails():
    with pytest.raises(MeasureError, match="not a number: 6.4480\\?E-09"):
        block_points((CASES / "model_blocks" / "garbled.log").read_text(), [17, 27, 37])


def test_missing_block_temperature_fails():
    with pytest.raises(MeasureError, match="printed temperatures \\[17.0, 27.0\\]"):
        block_points((CASES / "model_blocks" / "short.log").read_text(), [17, 27, 37])


def test_block_nan_fails():
    with pytest.raises(MeasureError, match="not finite"):
        block_points((CASES / "model_blocks" / "nan.log").read_text(), [17, 27, 37])


def test_power_fit_returns_value_and_exponent():
    temperatures = [17, 27, 37]
    values = [5e-9 * ((t + CELSIUS) / (27 + CELSIUS)) ** 1.5 for t in temperatures]
    value, exponent = power_fit(temperatures, values, 27)
    assert value == pytest.approx(5e-9, rel=1e-9)
    assert exponent == pytest.approx(1.5, rel=1e-9)


def test_power_fit_needs_distinct_temperatures():
    with pytest.raises(MeasureError, match="distinct"):
        power_fit([27, 27], [1.0, 1.0], 27)


def test_slope_factor_of_a_weak_inversion_pair_is_one():
    vref = BOLTZMANN_EV * (27 + CELSIUS) * math.log(PAIR_RATIO)
    assert slope_factor(vref, 27) == pytest.approx(1.0)
    assert slope_factor(1.2 * vref, 27) == pytest.approx(1.2)


def source_log(factors, temperatures=(17, 27, 37), current=5e-9):
    """Source lines of a block run whose MN14 falls e-fold per m Ut of source and rises e-fold
    per n Ut of gate, for each (m, n) in factors."""
    lines = ["Note: No compatibility mode selected!"]
    for temperature, (m, n) in zip(temperatures, factors):
        ut = BOLTZMANN_EV * (temperature + CELSIUS)
        source = current * math.exp(-STEP_V / (m * ut))
        gate = current * math.exp(STEP_V / (n * ut))
        lines += [f"block {temperature} 6.4E-09 5.4E-09 0.1245",
                  f"source {temperature} {current:.6E} {source:.6E} {gate:.6E}"]
    return "\n".join(lines)


def test_slope_factors_recover_m_and_n():
    factors = slope_factors(source_log([(1.3, 1.6), (1.2, 1.5), (1.1, 1.4)]), [17, 27, 37])
    assert [point[0] for point in factors] == [17.0, 27.0, 37.0]
    assert [point[1] for point in factors] == pytest.approx([1.3, 1.2, 1.1], rel=1e-5)
    assert [point[2] for point in factors] == pytest.approx([1.6, 1.5, 1.4], rel=1e-5)


def test_slope_factors_of_an_ideal_device_are_one():
    (_, m, n), = slope_factors(source_log([(1.0, 1.0)], [27]), [27])
    assert m == pytest.approx(1.0, rel=1e-5) and n == pytest.approx(1.0, rel=1e-5)


def test_slope_factors_read_beside_the_block_lines():
    log = source_log([(1.2, 1.5)] * 3)
    assert [point[0] for point in block_points(log, [17, 27, 37])] == [17.0, 27.0, 37.0]


def test_rising_source_current_fails():
    with pytest.raises(MeasureError, match="no subthreshold device"):
        slope_factors("source 27 2E-09 5E-09 8E-09", [27])


def test_falling_gate_current_fails():
    with pytest.raises(MeasureError, match="no subthreshold device"):
        slope_factors("source 27 5E-09 2E-09 4E-09", [27])


def test_missing_source_temperature_fails():
    with pytest.raises(MeasureError, match="source lines at \\[17.0, 27.0\\]"):
        slope_factors(source_log([(1.2, 1.5)] * 2, [17, 27]), [17, 27, 37])


# CAPACITANCE
LINES = [
    "X84 vcomp vg13 vc VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=20",
    "X45 vc VSS sky130_fd_pr__cap_mim_m3_1 l=15.58 w=15.58",
    "Cw120 vc vcomp 5.7213e-16",
    "X92 trip_b vcomp VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5",
]


def test_nodes_of_devices_and_wires():
    assert nodes_of(LINES[0]) == ["vcomp", "vg13", "vc", "VSS"]
    assert nodes_of(LINES[1]) == ["vc", "VSS"]
    assert nodes_of(LINES[2]) == ["vc", "vcomp"]


def test_net_lines_take_only_the_net():
    assert net_lines(LINES, "vc") == LINES[:3]
    with pytest.raises(MeasureError, match="touches rst"):
        net_lines(LINES, "rst")


def test_cap_deck_holds_every_other_net():
    fills = cap_fills(net_lines(LINES, "vc"), "vc", {"vcomp": 0.07, "vg13": 0.57},
                      [{"net": 0.06, "vcomp": 0.065}])
    assert fills["NODES"] == "0 net n_vcomp n_vg13"
    assert "V_vcomp n_vcomp 0 dc 0.07" in fills["SOURCES"]
    assert fills["NET_AC"] == "ac 1"
    assert "alter vnet dc = 0.06" in fills["POINTS"] and "alter v_vcomp dc = 0.065" in fills["POINTS"]
    assert "-imag(i(vnet))" in fills["POINTS"]


def test_cap_deck_between_two_nets_drives_the_other():
    fills = cap_fills(net_lines(LINES, "vg13"), "vg13", {"vc": 0.06, "vcomp": 0.07}, [{"net": 0.57}],
                      driven=("vc",))
    assert "V_vc n_vc 0 dc 0.06 ac 1" in fills["SOURCES"]
    assert fills["NET_AC"] == "ac 0"
    assert "= imag(i(vnet))" in fills["POINTS"]


def test_cap_deck_without_a_level_fails():
    with pytest.raises(MeasureError, match="no running level for net vg13"):
        cap_fills(net_lines(LINES, "vc"), "vc", {"vcomp": 0.07}, [{"net": 0.06}])


# An open FT group: its unit's plate bf0 and the stack's middle node float, the gate is FT0.
FT_LINES = [
    "X45 vc VSS sky130_fd_pr__cap_mim_m3_1 l=14.2 w=14.2",
    "X46 vc bf0 sky130_fd_pr__cap_mim_m3_1 l=2.12 w=2.12",
    "X47 bf0 FT0 f0_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2",
    "X48 f0_m FT0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2",
    "X49 trip_b vcomp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5",
]


def test_net_lines_follow_floating_ft_nets():
    assert net_lines(FT_LINES, "vc") == FT_LINES[:4]


def test_cap_deck_leaves_floating_nets_free():
    fills = cap_fills(net_lines(FT_LINES, "vc"), "vc", {"FT0": 0.0}, [{"net": 0.05}])
    assert fills["NODES"] == "n_FT0 0 f_bf0 f_f0_m net"
    assert "f_bf0" not in fills["SOURCES"] and "V_FT0 n_FT0 0 dc 0" in fills["SOURCES"]


def test_trim_levels_gate_the_second_fine_set_with_ft7():
    levels = trim_levels(0b10000101, 1.8)
    assert [levels[f"FT{bit}"] for bit in range(8)] == [1.8, 0, 1.8, 0, 0, 0, 0, 1.8]
    assert [levels[f"dn{bit}"] for bit in range(7)] == [1.8, 0, 1.8, 0, 0, 0, 0]
    assert trim_levels(0b00000101, 1.8)["dn0"] == 0


def test_nominal_codes_from_the_pin_drivers(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "trim.inc").write_text("* pins\n.param lg=8 ft=109\n")
    assert nominal_codes(tmp_path, {}) == (8, 109)
    assert nominal_codes(tmp_path, {"SIGNOFF_LG": "3", "SIGNOFF_FT": "0.0"}) == (3, 0)
    with pytest.raises(MeasureError, match="outside its range"):
        nominal_codes(tmp_path, {"SIGNOFF_FT": "256"})
    (tmp_path / "benches" / "trim.inc").write_text("* pins\n.param lg=8\n")
    with pytest.raises(MeasureError, match="one expected"):
        nominal_codes(tmp_path, {})


def test_cap_values_count_and_sign():
    log = (CASES / "model_caps.log").read_text()
    assert cap_values(log, 3) == [2.27104e-12, 2.27381e-12, 2.27612e-12]
    with pytest.raises(MeasureError, match="printed 3 values, 4 expected"):
        cap_values(log, 4)
    negative = log.replace("2.27381E-12", "-2.27381E-12")
    with pytest.raises(MeasureError, match="not positive"):
        cap_values(negative, 3)
    assert cap_values(negative, 3, signed=True)[1] == -2.27381e-12
    with pytest.raises(MeasureError, match="not a number"):
        cap_values(log.replace("2.27381E-12", "2.27381E-1x"), 3)


def test_channel_fit_recovers_a_logistic_step():
    swing = np.array([0.005, 0.01, 0.015, 0.02, 0.03, 0.04, 0.05, 0.06, 0.08, 0.1, 0.13, 0.16, 0.2,
                      0.3, 0.4, 0.5])
    values = 17e-15 + 290e-15 / (1 + np.exp((swing - 0.08) / 0.012))
    cx, cch, vch, vchw = channel_fit(swing, values, 0.3)
    assert cx == pytest.approx(17e-15, rel=0.01)
    assert cch == pytest.approx(290e-15, rel=0.01)
    assert vch == pytest.approx(0.08, abs=3e-3)
    assert vchw == pytest.approx(0.012, rel=0.25)


SWING = np.array([0.005, 0.01, 0.015, 0.02, 0.03, 0.04, 0.05, 0.06, 0.08, 0.1, 0.13, 0.16, 0.2,
                  0.3, 0.4, 0.5])
RAMP = np.linspace(0, 0.12, 5)
SURFACE = {"cx": 10e-15, "cch": 330e-15, "kch": 1.4, "vch": 0.09, "ksat": 0.38, "vchw": 0.035, "kwidth": 0.12}


def synthetic_sweep(p=SURFACE):
    """vcomp's capacitance at each VC of the ramp: cx and a logistic fall that narrows and
    moves down and whose size shrinks as VC rises."""
    rows = []
    for level in RAMP:
        spread = p["vchw"] - p["kwidth"] * level
        size = p["cch"] * (1 - p["kch"] * level)
        rows.append(p["cx"] + size / (1 + np.exp((SWING - p["vch"] + p["ksat"] * level) / spread)))
    return np.array(rows)


def test_channel_surface_recovers_the_fall():
    p = channel_surface(RAMP, SWING, synthetic_sweep(), 0.3)
    # each row's half point is read against its value at 5 mV, a little below the full size
    assert p["cx"] == pytest.approx(10e-15, rel=0.02)
    assert p["vch"] == pytest.approx(0.09, abs=8e-3)
    assert p["ksat"] == pytest.approx(0.38, abs=0.03)
    assert p["vchw"] == pytest.approx(0.035, rel=0.25)
    for level, row in zip(RAMP, synthetic_sweep()):
        spread = p["vchw"] - p["kwidth"] * level
        fitted = p["cx"] + p["cch"] * (1 - p["kch"] * level) / (1 + np.exp((SWING - p["vch"] + p["ksat"] * level) / spread))
        assert np.max(np.abs(fitted - row)) < 0.06 * 330e-15


def test_channel_surface_refuses_a_fall_that_rises_with_vc():
    p = dict(SURFACE, ksat=-0.3)
    with pytest.raises(MeasureError, match="does not move as a channel"):
        channel_surface(RAMP, SWING, synthetic_sweep(p), 0.3)


def test_channel_is_the_integral_of_its_fall():
    # d/dvcomp of the channel is the logistic fall times its size, at any VC and gate
    for vc, gate in ((0.0, 0.0), (0.1, -0.05), (0.13, 0.015)):
        for vds in (0.0, 0.03, 0.09, 0.3):
            step = 1e-6
            slope = (channel(vc, vc + vds + step, gate, SURFACE) - channel(vc, vc + vds - step, gate, SURFACE)) / (2 * step)
            overdrive = OVERDRIVE_FLOOR_V + FLOOR_WIDTH_V * np.log1p(np.exp((gate - vc - OVERDRIVE_FLOOR_V) / FLOOR_WIDTH_V))
            spread = SURFACE["vchw"] + SURFACE["kwidth"] * overdrive
            fall = 1 / (1 + np.exp((vds - SURFACE["vch"] - SURFACE["ksat"] * overdrive) / spread))
            assert slope == pytest.approx((1 + SURFACE["kch"] * overdrive) * fall, rel=1e-5)


def test_channel_capacitance_stays_positive_far_below_the_cycle():
    # a gate 2 V below VC would turn the line (1 + kch overdrive) negative without the floor
    step = 1e-6
    for vds in (-1.0, 0.0, 0.2):
        slope = (channel(0.4, 0.4 + vds + step, -1.6, SURFACE) - channel(0.4, 0.4 + vds - step, -1.6, SURFACE)) / (2 * step)
        assert slope > 0


def test_mn14_charges_give_back_the_columns():
    # columns made from known charge terms must come back from the fit
    known = {"c": 2.3e-12, "cgg": 0.64e-12, "cds": 35e-15, "csd": 0.1e-15, "cgd": -1.4e-15,
             "cdo": -160e-15, "cdo_slope": -450e-15, "cso": -240e-15, "cso_slope": -650e-15,
             "cgo": 430e-15, "cgo_slope": 1.2e-12, "csch": 175e-15, "cgch": -375e-15}
    overdrive = -RAMP
    by_drain, by_source = channel_slopes(RAMP, SURFACE)
    drain = known["cdo"] + known["cdo_slope"] * overdrive
    source = known["cso"] + known["cso_slope"] * overdrive
    gate = known["cgo"] + known["cgo_slope"] * overdrive
    columns = {"c": known["c"] - source + known["csch"] * by_source,
               "cgg_s": known["cgg"] + gate, "cdg_s": -drain, "cds_s": drain - known["cds"],
               "csg_s": -source, "csd_s": np.full(5, -known["csd"]),
               "csd": -known["csd"] - known["csch"] * by_drain, "cgs_s": gate,
               "cgd_s": np.full(5, -known["cgd"]), "cgd": -known["cgd"] - known["cgch"] * by_drain}
    fitted = mn14_charges(RAMP, columns, SURFACE)
    for key, value in known.items():
        assert fitted[key] == pytest.approx(value, rel=1e-6, abs=1e-20), key


def test_channel_fit_needs_saturation():
    with pytest.raises(MeasureError, match="both sides of saturation"):
        channel_fit([0.01, 0.02], [1e-13, 5e-14], 0.3)


# DECKS
def test_deck_fills_and_includes(tmp_path):
    (tmp_path / "inner.inc").write_text("R1 a 0 1k")
    deck = write_deck("Title\n.include inner.inc\n.param @CODE@\n", ["/h.spice"], {"CODE": "code2=1"}, tmp_path)
    assert deck.splitlines() == ["Title", ".include /h.spice", "R1 a 0 1k", ".param code2=1"]


def test_unfilled_mark_fails(tmp_path):
    with pytest.raises(MeasureError, match="unfilled @POINTS@"):
        write_deck("Title\n@POINTS@\n", [], {}, tmp_path)


def test_missing_include_fails(tmp_path):
    with pytest.raises(MeasureError, match="includes nowhere.inc"):
        expand(".include nowhere.inc", tmp_path)


# FIGURES
def test_error_is_against_the_transistors():
    values = {key: 1.0 for key in ("ib", "ib_exp", "ibu", "vref", "vref_exp", "n", "m", "m_exp", "c", "cx",
                                   "cch", "kch", "vch", "ksat", "vchw", "kwidth", "cgg", "csch", "cgch",
                                   "cref", "cpair", "cgr", "crp", "vtrip", "gr", "twidth")}
    macro = {"macro_vtrip": 0.6, "macro_gr": 2e-4, "macro_twidth": 1.1e-6}
    printed = dict(figures(values, 8.2, 8.0, macro))
    assert printed["clk_khz"] == 8.2 and printed["transistor_clk_khz"] == 8.0
    assert printed["error_pct"] == pytest.approx(2.5)
    assert printed["block_vtrip_mv"] == 1e3 and printed["macro_vtrip_mv"] == pytest.approx(600)
    assert dict(figures(values, 7.8, 8.0, macro))["error_pct"] == pytest.approx(2.5)


def test_drift_is_end_points_over_the_nominal_frequency():
    table = {8: {t: 8.0 * (1 + 100e-6 * (t - 27)) for t in DRIFT_TEMPERATURES},
             0: {t: 4.0 for t in DRIFT_TEMPERATURES}}
    printed = dict(drift_figures(table, 27))
    assert printed["drift_lg8_ppm_c"] == pytest.approx(100)
    assert printed["drift_lg0_ppm_c"] == 0
    lines = drift_table(table)
    assert lines[0].split()[:3] == ["LG", "0", "C"]
    assert lines[1].split()[:3] == ["8", "7.9784", "7.9864"]


def test_running_levels_weigh_by_time():
    # a triangle between 0 and 1, sampled 90 times in the first tenth of each 10 us cycle
    time = np.concatenate([np.concatenate([start + np.linspace(0, 1e-6, 90, endpoint=False),
                                           start + np.linspace(1e-6, 10e-6, 10, endpoint=False)])
                           for start in np.arange(0, 100e-6, 10e-6)])
    phase = (time % 10e-6) / 10e-6
    level = 1 - np.abs(2 * phase - 1)
    wave = {net: level for net in ("vbp", "cs", "vg13", "g", "vref")}
    levels = running_levels(time, wave, [0.0, 90e-6])
    assert np.mean(level) < 0.3
    assert levels["vg13"] == pytest.approx(0.5, abs=0.01)
