"""Sequencer benches in Icarus: the d_cosim bench on the oscillator model, and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .wave import MeasureError

RTL = Path("rtl/sictock_seq.sv")
COSIM_TB = Path("benches/seq_cosim.sv")
COSIM_DECK = Path("benches/seq_cosim.sp")
RESET_TB = Path("benches/seq_reset.sv")
MODEL = Path("build/model/sictock_osc.osdi")
NETLIST = Path("build/sictock_seq.v")
CELL_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

DONE = re.compile(r"^done: releases (\d+) edges (\d+) checks (\d+) failures (\d+)$")
OSC = re.compile(r"^osc: first edge (\S+) to (\S+) us, period (\S+) to (\S+) us$")
RELEASES = 6


# PARSERS
def cosim_figures(text):
    """Figures of the d_cosim bench from the log that its wrapper writes."""
    failed = [line for line in text.splitlines() if line.startswith("fail: ")]
    done = [DONE.match(line) for line in text.splitlines() if line.startswith("done: ")]
    osc = [OSC.match(line) for line in text.splitlines() if line.startswith("osc: ")]
    if len(done) != 1 or not done[0]:
        raise MeasureError("the cosimulation did not finish its schedule (no single done line)")
    if len(osc) != 1 or not osc[0]:
        raise MeasureError("the cosimulation printed no osc summary")
    releases, edges, checks, failures = (int(value) for value in done[0].groups())
    if failures != len(failed):
        raise MeasureError(f"the wrapper counts {failures} failures but lists {len(failed)}")
    if releases != RELEASES or checks == 0:
        raise MeasureError(f"the cosimulation ran {releases} releases and {checks} checks, {RELEASES} releases expected")
    try:
        first_min, first_max, period_min, period_max = (float(value) for value in osc[0].groups())
    except ValueError:
        raise MeasureError(f"unreadable osc summary: {osc[0].group(0)}")
    return [
        ("failures", failures),
        ("checks", checks),
        ("releases", releases),
        ("osc_edges", edges),
        ("first_edge_us", first_min),
        ("period_min_us", period_min),
        ("period_max_us", period_max),
    ]


def reset_figures(text):
    """Figures of the reset test from what vvp printed."""
    unknown = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    samples = re.findall(r"^done: samples (\d+)$", text, re.MULTILINE)
    if len(unknown) != 1 or len(samples) != 1:
        raise MeasureError("the reset test printed no single unknown_outputs and done line")
    listed = len(re.findall(r"^unknown: ", text, re.MULTILINE))
    if listed != int(unknown[0]):
        raise MeasureError(f"the reset test counts {unknown[0]} unknown outputs but lists {listed}")
    if int(samples[0]) == 0:
        raise MeasureError("the reset test took no samples")
    return [("unknown_outputs", int(unknown[0])), ("reset_samples", int(samples[0]))]


def write_deck(template, osdi, vvp):
    deck = template.replace("@OSDI@", str(osdi)).replace("@VVP@", vvp)
    if "@" in deck:
        raise MeasureError("a placeholder was left unfilled in the cosimulation deck")
    return deck


# RUNS
def compile_bench(folder, name, sources, options=()):
    result = subprocess.run(["iverilog", "-g2012", *options, "-o", str(folder / name), *map(str, sources)],
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"iverilog exited with {result.returncode} on {sources[0]}, see {folder / name}.log")


def run_cosim(folder):
    if not MODEL.is_file():
        raise MeasureError(f"no {MODEL}; make model builds it")
    compile_bench(folder, "seq_cosim.vvp", [COSIM_TB, RTL])
    (folder / "seq_cosim.log").unlink(missing_ok=True)
    deck = folder / "seq_cosim.sp"
    deck.write_text(write_deck(COSIM_DECK.read_text(), MODEL.resolve(), "seq_cosim.vvp"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "seq_cosim_ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {folder / 'seq_cosim_ngspice.log'}")
    log = folder / "seq_cosim.log"
    if not log.is_file():
        raise MeasureError("the cosimulation wrapper wrote no seq_cosim.log")
    return cosim_figures(log.read_text())


def run_reset(folder, name, sources, options=()):
    compile_bench(folder, f"{name}.vvp", [RESET_TB, *sources], options)
    result = subprocess.run(["vvp", "-n", f"{name}.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"vvp exited with {result.returncode}, see {folder / name}.log")
    return reset_figures(result.stdout)


def run_resets(folder):
    """The reset test on the RTL and on the Yosys netlist with the kit's functional cell models."""
    if not NETLIST.is_file():
        raise MeasureError(f"no {NETLIST}; make seq builds it")
    cells = Path(os.environ["PDK_ROOT"]) / CELL_VERILOG
    rtl = run_reset(folder, "seq_reset_rtl", [RTL])
    netlist = run_reset(folder, "seq_reset_netlist", [NETLIST, cells / "primitives.v", cells / "sky130_fd_sc_hd.v"],
                        ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
    values = [(name, rtl_value + netlist_value) for (name, rtl_value), (_, netlist_value) in zip(rtl, netlist)]
    values += [(f"{name}_rtl", value) for name, value in rtl if name == "unknown_outputs"]
    values += [(f"{name}_netlist", value) for name, value in netlist if name == "unknown_outputs"]
    return values


def run():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set")
    if "PDK_ROOT" not in os.environ:
        raise MeasureError("PDK_ROOT is not set")
    folder.mkdir(parents=True, exist_ok=True)
    return run_cosim(folder) + run_resets(folder)


def main():
    try:
        values = run()
    except (MeasureError, OSError) as error:
        print(f"sictock_measure.logic: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
