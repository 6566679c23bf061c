from pathlib import Path

import pytest

from sictock_measure.logic import cosim_figures, reset_figures, write_deck
from sictock_measure.wave import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def cosim(case):
    return dict(cosim_figures((CASES / case / "seq_cosim.log").read_text()))


def reset(case):
    return dict(reset_figures((CASES / case / "seq_reset.log").read_text()))


def test_clean_run():
    figures = cosim("logic_pass")
    assert figures["failures"] == 0
    assert figures["checks"] == 250
    assert figures["releases"] == 6
    assert figures["first_edge_us"] == 57.0
    assert figures["period_max_us"] == 57.897


def test_seventh_edge_fault_counts_failures():
    assert cosim("logic_fault")["failures"] == 40


def test_cut_run_fails():
    with pytest.raises(MeasureError, match="did not finish"):
        cosim("logic_cut")


def test_failures_that_the_summary_misses_fail():
    with pytest.raises(MeasureError, match="counts 0 failures but lists 1"):
        cosim("logic_miscount")


def test_missing_osc_summary_fails():
    text = (CASES / "logic_pass" / "seq_cosim.log").read_text()
    with pytest.raises(MeasureError, match="no osc summary"):
        cosim_figures("\n".join(line for line in text.splitlines() if not line.startswith("osc:")))


def test_short_schedule_fails():
    text = (CASES / "logic_pass" / "seq_cosim.log").read_text().replace("releases 6", "releases 5")
    with pytest.raises(MeasureError, match="6 releases expected"):
        cosim_figures(text)


def test_reset_known_outputs():
    assert reset("reset_rtl") == {"unknown_outputs": 0, "reset_samples": 42}


def test_reset_unknown_outputs_are_counted():
    assert reset("reset_unknown") == {"unknown_outputs": 42, "reset_samples": 42}


def test_reset_without_done_fails():
    with pytest.raises(MeasureError, match="no single unknown_outputs and done"):
        reset("reset_cut")


def test_reset_count_against_list():
    text = (CASES / "reset_unknown" / "seq_reset.log").read_text().replace("unknown_outputs = 42", "unknown_outputs = 0")
    with pytest.raises(MeasureError, match="counts 0 unknown outputs but lists 42"):
        reset_figures(text)


def test_deck_gets_model_and_vvp():
    deck = write_deck("Title\npre_osdi @OSDI@\nsim_args=[\"@VVP@\"]\n", "/m/osc.osdi", "seq.vvp")
    assert deck == "Title\npre_osdi /m/osc.osdi\nsim_args=[\"seq.vvp\"]\n"


def test_unfilled_deck_fails():
    with pytest.raises(MeasureError, match="unfilled"):
        write_deck("Title\n@MODEL@\n", "/m/osc.osdi", "seq.vvp")
