"""Model bench: the Verilog-A oscillator against the transistor macro at one corner.

The model's parameters come from block runs of the netlist that sign-off simulates: IB, VREF
and MN14's source and gate factors from the bias and core at their operating point at three
temperatures; the trip, the reset width, the discharge and the levels the core's nets run at
from the core and its generator on VC driven at the corner's slope IB / C; and every
capacitance from the core's devices at those levels. The transistor macro run gives the
transistor CLK, and its trip, width and discharge are printed beside the block run's for
comparison; the model takes nothing from it.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .startup import subcircuit
from .wave import MeasureError, crossings, logic_edges, read

BENCHES = Path("benches")
OSDI = Path("build/model/sictock_osc.osdi")
CELLS = ["sictock_bias", "sictock_core", "sictock_vreg", "sictock_clkgen", "sictock_lshift",
         "sictock_pdfilt", "sictock_seq"]

BOLTZMANN_EV = 8.617333262e-5
CELSIUS = 273.15
SPAN_C = 10
# MN11 carries 2 IB in one unit and MN12 IB in 24, so VREF is Ut ln 48 in weak inversion.
PAIR_RATIO = 48
LG_CODES = range(16)
TRIM = Path("benches/trim.inc")
TRIM_LINE = re.compile(r"^\.param\s+lg\s*=\s*(\d+)\s+ft\s*=\s*(\d+)\s*$", re.I)
FIT_TEMPERATURES = [0, 35, 70]
DRIFT_TEMPERATURES = [0, 10, 20, 27, 40, 50, 60, 70]
SETTLING_PERIODS = 2
MEASURED_PERIODS = 8
# The FT switches' on-resistance isolates their units from VC above a few hundred kHz, so
# VC read at 1 MHz lost 58 fF at ss, 0 C. Below 100 kHz every reading is flat.
AC_HZ = 1e4
# vcomp sits a few millivolts above VC while MN14 passes IB
FOLLOW_V = 5e-3
# MN14's drain-source voltages for vcomp's capacitance, and where MN14 counts as saturated
CHANNEL_SWEEP_V = [0.005, 0.01, 0.015, 0.02, 0.03, 0.04, 0.05, 0.06, 0.08, 0.1, 0.13, 0.16, 0.2]
SATURATED_V = 0.3
RAMP_POINTS = 5

# levels of the core's logic and supply nets while it charges C
LOGIC_LEVELS = {"PD": 0.0, "PDB": "vdd", "hold": 0.0, "kick": 0.0, "kick_b": "vdd",
                "run": "vdd", "trip_b": "vdd", "rst": 0.0, "rs": 0.0, "VDD": "vdd"}
RUNNING_NETS = ["vbp", "cs", "vg13", "g", "vref"]
# The FT units' bottom plates and their switches' middle nodes float while a switch is open,
# and the lift capacitors' plates while the core runs, so the capacitances are read with
# those devices in the deck and these nets left free.
FLOATING = re.compile(r"^(b[fd][0-6]|bc|[fd][0-6]_m|c_m|lift)$")
BLOCK_LINE = re.compile(r"^block\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SOURCE_LINE = re.compile(r"^source\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
LEVEL_LINE = re.compile(r"^level\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
# The driven ramp holds VC at 0 until RAMP_START_S, and its record holds RAMP_CYCLES of
# about C VREF / IB and 2 us each.
RAMP_START_S = 2e-6
RAMP_CYCLES = 6
# MN14's source and gate are each stepped this far from VREF and the running gate, about
# the span over which VC turns the comparator
STEP_V = 0.02
CAP_LINE = re.compile(r"^cap\s+(\S+)\s+(\S+)\s*$")


# DECKS
def expand(text, root, depth=0):
    """Inline every relative .include under root, so a deck runs from its own folder."""
    if depth > 4:
        raise MeasureError("includes nested too deep")
    out = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            path = root / words[1]
            if not path.is_file():
                raise MeasureError(f"the deck includes {words[1]}, which does not exist")
            out.append(expand(path.read_text(), root, depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def write_deck(template, includes, fills, root):
    """The deck's title, then the includes, then its body with every @KEY@ filled."""
    lines = template.splitlines()
    if not lines:
        raise MeasureError("empty deck")
    body = "\n".join(lines[1:])
    for key, value in fills.items():
        body = body.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", body)
    if left:
        raise MeasureError(f"unfilled {', '.join(sorted(set(left)))} in the deck")
    head = "".join(f".include {path}\n" for path in includes)
    return f"{lines[0]}\n{head}{expand(body, root)}\n"


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} on {name}, see {folder / name}.log")
    for failure in ("simulation(s) aborted", "Timestep too small", "run simulation(s) aborted",
                    "no such vector", "Error: The operating point could not be simulated"):
        if failure in log:
            raise MeasureError(f"{name}: ngspice says '{failure}', see {folder / name}.log")
    return log


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{what} is not a number: {word}")
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite: {word}")
    return value


