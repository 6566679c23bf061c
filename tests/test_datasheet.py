import importlib.util
from pathlib import Path

import pytest

from sictock_measure.wave import MeasureError

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parent.parent / "scripts" / "datasheet.py"


def load():
    spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def entries(text, parameter):
    lines = text.splitlines()
    start = lines.index(f"   * - {parameter}")
    return [line.strip()[2:] for line in lines[start + 1:start + 7]]


def test_table_takes_least_typical_greatest(tmp_path):
    load().table(CASES / "datasheet_values", tmp_path)
    text = (tmp_path / "datasheet_table.rst").read_text()
    assert entries(text, "CLK frequency")[1:4] == ["3", "5", "9"]
    assert entries(text, "READY after PD release")[1:4] == ["9", "15", "27"]
    assert entries(text, "Reference start-up")[1:4] == ["185", "260", "330"]
    assert entries(text, "Model frequency against transistors")[1:4] == ["0.5", "1.5", "2.5"]


def test_table_scales_and_leaves_single_figures_bare(tmp_path):
    load().table(CASES / "datasheet_values", tmp_path)
    text = (tmp_path / "datasheet_table.rst").read_text()
    assert entries(text, "Frequency sigma / mean, mismatch")[1:4] == ["", "3.75", ""]
    assert entries(text, "Supply current, running")[1:4] == ["", "72.5", ""]


def test_table_fails_on_a_missing_row(tmp_path):
    source = tmp_path / "spec"
    source.mkdir()
    lines = (CASES / "datasheet_values" / "values.csv").read_text().splitlines()
    (source / "values.csv").write_text("\n".join(line for line in lines if not line.startswith("drift,")) + "\n")
    with pytest.raises(MeasureError, match="no row drift"):
        load().table(source, tmp_path)


def test_table_fails_on_the_wrong_netlist(tmp_path):
    source = tmp_path / "spec"
    source.mkdir()
    text = (CASES / "datasheet_values" / "values.csv").read_text()
    (source / "values.csv").write_text(text.replace("supply_current,tt,72.5,nA,schematic", "supply_current,tt,72.5,nA,configured"))
    with pytest.raises(MeasureError, match="supply_current"):
        load().table(source, tmp_path)


def test_table_fails_without_values(tmp_path):
    with pytest.raises(OSError):
        load().table(tmp_path, tmp_path)


def test_results_put_each_corner_in_its_column(capsys):
    load().results(CASES / "datasheet_values", [CASES / "datasheet_values" / "limits.toml"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |"
    clk = next(line for line in lines if line.startswith("| clk_corners "))
    assert clk == "| clk_corners | at least 7.2 and at most 8.8 kHz | 5 | 3 | 9 | 4 | 7 |"
    static = next(line for line in lines if line.startswith("| startup_static "))
    assert static == "| startup_static | at most 0.05 nA | 0.004 | 0.003 | 0.008 | 0.0035 | 0.0075 |"
    assert next(line for line in lines if line.startswith("| ready_time ")).split("|")[2].strip() == "exactly 8"
    supply = next(line for line in lines if line.startswith("| supply_current "))
    assert supply == "| supply_current | not found | 72.5 |  |  |  |  |"
