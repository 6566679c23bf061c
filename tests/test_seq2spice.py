import copy
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("seq2spice", ROOT / "scripts" / "seq2spice.py")
seq2spice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(seq2spice)

KIT = """\
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR
+ Q
.ends
"""

PORTS = {"osc": {"direction": "input", "bits": [2]}, "pd": {"direction": "input", "bits": [3]},
         "clk": {"direction": "output", "bits": [4]}, "ready": {"direction": "output", "bits": [5]}}
INVERTER = {"type": "sky130_fd_sc_hd__clkinv_1", "port_directions": {"A": "input", "Y": "output"},
            "connections": {"A": [3], "Y": [6]}}
FLOP = {"type": "sky130_fd_sc_hd__dfrtp_1",
        "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
        "connections": {"Q": [4], "CLK": [2], "D": [7], "RESET_B": [6]}}
FLOP_READY = copy.deepcopy(FLOP)
FLOP_READY["connections"] = {"Q": [5], "CLK": [2], "D": [4], "RESET_B": [6]}
FEEDBACK = {"type": "sky130_fd_sc_hd__clkinv_1", "port_directions": {"A": "input", "Y": "output"},
            "connections": {"A": [4], "Y": [7]}}


@pytest.fixture
def kit(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT)
    return path


def netlist(**changes):
    cells = {"inv": INVERTER, "flop": FLOP, "flop2": FLOP_READY, "feedback": FEEDBACK}
    cells = copy.deepcopy(cells)
    for name, cell in changes.items():
        if cell is None:
            del cells[name]
        else:
            cells[name] = cell
    return {"modules": {"sictock_seq": {"ports": copy.deepcopy(PORTS), "cells": cells, "netnames": {}}}}


def test_pins_in_kit_order(kit):
    text = seq2spice.convert(netlist(), kit)
    lines = text.splitlines()
    assert lines[0] == ".subckt sictock_seq osc pd clk ready VDD VSS"
    assert "osc n7 n6 VSS VSS VDD VDD clk sky130_fd_sc_hd__dfrtp_1" in text
    assert "pd VSS VSS VDD VDD n6 sky130_fd_sc_hd__clkinv_1" in text
    assert lines[-1] == ".ends"


def test_cell_not_in_kit(kit):
    cell = copy.deepcopy(INVERTER)
    cell["type"] = "sky130_fd_sc_hd__inv_8"
    with pytest.raises(seq2spice.NetlistError, match="not in the kit"):
        seq2spice.convert(netlist(inv=cell), kit)


def test_pin_unknown_to_kit_cell(kit):
    cell = copy.deepcopy(FLOP)
    cell["connections"]["Q_N"] = [8]
    cell["port_directions"]["Q_N"] = "output"
    with pytest.raises(seq2spice.NetlistError, match="Q_N"):
        seq2spice.convert(netlist(flop=cell), kit)


def test_kit_pin_missing(kit):
    cell = copy.deepcopy(FLOP)
    del cell["connections"]["RESET_B"]
    del cell["port_directions"]["RESET_B"]
    with pytest.raises(seq2spice.NetlistError, match="RESET_B"):
        seq2spice.convert(netlist(flop=cell), kit)


def test_pin_tied_to_constant(kit):
    cell = copy.deepcopy(FLOP)
    cell["connections"]["D"] = ["0"]
    with pytest.raises(seq2spice.NetlistError, match="unconnected or tied"):
        seq2spice.convert(netlist(flop=cell), kit)


def test_input_driven_by_nothing(kit):
    with pytest.raises(seq2spice.NetlistError, match="driven by nothing"):
        seq2spice.convert(netlist(feedback=None), kit)


def test_wrong_ports(kit):
    design = netlist()
    design["modules"]["sictock_seq"]["ports"]["clk"]["direction"] = "input"
    with pytest.raises(seq2spice.NetlistError, match="ports"):
        seq2spice.convert(design, kit)
