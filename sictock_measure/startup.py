"""Start-up bench of the bias, run as a command on the netlist that sign-off simulates.

The extracted bias has its devices renumbered, so the start-up devices whose current makes
static_na are found by their nets, on the schematic and the extracted layout alike.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from .wave import MeasureError

DECK = Path("benches/startup.sp")
TRIM = Path("benches/trim.inc")
INSTANCE = "xc"
CELL_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")

# role: (kind, gate net, nets of drain and source in either order)
ROLES = {
    "RUN": ("nfet", "vbn", {"idle", "VSS"}),
    "DETECT": ("pfet", "idle", {"idle_b", "VDD"}),
    "NOR": ("pfet", "idle_b", {"nr", "VDD"}),
    "KICK": ("nfet", "kick", {"k1", "VSS"}),
}


def subcircuit(text, name):
    """Device lines of one .subckt, with continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    raise MeasureError(f"no complete .subckt {name} in the netlist")


def find_devices(lines):
    """Map each role to (instance name, kind) of the one MOS that fits it."""
    found = {role: [] for role in ROLES}
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        drain, gate, source, model = words[1], words[2], words[3], words[5]
        match = re.fullmatch(r"sky130_fd_pr__([np]fet)_01v8", model)
        if not match:
            continue
        for role, (kind, gate_net, channel) in ROLES.items():
            if match.group(1) == kind and gate == gate_net and {drain, source} == channel:
                found[role].append((words[0].lower(), kind))
    for role, devices in found.items():
        if len(devices) != 1:
            raise MeasureError(f"{len(devices)} devices fit the start-up's {role.lower()} device, one expected")
    return {role: devices[0] for role, devices in found.items()}


def probe(name, kind):
    return f"@m.{INSTANCE}.{name}.msky130_fd_pr__{kind}_01v8[id]"


def write_deck(template, header, netlist, devices, extra=()):
    lines = template.splitlines()
    body = "\n".join(lines[1:])
    for role, (name, kind) in devices.items():
        body = body.replace(f"@{role}@", probe(name, kind))
    if "@" in re.sub(r"@m\.[^\s\]]+\]", "", body):
        raise MeasureError("a start-up probe was left unfilled in the deck")
    includes = "".join(f".include {path}\n" for path in (header, netlist, *extra))
    return f"{lines[0]}\n{includes}{body}\n"


def figures(log):
    values = []
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values.append((match.group(1), float(match.group(2))))
            except ValueError:
                raise MeasureError(f"unreadable figure: {line.strip()}")
    return values


def required(values):
    names = {name for name, _ in values}
    for needed in ("start_us", "static_na"):
        if needed not in names:
            raise MeasureError(f"ngspice printed no {needed}")
    return values


def run():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set")
    text = netlist.read_text()
    devices = find_devices(subcircuit(text, "sictock_bias"))

    # Sign-off hands a command only its own cell, so the bench's PD and LG drivers come from
    # the kit's cell SPICE.
    extra = [TRIM.resolve()]
    if ".subckt sky130_fd_sc_hd__inv_2 " not in text:
        extra.append(Path(os.environ["PDK_ROOT"]) / CELL_SPICE)
    deck = folder / "startup.sp"
    deck.write_text(write_deck(DECK.read_text(), header, netlist, devices, extra))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "startup.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {folder / 'startup.log'}")
    return required(figures(result.stdout))


def main():
    try:
        values = run()
    except MeasureError as error:
        print(f"sictock_measure.startup: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