# TRIM CODES
def nominal_codes(root, environ=os.environ):
    """(LG, FT) of the run: the benches' defaults, or the bench's lg and ft parameters."""
    path = root / TRIM
    try:
        text = path.read_text()
    except OSError:
        raise MeasureError(f"cannot read {path}")
    found = [TRIM_LINE.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise MeasureError(f"{path} has {len(found)} lines '.param lg=N ft=N', one expected")
    lg, ft = (int(word) for word in found[0].groups())
    lg = int(number(environ.get("SIGNOFF_LG", lg), "SIGNOFF_LG"))
    ft = int(number(environ.get("SIGNOFF_FT", ft), "SIGNOFF_FT"))
    if not (0 <= lg <= 15 and 0 <= ft <= 255):
        raise MeasureError(f"LG {lg} or FT {ft} is outside its range")
    return lg, ft


def trim_levels(ft, vdd):
    """Levels of the FT pins and of the coarse-bit AND gates at code ft."""
    bits = [ft >> bit & 1 for bit in range(8)]
    levels = {f"FT{bit}": vdd * bits[bit] for bit in range(8)}
    levels.update({f"dn{bit}": vdd * (bits[bit] & bits[7]) for bit in range(7)})
    return levels


# BLOCKS
def lines_at(log, pattern, temperatures, what, printed):
    """The numbers of every log line that matches pattern, one line for each temperature."""
    points = []
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if match:
            points.append(tuple(number(word, f"a {what}") for word in match.groups()))
    found = [point[0] for point in points]
    if len(points) != len(temperatures) or any(abs(a - b) > 1e-6 for a, b in zip(found, temperatures)):
        raise MeasureError(f"the block run printed {printed} {found}, expected {list(temperatures)}")
    return points


def block_points(log, temperatures):
    """[(temperature, IB, unit IB, VREF)] from the block run's lines, one for each temperature."""
    points = lines_at(log, BLOCK_LINE, temperatures, "block figure", "temperatures")
    for temperature, ib, unit, vref in points:
        if not (1e-10 < ib < 1e-6 and 1e-10 < unit < 1e-6):
            raise MeasureError(f"IB of {ib:.4g} A and {unit:.4g} A at {temperature:g} C is no bias current")
        if not 0.02 < vref < 0.5:
            raise MeasureError(f"VREF of {vref:.4g} V at {temperature:g} C is no reference")
    return points


def level_points(log, temperatures):
    """[{net: level}] at the block run's operating point, one for each temperature."""
    points = lines_at(log, LEVEL_LINE, temperatures, "level", "level lines at")
    return [dict(zip(RUNNING_NETS, point[1:])) for point in points]


def with_port(text, cell, net, name):
    """The cell's subcircuit renamed to name, with its net net brought out as a last port."""
    lines = subcircuit(text, cell)
    if not any(net in nodes_of(line) for line in lines):
        raise MeasureError(f"no device of {cell} touches {net}")
    # subcircuit() has found the cell, so its header is there
    header = next(line.split() for line in text.splitlines() if line.split()[:2] == [".subckt", cell])
    if net in header[2:]:
        raise MeasureError(f"{net} is already a port of {cell}")
    return "\n".join([" ".join([".subckt", name, *header[2:], net]), *lines, f".ends {name}", ""])


def slope_factors(log, temperatures):
    """[(temperature, m, n)] from the block run's source lines.

    MN14's current falls e-fold as its source rises by m Ut, and rises e-fold as its gate
    rises by n Ut, each read over a STEP_V step from VREF and the running gate.
    """
    points = lines_at(log, SOURCE_LINE, temperatures, "source figure", "source lines at")
    factors = []
    for temperature, current, source, gate in points:
        if not (1e-12 < source < current < gate < 1e-6):
            raise MeasureError(f"MN14 passes {current:.4g} A, {source:.4g} A with its source up and "
                               f"{gate:.4g} A with its gate up at {temperature:g} C, no subthreshold device")
        ut = BOLTZMANN_EV * (temperature + CELSIUS)
        factors.append((temperature, STEP_V / (ut * math.log(current / source)),
                        STEP_V / (ut * math.log(gate / current))))
    return factors


def power_fit(temperatures, values, nominal):
    """Value at nominal (C) and exponent of a power law in absolute temperature, least squares."""
    if len(temperatures) < 2 or len(set(temperatures)) != len(temperatures):
        raise MeasureError("a temperature fit needs two or more distinct temperatures")
    x = np.log((np.asarray(temperatures, float) + CELSIUS) / (nominal + CELSIUS))
    y = np.log(np.asarray(values, float))
    exponent, intercept = np.polyfit(x, y, 1)
    return float(math.exp(intercept)), float(exponent)


def slope_factor(vref, temperature):
    """The pair's source factor: VREF over its weak-inversion value Ut ln 48."""
    return vref / (BOLTZMANN_EV * (temperature + CELSIUS) * math.log(PAIR_RATIO))


# CAPACITANCE
def nodes_of(line):
    """Nets of one device or capacitor line of an extracted or schematic netlist."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "c":
        return words[1:3]
    if kind == "x":
        for index, word in enumerate(words[1:], 1):
            if word.startswith("sky130_fd_pr__"):
                return words[1:index]
    return []


def net_lines(lines, net):
    """Every line that touches the net, and every line that touches a floating net they reach."""
    chosen = [line for line in lines if net in nodes_of(line)]
    if not chosen:
        raise MeasureError(f"no device or capacitor of the core touches {net}")
    reached = {node for line in chosen for node in nodes_of(line) if FLOATING.match(node)}
    while reached:
        more = [line for line in lines if line not in chosen and reached & set(nodes_of(line))]
        chosen += more
        reached = {node for line in more for node in nodes_of(line) if FLOATING.match(node)} - reached
    return chosen


def cap_fills(lines, net, levels, points, driven=()):
    """Fills of the capacitance deck: the net's lines and a DC source on every other net.

    Each point maps nets to their DC levels, the measured net under the key "net". With
    driven nets, the AC source is on those, moving together, and the figure is the
    capacitance between them and the net, read from the current into the net's own source.
    """
    ports = sorted({node for line in lines for node in nodes_of(line)})
    for name in driven:
        if name not in ports:
            raise MeasureError(f"no device or capacitor joins {name} to {net}")
    nodes, sources = [], []
    for port in ports:
        if port == net:
            nodes.append("net")
        elif port == "VSS":
            nodes.append("0")
        elif FLOATING.match(port):
            nodes.append(f"f_{port}")
        elif port in levels:
            nodes.append(f"n_{port}")
            drive = " ac 1" if port in driven else ""
            sources.append(f"V_{port} n_{port} 0 dc {levels[port]:.6g}{drive}")
        else:
            raise MeasureError(f"no running level for net {port} beside {net}")
    sign = "" if driven else "-"
    control = []
    for point in points:
        for name, level in point.items():
            source = "vnet" if name == "net" else f"v_{name}"
            if name != "net" and name not in ports:
                continue
            control.append(f"alter {source} dc = {level:.6g}")
        control += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                    f"let cnet = {sign}imag(i(vnet)) / (2 * pi * {AC_HZ:g})",
                    f'echo "cap {point["net"]:.6g} $&cnet"']
    return {"PORTS": " ".join(ports), "LINES": "\n".join(lines), "SOURCES": "\n".join(sources),
            "NODES": " ".join(nodes), "NET_AC": "ac 0" if driven else "ac 1",
            "POINTS": "\n".join(control)}


def cap_values(log, count, signed=False):
    """The capacitance at each level, in the order printed, positive unless signed."""
    values = []
    for line in log.splitlines():
        match = CAP_LINE.match(line.strip())
        if match:
            values.append(number(match.group(2), "a capacitance"))
    if len(values) != count:
        raise MeasureError(f"the capacitance run printed {len(values)} values, {count} expected")
    if not signed and any(value <= 0 for value in values):
        raise MeasureError(f"a capacitance is not positive: {values}")
    return values


def channel_fit(swing, values, saturated):
    """cx, cch, vch and vchw of vcomp's capacitance against MN14's drain-source voltage.

    Above saturated the capacitance is cx. Below it MN14's channel adds cch, which falls
    as a logistic step centred on vch, its width read from the 75% and 25% points.
    """
    swing, values = np.asarray(swing, float), np.asarray(values, float)
    flat = values[swing >= saturated]
    if len(flat) < 2 or len(flat) == len(values):
        raise MeasureError("the capacitance sweep of vcomp does not reach both sides of saturation")
    cx = float(np.mean(flat))
    channel = values[swing < saturated] - cx
    drain = swing[swing < saturated]
    cch = float(np.max(channel))
    if cch <= 0:
        raise MeasureError("MN14's channel adds no capacitance to vcomp")
    share = channel / cch
    start = int(np.argmax(channel))
    points = []
    for level in (0.75, 0.5, 0.25):
        below = np.nonzero(share[start:] < level)[0]
        if len(below) == 0:
            raise MeasureError(f"vcomp's capacitance does not fall below {level:.0%} of MN14's channel")
        index = start + below[0]
        x0, x1, y0, y1 = drain[index - 1], drain[index], share[index - 1], share[index]
        points.append(x0 + (level - y0) * (x1 - x0) / (y1 - y0))
    return cx, cch, points[1], (points[2] - points[0]) / (2 * math.log(3))


def logistic(x):
    return 1 / (1 + np.exp(-x))


# the model holds the overdrive of MN14's charges above this, far below the cycle's range
OVERDRIVE_FLOOR_V = -0.4
FLOOR_WIDTH_V = 0.03


def channel(vc, vcomp, gate, p):
    """MN14's channel charge per farad of cch, as the model computes it."""
    overdrive = OVERDRIVE_FLOOR_V + FLOOR_WIDTH_V * np.logaddexp(0, (gate - vc - OVERDRIVE_FLOOR_V) / FLOOR_WIDTH_V)
    spread = np.maximum(p["vchw"] + p["kwidth"] * overdrive, 0.1 * p["vchw"])
    fall = (p["vch"] + p["ksat"] * overdrive - (vcomp - vc)) / spread
    return -(1 + p["kch"] * overdrive) * spread * np.logaddexp(0, fall)


def channel_slopes(ramp, p, follow=FOLLOW_V, step=1e-5):
    """Derivatives of the channel by vcomp and by VC along the ramp, vcomp following VC."""
    ramp = np.asarray(ramp, float)
    by_drain = (channel(ramp, ramp + follow + step, 0, p) - channel(ramp, ramp + follow - step, 0, p)) / (2 * step)
    by_source = (channel(ramp + step, ramp + follow, 0, p) - channel(ramp - step, ramp + follow, 0, p)) / (2 * step)
    return by_drain, by_source


def channel_surface(ramp, swing, sweep, saturated):
    """cx, and the channel's fall and size, from vcomp's capacitance at each VC of the ramp.

    Each row's fall is read as in channel_fit, and its centre and width are taken as lines
    in VC. The channel's size in each row is the least-squares multiple of that fall, and a
    line in VC gives cch and kch. VC stands for the overdrive, the gate being at its level.
    """
    ramp, swing, sweep = np.asarray(ramp, float), np.asarray(swing, float), np.asarray(sweep, float)
    rows = [channel_fit(swing, row, saturated) for row in sweep]
    slope, vch = np.polyfit(ramp, [row[2] for row in rows], 1)
    width_slope, vchw = np.polyfit(ramp, [row[3] for row in rows], 1)
    p = {"cx": float(np.mean(sweep[:, swing >= saturated])), "vch": float(vch), "ksat": float(-slope),
         "vchw": float(vchw), "kwidth": float(-width_slope)}
    if not 0 <= p["ksat"] < 1 or p["vchw"] <= 0 or p["vchw"] - p["kwidth"] * ramp[-1] <= 0:
        raise MeasureError(f"MN14's fall does not move as a channel does: {p}")
    sizes = []
    for level, row in zip(ramp, sweep):
        fall = logistic((p["vch"] - p["ksat"] * level - swing) / (p["vchw"] - p["kwidth"] * level))
        sizes.append(np.sum((row - p["cx"]) * fall) / np.sum(fall * fall))
    slope, cch = np.polyfit(ramp, sizes, 1)
    if cch <= 0:
        raise MeasureError("MN14's channel adds no capacitance to vcomp")
    p.update(cch=float(cch), kch=float(-slope / cch))
    return p


def mn14_charges(ramp, columns, p):
    """The model's charge terms on VC, vcomp and the gate from MN14's capacitances along the ramp.

    columns hold each capacitance at every VC of the ramp as the capacitance bench reads it
    (the current into the first net as the second moves), saturated with vcomp at the trip
    (suffix _s) or with vcomp following VC. c is VC's own with vcomp following. Each node's
    term in the overdrive is the line through its saturated gate column (the source column
    for the gate), its channel share the least-squares ratio of its drain column's triode
    less saturated value to the channel's, and its own capacitance what is left of the
    following one.
    """
    ramp = np.asarray(ramp, float)
    overdrive = -ramp
    columns = {key: np.asarray(value, float) for key, value in columns.items()}
    by_drain, by_source = channel_slopes(ramp, p)

    def line(values):
        slope, value = np.polyfit(overdrive, values, 1)
        return float(value), float(slope), value + slope * overdrive

    def share(triode, saturated):
        return float(np.sum((saturated - triode) * by_drain) / np.sum(by_drain * by_drain))

    cdo, cdo_slope, drain = line(-columns["cdg_s"])
    cso, cso_slope, source = line(-columns["csg_s"])
    cgo, cgo_slope, gate = line(columns["cgs_s"])
    csch = share(columns["csd"], columns["csd_s"])
    return {"c": float(np.mean(columns["c"] + source - csch * by_source)),
            "cgg": float(np.mean(columns["cgg_s"] - gate)),
            "cds": float(np.mean(drain - columns["cds_s"])),
            "csd": float(-np.mean(columns["csd_s"])), "cgd": float(-np.mean(columns["cgd_s"])),
            "cdo": cdo, "cdo_slope": cdo_slope, "cso": cso, "cso_slope": cso_slope,
            "cgo": cgo, "cgo_slope": cgo_slope, "csch": csch, "cgch": share(columns["cgd"], columns["cgd_s"])}


# PERIODS AND THE CORE'S CYCLE
def settled_edges(time, wave, name="osc"):
    """The rising edges of the last measured periods, after at least two settling ones."""
    rises = logic_edges({"time": time, **wave}, name, "rising")
    needed = SETTLING_PERIODS + MEASURED_PERIODS + 1
    if len(rises) < needed:
        raise MeasureError(f"{len(rises)} {name} rising edges, {needed} needed")
    return rises[-MEASURED_PERIODS - 1:]


def clk_khz(edges):
    """CLK is osc divided by two, so its frequency is half the mean osc frequency."""
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    if period <= 0:
        raise MeasureError("the osc edges do not advance")
    return 1 / (2 * period) / 1e3


def reset_edges(time, rst):
    """rst's rises and falls through half its swing."""
    swing = np.max(rst) - np.min(rst)
    if swing < 0.5:
        raise MeasureError(f"rst swings only {swing:.3g} V")
    half = np.min(rst) + swing / 2
    return crossings(time, rst, half, "rising", 0.1 * swing), crossings(time, rst, half, "falling", 0.1 * swing)


def one_reset(time, wave, rise, falls):
    """Trip, width and discharge time constant of the reset that starts at rise.

    The trip is vcomp where rst rises, so that the first gate's and the generator's delay
    are in it, as the model's latch has none. The width is rst's time above half its swing,
    and the discharge's time constant is read from VC falling from 75% to 25% of its value
    at the rise.
    """
    vc = wave["vc"]
    after = falls[falls > rise]
    if len(after) == 0:
        raise MeasureError(f"rst does not fall after {rise * 1e6:.1f} us")
    start_vc = float(np.interp(rise, time, vc))
    window = (time >= rise) & (time <= after[0])
    high = crossings(time[window], vc[window], 0.75 * start_vc, "falling", 0)
    low = crossings(time[window], vc[window], 0.25 * start_vc, "falling", 0)
    if len(high) < 1 or len(low) < 1 or low[0] <= high[0]:
        raise MeasureError(f"VC does not discharge in the reset from {rise * 1e6:.1f} us")
    return float(np.interp(rise, time, wave["vcomp"])), after[0] - rise, (low[0] - high[0]) / math.log(3)


def mean_reads(reads):
    """The mean trip, width and time constant of several resets."""
    return tuple(float(np.mean(column)) for column in zip(*reads))


def core_cycle(time, wave, edges, capacitance):
    """Trip, reset width and discharge conductance, each the mean over the settled cycles."""
    rises, falls = reset_edges(time, wave["rst"])
    reads = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = rises[(rises > start - (stop - start) / 2) & (rises <= stop - (stop - start) / 2)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} rst rises in the cycle from {start * 1e6:.1f} us")
        reads.append(one_reset(time, wave, inside[0], falls))
    trip, width, tau = mean_reads(reads)
    return trip, width, capacitance / tau


def ramp_cycles(time, wave):
    """Trip, reset width and discharge time constant on the driven ramp, each the mean over the
    resets after SETTLING_PERIODS, and each running net's mean over those cycles, weighted by time."""
    rises, falls = reset_edges(time, wave["rst"])
    needed = SETTLING_PERIODS + 2
    if len(rises) < needed:
        raise MeasureError(f"{len(rises)} resets on the driven ramp, {needed} needed")
    edges = rises[SETTLING_PERIODS:]
    trip, width, tau = mean_reads([one_reset(time, wave, rise, falls) for rise in edges[:-1]])
    return trip, width, tau, running_levels(time, wave, [edges[0], edges[-1]])


def running_levels(time, wave, edges):
    """Each net's mean over the settled cycles, weighted by time: a transient run takes its
    finest steps in the reset, where the comparator gate is low, so a plain mean of the
    samples of the transistor macro read it about 18 mV low at ss, 0 C."""
    window = (time >= edges[0]) & (time <= edges[-1])
    span = time[window][-1] - time[window][0]
    return {net: float(np.trapezoid(wave[net][window], time[window]) / span) for net in RUNNING_NETS}


# RUNS
class Corner:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.temperature = number(os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
            self.vdd = number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
        except KeyError as missing:
            raise MeasureError(f"{missing.args[0]} is not set")
        self.root = Path.cwd()
        self.lg, self.ft = nominal_codes(self.root)
        self.text = self.netlist.read_text()
        for cell in CELLS:
            subcircuit(self.text, cell)
        # the sequencer's kit cells come with the netlist when the bench lists every block
        if ".subckt sky130_fd_sc_hd__inv_2 " not in self.text:
            raise MeasureError("the netlist holds no kit inverter; the bench must list the kit cells")

    def run(self, name, template, fills=None, extra=()):
        text = write_deck((self.root / template).read_text(), [self.header, self.netlist, *extra],
                          fills or {}, self.root)
        return simulate(self.folder, name, text)

    def blocks(self, name, temperatures, lg=None):
        control = []
        for temperature in temperatures:
            control += [f"option temp={temperature:g}", "op", "let ib = i(vib)", "let unit = i(vibu)",
                        "let vref = v(xcore.vref)", f"let step = vref + {STEP_V:g}",
                        f'echo "block {temperature:g} $&ib $&unit $&vref"',
                        "let lvbp = v(vbp)", "let lcs = v(xcore.cs)", "let lvg13 = v(xcore.vg13)",
                        "let lg = v(xcore.g)",
                        f'echo "level {temperature:g} $&lvbp $&lcs $&lvg13 $&lg $&vref"', "alter vsref dc = $&vref",
                        "alter vs14 dc = $&vref", "alter vs14h dc = $&step", "op", "let current = i(vs14)",
                        "let source = i(vs14h)", "let gate = -i(vsdrain) - current - source",
                        f'echo "source {temperature:g} $&current $&source $&gate"']
        fills = {"LG": str(self.lg if lg is None else lg), "FT": str(self.ft), "POINTS": "\n".join(control)}
        log = self.run(name, BENCHES / "model_blocks.sp", fills)
        return block_points(log, temperatures), slope_factors(log, temperatures), level_points(log, temperatures)

    def capacitance(self, net, levels, points, driven=(), signed=False, tag=""):
        lines = net_lines(subcircuit(self.text, "sictock_core"), net)
        fills = cap_fills(lines, net, levels, points, driven)
        name = "_".join(["caps", net, *driven]) + tag
        return cap_values(self.run(name, BENCHES / "model_caps.sp", fills), len(points), signed)

    def ramp(self, slope, vref):
        """The core and its generator on VC driven from 0 at slope (V/s), rst restarting the ramp."""
        core = self.folder / "core_vc.spice"
        core.write_text(with_port(self.text, "sictock_core", "vc", "sictock_core_vc"))
        stop = RAMP_START_S + RAMP_CYCLES * (vref / slope + 2e-6)
        fills = {"LG": str(self.lg), "FT": str(self.ft), "START": f"{RAMP_START_S:.6g}",
                 "SLOPE": f"{slope:.6g}", "STOP": f"{stop:.6g}"}
        self.run("ramp", BENCHES / "model_ramp.sp", fills, [core])
        wave = read(self.folder / "ramp.dat", ["vdd", "vc", "vcomp", "trip_b", "rst", *RUNNING_NETS])
        time = wave.pop("time")
        return time, wave

    def macro(self):
        self.run("macro", BENCHES / "model_macro.sp")
        wave = read(self.folder / "macro.dat", ["vdd", "osc", "vc", "vcomp", "trip_b", "rst"])
        time = wave.pop("time")
        return time, wave

    def model(self, name, parameters, temperature=None):
        osdi = self.root / OSDI
        if not osdi.is_file():
            raise MeasureError(f"{OSDI} is not built (make model)")
        # the comparator's overhead and the reset add at most 80% to C VREF / IB
        period = 1.8 * parameters["c"] * parameters["vref"] / parameters["ib"]
        stop = (SETTLING_PERIODS + MEASURED_PERIODS + 2) * period
        fills = {"OSDI": str(osdi), "STOP": f"{stop * 1e6:.0f}u",
                 "PARAMS": " ".join(f"{key}={value:.6g}" for key, value in parameters.items())}
        text = write_deck((self.root / BENCHES / "model_osc.sp").read_text(), [self.header], fills, self.root)
        if temperature is not None:
            text = text.replace("\ntran ", f"\noption temp={temperature:g}\ntran ", 1)
        text = text.replace("wrdata osc.dat", f"wrdata {name}.dat")
        simulate(self.folder, name, text)
        wave = read(self.folder / f"{name}.dat", ["vdd", "osc"])
        time = wave.pop("time")
        return clk_khz(settled_edges(time, wave))


def parameters(corner):
    """Model parameters at the corner from block runs alone, and VC's capacitance.

    IB, VREF and MN14's factors come from the blocks at their operating point. The trip, the
    reset width, the discharge and the running levels of the core's nets come from the core
    and its generator on VC driven at the slope IB / C, with C read on VC at the blocks'
    operating levels. Every capacitance is then read at the driven run's levels.
    """
    temperature = corner.temperature
    temperatures = [temperature - SPAN_C, temperature, temperature + SPAN_C]
    points, slopes, op_levels = corner.blocks("blocks", temperatures)
    m, m_exp = power_fit([p[0] for p in slopes], [p[1] for p in slopes], temperature)
    n = float(np.interp(temperature, [p[0] for p in slopes], [p[2] for p in slopes]))
    ib, ib_exp = power_fit([p[0] for p in points], [p[1] for p in points], temperature)
    unit, _ = power_fit([p[0] for p in points], [p[2] for p in points], temperature)
    vref, vref_exp = power_fit([p[0] for p in points], [p[3] for p in points], temperature)

    # Every capacitance is read along VC's ramp, vcomp following VC or MN14 saturated at the
    # trip, and the reference nodes' are averaged, so that each stands for its charge in a cycle.
    ramp = np.linspace(0, vref, RAMP_POINTS)
    logic = {**{net: (corner.vdd if level == "vdd" else level) for net, level in LOGIC_LEVELS.items()},
             **trim_levels(corner.ft, corner.vdd)}

    # the driven ramp
    start = {**logic, **op_levels[1], "vc": vref / 2, "vcomp": vref / 2 + FOLLOW_V}
    start_caps = corner.capacitance("vc", start, [{"vc": v, "vcomp": v + FOLLOW_V, "net": v} for v in ramp],
                                    tag="_start")
    ramp_time, ramp_wave = corner.ramp(ib / float(np.mean(start_caps)), vref)
    trip, width, tau, running = ramp_cycles(ramp_time, ramp_wave)
    levels = {**logic, **running}
    base = {**levels, "vc": vref / 2, "vcomp": vref / 2 + FOLLOW_V}

    def along(net, driven=(), vcomp=None, signed=False):
        points = []
        for v in ramp:
            point = {"vc": v, "vcomp": v + FOLLOW_V if vcomp is None else vcomp}
            points.append({**point, "net": point.get(net, levels.get(net))})
        tag = "" if vcomp is None else "_saturated"
        return np.array(corner.capacitance(net, base, points, driven, signed, tag))

    vc_caps = along("vc")
    c_vc = float(np.mean(vc_caps))
    cref = float(np.mean(along("vref")))
    cpair = float(np.mean(along("g")))
    cgr = float(np.mean((along("vg13", ("vref",)) + along("vref", ("vg13",))) / 2))
    crp = float(np.mean((along("vref", ("g",)) + along("g", ("vref",))) / 2))

    # vcomp from VC to the trip
    swing = [*CHANNEL_SWEEP_V, *np.linspace(SATURATED_V, trip - vref, 3)]
    points = [{"net": v + x, "vc": v} for v in ramp for x in swing]
    sweep = np.reshape(corner.capacitance("vcomp", base, points, tag="_sweep"), (len(ramp), len(swing)))
    mos = channel_surface(ramp, swing, sweep, SATURATED_V)

    # MN14's columns
    columns = {"c": vc_caps, "cgg_s": along("vg13", vcomp=trip),
               "cdg_s": along("vcomp", ("vg13",), vcomp=trip, signed=True),
               "cds_s": along("vcomp", ("vc",), vcomp=trip, signed=True),
               "csg_s": along("vc", ("vg13",), vcomp=trip, signed=True),
               "csd": along("vc", ("vcomp",), signed=True),
               "csd_s": along("vc", ("vcomp",), vcomp=trip, signed=True),
               "cgs_s": along("vg13", ("vc",), vcomp=trip, signed=True),
               "cgd": along("vg13", ("vcomp",), signed=True),
               "cgd_s": along("vg13", ("vcomp",), vcomp=trip, signed=True)}
    mos.update(mn14_charges(ramp, columns, mos))

    values = {"tnom": temperature, "ib": ib, "ib_exp": ib_exp, "ibu": unit, "vref": vref,
              "vref_exp": vref_exp, **mos, "cref": cref, "cpair": cpair, "cgr": cgr, "crp": crp,
              "n": n, "m": m, "m_exp": m_exp, "vtrip": trip, "gr": c_vc / tau, "twidth": width}
    return values, c_vc


def transistor_run(corner, c_vc):
    """The transistor macro's CLK, and for comparison alone its trip, width and discharge."""
    time, wave = corner.macro()
    edges = settled_edges(time, wave)
    trip, width, conductance = core_cycle(time, wave, edges, c_vc)
    return clk_khz(edges), {"macro_vtrip": trip, "macro_twidth": width, "macro_gr": conductance}


FIGURES = [("ib", "ib_na", 1e9), ("ib_exp", "ib_exp", 1), ("ibu", "ibu_na", 1e9),
           ("vref", "vref_mv", 1e3), ("vref_exp", "vref_exp", 1), ("n", "n", 1),
           ("m", "m", 1), ("m_exp", "m_exp", 1),
           ("c", "c_pf", 1e12), ("cx", "cx_ff", 1e15), ("cch", "cch_ff", 1e15),
           ("kch", "kch_per_v", 1), ("vch", "vch_mv", 1e3), ("ksat", "ksat", 1),
           ("vchw", "vchw_mv", 1e3), ("kwidth", "kwidth", 1), ("cgg", "cgg_pf", 1e12),
           ("csch", "csch_ff", 1e15), ("cgch", "cgch_ff", 1e15), ("cref", "cref_pf", 1e12), ("cpair", "cpair_pf", 1e12),
           ("cgr", "cgr_ff", 1e15), ("crp", "crp_ff", 1e15), ("vtrip", "block_vtrip_mv", 1e3),
           ("gr", "block_gr_us", 1e6), ("twidth", "block_twidth_us", 1e6)]
# read from the transistor run and printed beside the block run's, which the model takes
MACRO_FIGURES = [("macro_vtrip", "macro_vtrip_mv", 1e3), ("macro_gr", "macro_gr_us", 1e6),
                 ("macro_twidth", "macro_twidth_us", 1e6)]


def figures(values, model, transistor, macro):
    """The bench's figures; MN14's other charge terms are in the model line of osc.sp."""
    return [("clk_khz", model), ("transistor_clk_khz", transistor),
            ("error_pct", abs(model - transistor) / transistor * 100),
            *((name, values[key] * scale) for key, name, scale in FIGURES),
            *((name, macro[key] * scale) for key, name, scale in MACRO_FIGURES)]


def run():
    corner = Corner()
    values, c_vc = parameters(corner)
    model = corner.model("osc", values)
    transistor, macro = transistor_run(corner, c_vc)
    pair = slope_factor(values["vref"], corner.temperature)
    return (figures(values, model, transistor, macro),
            [f"VREF over Ut ln {PAIR_RATIO} is {pair:.4f}, m is {values['m']:.4f}"])


# DRIFT AGAINST TEMPERATURE AT EVERY LG CODE
def drift_figures(table, nominal):
    """Per code, the end-point drift from 0 to 70 C over the frequency at nominal, in ppm/C."""
    figures = []
    for code, row in table.items():
        low, high = row[DRIFT_TEMPERATURES[0]], row[DRIFT_TEMPERATURES[-1]]
        span = DRIFT_TEMPERATURES[-1] - DRIFT_TEMPERATURES[0]
        figures.append((f"drift_lg{code}_ppm_c", (high - low) / (row[nominal] * span) * 1e6))
    return figures


def drift_table(table):
    lines = ["LG  " + "".join(f"{t:>7g} C" for t in DRIFT_TEMPERATURES)]
    for code, row in table.items():
        lines.append(f"{code:<4d}" + "".join(f"{row[t]:9.4f}" for t in DRIFT_TEMPERATURES))
    return lines


def drift():
    """The model's CLK from 0 to 70 C at every LG code, IB and VREF fitted for each code."""
    corner = Corner()
    values, _ = parameters(corner)
    table = {}
    for code in LG_CODES:
        points, slopes, _ = corner.blocks(f"blocks_lg{code}", FIT_TEMPERATURES, code)
        m, m_exp = power_fit([p[0] for p in slopes], [p[1] for p in slopes], corner.temperature)
        n = float(np.interp(corner.temperature, [p[0] for p in slopes], [p[2] for p in slopes]))
        temperatures = [point[0] for point in points]
        ib, ib_exp = power_fit(temperatures, [point[1] for point in points], corner.temperature)
        unit, _ = power_fit(temperatures, [point[2] for point in points], corner.temperature)
        vref, vref_exp = power_fit(temperatures, [point[3] for point in points], corner.temperature)
        coded = {**values, "ib": ib, "ib_exp": ib_exp, "ibu": unit, "vref": vref, "vref_exp": vref_exp,
                 "n": n, "m": m, "m_exp": m_exp}
        table[code] = {temperature: corner.model(f"osc_lg{code}_{temperature:g}", coded, temperature)
                       for temperature in DRIFT_TEMPERATURES}
    nominal = min(DRIFT_TEMPERATURES, key=lambda t: abs(t - corner.temperature))
    return drift_figures(table, nominal), ["model CLK in kHz", *drift_table(table)]


def main(argv):
    program = "sictock_measure.model"
    try:
        if argv[1:] == ["drift"]:
            values, notes = drift()
        elif argv[1:]:
            raise MeasureError(f"unknown arguments {' '.join(argv[1:])}")
        else:
            values, notes = run()
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        print(f"{program}: no figures", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
