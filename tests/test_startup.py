from pathlib import Path

import pytest

from sictock_measure.startup import find_devices, figures, required, subcircuit, write_deck
from sictock_measure.wave import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
TEMPLATE = "Title\nsave @RUN@ @DETECT@ @NOR@ @KICK@\nmeas tran x avg @RUN@ from=1u to=2u\n"


def devices_of(case):
    return find_devices(subcircuit((CASES / case / "cells.spice").read_text(), "sictock_bias"))


def test_schematic_names():
    assert devices_of("startup_schematic") == {
        "RUN": ("xmnrun", "nfet"),
        "DETECT": ("xmpdt", "pfet"),
        "NOR": ("xmpnr1", "pfet"),
        "KICK": ("xmnk2", "nfet"),
    }


def test_extracted_names_with_swapped_terminals():
    # the core's look-alike of the run device must not be taken
    assert devices_of("startup_extracted") == {
        "RUN": ("x38", "nfet"),
        "DETECT": ("x18", "pfet"),
        "NOR": ("x66", "pfet"),
        "KICK": ("x22", "nfet"),
    }


def test_missing_device_fails():
    text = (CASES / "startup_schematic" / "cells.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("XMPnr1"))
    with pytest.raises(MeasureError, match="0 devices fit the start-up's nor"):
        find_devices(subcircuit(text, "sictock_bias"))


def test_two_candidates_fail():
    text = (CASES / "startup_schematic" / "cells.spice").read_text()
    text = text.replace(".ends", "XMNrun2 VSS vbn idle VSS sky130_fd_pr__nfet_01v8 L=12 W=3 nf=1\n.ends")
    with pytest.raises(MeasureError, match="2 devices fit the start-up's run"):
        find_devices(subcircuit(text, "sictock_bias"))


def test_cut_netlist_fails():
    text = (CASES / "startup_schematic" / "cells.spice").read_text().replace(".ends", "")
    with pytest.raises(MeasureError, match="no complete .subckt"):
        subcircuit(text, "sictock_bias")


def test_deck_gets_every_probe():
    deck = write_deck(TEMPLATE, "h.spice", "c.spice", devices_of("startup_extracted"))
    assert deck.splitlines()[:3] == ["Title", ".include h.spice", ".include c.spice"]
    assert "save @m.xc.x38.msky130_fd_pr__nfet_01v8[id] @m.xc.x18.msky130_fd_pr__pfet_01v8[id]" in deck
    assert "avg @m.xc.x38.msky130_fd_pr__nfet_01v8[id] from" in deck


def test_unknown_placeholder_fails():
    with pytest.raises(MeasureError, match="unfilled"):
        write_deck(TEMPLATE + "let y = @GATE@\n", "h", "c", devices_of("startup_schematic"))


def test_figures_and_required():
    log = "noise\nstart_us = 257.1\nstatic_na = 0.0046\nib_na = 5.37e+00\n"
    assert required(figures(log)) == [("start_us", 257.1), ("static_na", 0.0046), ("ib_na", 5.37)]


def test_garbled_figure_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        figures("start_us = 2.5.7\n")


def test_missing_static_fails():
    with pytest.raises(MeasureError, match="no static_na"):
        required(figures("start_us = 257.1\n"))
