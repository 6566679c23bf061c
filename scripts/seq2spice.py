#!/usr/bin/env python3
"""Write the synthesised sequencer as a SPICE subcircuit of kit cells.

Pins are connected by name in the order of the kit's SPICE file, which
differs from the order in the kit's Verilog.
"""

import json
import os
import re
import sys
from pathlib import Path

TOP = "sictock_seq"
TOP_PORTS = ["osc", "pd", "clk", "ready", "VDD", "VSS"]
DIRECTIONS = {"osc": "input", "pd": "input", "clk": "output", "ready": "output"}
POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


def kit_pins(path, cell_types):
    """Return {cell: [pins in SPICE order]} for the cells asked for."""
    wanted = set(cell_types)
    pins = {}
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] not in wanted:
            continue
        names = words[2:]
        follow = index + 1
        while follow < len(lines) and lines[follow].startswith("+"):
            names += lines[follow][1:].split()
            follow += 1
        pins[words[1]] = [name for name in names if "=" not in name]
    missing = sorted(wanted - pins.keys())
    if missing:
        raise NetlistError(f"not in the kit's SPICE file: {', '.join(missing)}")
    return pins


def net_names(module):
    """Name every bit: ports first, then public wires, then n<bit>."""
    names = {}
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise NetlistError(f"port {name} is not one bit wide")
        names[port["bits"][0]] = name
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        width = len(net["bits"])
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = name if width == 1 else f"{name}_{index}"
    return names


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(netlist, kit_file):
    module = netlist["modules"].get(TOP)
    if module is None:
        raise NetlistError(f"no module {TOP} in the netlist")
    ports = {name: port["direction"] for name, port in module["ports"].items()}
    if ports != DIRECTIONS:
        raise NetlistError(f"ports are {ports}, expected {DIRECTIONS}")
    cells = module["cells"]
    pins = kit_pins(kit_file, {cell["type"] for cell in cells.values()})
    names = net_names(module)

    # DRIVERS AND READERS
    drivers = {}
    readers = {}
    for name, port in module["ports"].items():
        bit = port["bits"][0]
        (drivers if port["direction"] == "input" else readers).setdefault(bit, []).append(name)
    for name, cell in cells.items():
        directions = cell.get("port_directions", {})
        for pin, bits in cell["connections"].items():
            if pin not in directions:
                raise NetlistError(f"{name} ({cell['type']}): pin {pin} has no direction")
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise NetlistError(f"{name} ({cell['type']}): pin {pin} is unconnected or tied {bits}")
            table = drivers if directions[pin] == "output" else readers
            table.setdefault(bits[0], []).append(f"{name}.{pin}")
    for bit, users in readers.items():
        if bit not in drivers:
            raise NetlistError(f"net {names.get(bit, bit)} is read by {', '.join(users)} and driven by nothing")
    for bit, sources in drivers.items():
        if len(sources) > 1:
            raise NetlistError(f"net {names.get(bit, bit)} has several drivers: {', '.join(sources)}")

    # INSTANCES
    lines = [f".subckt {TOP} {' '.join(TOP_PORTS)}"]
    for index, (name, cell) in enumerate(sorted(cells.items())):
        kind = cell["type"]
        connections = cell["connections"]
        unknown = sorted(set(connections) - set(pins[kind]))
        if unknown:
            raise NetlistError(f"{name} ({kind}): pins {unknown} are not on the kit cell")
        nets = []
        for pin in pins[kind]:
            if pin in POWER:
                nets.append(POWER[pin])
            elif pin in connections:
                bit = connections[pin][0]
                nets.append(spice_name(names.get(bit, f"n{bit}")))
            else:
                raise NetlistError(f"{name} ({kind}): kit pin {pin} is not connected")
        lines.append(f"X{index} {' '.join(nets)} {kind}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: seq2spice.py NETLIST.json OUT.spice", file=sys.stderr)
        return 2
    kit_file = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_SPICE
    try:
        netlist = json.loads(Path(argv[1]).read_text())
        text = convert(netlist, kit_file)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"seq2spice: {error}", file=sys.stderr)
        return 1
    out = Path(argv[2])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
