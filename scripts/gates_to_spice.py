#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist of sky130_fd_sc_hd cells as a SPICE subcircuit.

Cell pins are connected by name to the port order of each cell's .subckt in the
kit's SPICE library. The subcircuit's ports follow the module's port order, with
vector bits LSB first as NAME0, NAME1, ..., then VDD and VSS. With --spef, every
net gets the lumped capacitance of its routed wiring as a capacitor to VSS.
"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"
LINE_LIMIT = 100


class NetlistError(Exception):
    pass


def default_library():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def read_library(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}")

    # join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1].lower()] = [w for w in words[2:] if "=" not in w]
    if not cells:
        raise NetlistError(f"no .subckt found in cell library {path}")
    return cells


def read_design(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")

    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} has no 'modules' object, so it is not a Yosys JSON netlist")
    module = design["modules"].get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"module {top} is not in {path}")
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} in {path} has no '{key}' object")
    return design["modules"], module


def pin_directions(cell, modules):
    # a pin left open is missing from the cell's own list, so fall back to the black box
    directions = {}
    model = modules.get(cell["type"])
    if isinstance(model, dict):
        for pin, port in model.get("ports", {}).items():
            directions[pin] = port.get("direction")
    directions.update(cell.get("port_directions", {}))
    return directions


def sanitise(name):
    name = re.sub(r"[^A-Za-z0-9_]+", "_", name).strip("_")
    if not name or not name[0].isalpha():
        name = "n" + name
    return name


SPEF_UNITS = {"F": 1e15, "PF": 1e3, "FF": 1.0, "NF": 1e6, "UF": 1e9}


def spef_name(token, name_map):
    if token.startswith("*"):
        if token not in name_map:
            raise NetlistError(f"SPEF net {token} is not in the name map")
        token = name_map[token]
    return re.sub(r"\\(.)", r"\1", token)


def read_spef(path):
    """{net name: lumped capacitance in fF} of every *D_NET in a SPEF file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    if not lines or not lines[0].startswith("*SPEF"):
        raise NetlistError(f"{path} does not start with *SPEF, so it is not a SPEF file")

    scale, name_map, nets = None, {}, {}
    section, net = None, None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        keyword = words[0]
        where = f"{path}:{number}"
        if keyword == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in SPEF_UNITS:
                raise NetlistError(f"{where}: unreadable *C_UNIT")
            scale = float(words[1]) * SPEF_UNITS[words[2].upper()]
        elif keyword == "*D_NET":
            if net is not None:
                raise NetlistError(f"{where}: *D_NET inside net {net}, which has no *END")
            if scale is None:
                raise NetlistError(f"{where}: *D_NET before *C_UNIT")
            try:
                total = float(words[2]) if len(words) == 3 else None
            except ValueError:
                total = None
            if total is None or total < 0:
                raise NetlistError(f"{where}: unreadable *D_NET line")
            net = spef_name(words[1], name_map)
            if net in nets:
                raise NetlistError(f"{where}: net {net} is given twice")
            nets[net] = total * scale
            section = keyword
        elif keyword == "*END":
            if net is None:
                raise NetlistError(f"{where}: *END outside a net")
            net = None
        elif section == "*NAME_MAP" and keyword[1:].isdigit():
            if len(words) != 2:
                raise NetlistError(f"{where}: unreadable name map entry")
            name_map[keyword] = words[1]
        elif keyword in ("*CONN", "*CAP", "*RES", "*INDUC"):
            if net is None:
                raise NetlistError(f"{where}: {keyword} outside a net")
        elif re.fullmatch(r"\*[A-Z_]+", keyword):
            section = keyword
    if net is not None:
        raise NetlistError(f"{path}: net {net} has no *END")
    if not nets:
        raise NetlistError(f"{path} holds no *D_NET")
    return nets


def bit_index(wire, position):
    width = len(wire["bits"])
    offset = wire.get("offset", 0)
    if wire.get("upto"):
        return offset + width - 1 - position
    return offset + position


class Namer:
    """Hands out SPICE names that are unique without regard to case."""

    def __init__(self, reserved):
        self.used = {name.lower() for name in reserved}

    def take(self, name):
        candidate = name
        suffix = 1
        while candidate.lower() in self.used:
            candidate = f"{name}_{suffix}"
            suffix += 1
        self.used.add(candidate.lower())
        return candidate


def port_nets(module):
    ports = []
    bit_to_port = {}
    for name, port in module["ports"].items():
        bits = port.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {name} has no bits")
        for position, bit in enumerate(bits):
            spice_name = name.upper() if len(bits) == 1 else f"{name.upper()}{bit_index(port, position)}"
            spice_name = sanitise(spice_name)
            if isinstance(bit, int) and bit in bit_to_port:
                raise NetlistError(
                    f"ports {bit_to_port[bit]} and {spice_name} are one net; "
                    "drive one of them through a buffer in the RTL"
                )
            if isinstance(bit, int):
                bit_to_port[bit] = spice_name
            ports.append((spice_name, port.get("direction"), bit))
    names = [name.lower() for name, _, _ in ports]
    if len(set(names)) != len(names) or {"vdd", "vss"} & set(names):
        raise NetlistError("port names collide after conversion to SPICE names")
    return ports, bit_to_port


def internal_nets(module, namer, bit_to_net):
    # public names first, then the rest in file order
    entries = sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for name, wire in entries:
        bits = wire.get("bits", [])
        for position, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in bit_to_net:
                continue
            if wire.get("hide_name", 0):
                base = f"net{bit}"
            elif len(bits) == 1:
                base = sanitise(name)
            else:
                base = sanitise(f"{name}_{bit_index(wire, position)}")
            bit_to_net[bit] = namer.take(base)


def connect(cell_name, cell, pins, directions, bit_to_net, namer):
    connections = cell.get("connections")
    if not isinstance(connections, dict):
        raise NetlistError(f"cell {cell_name} has no connections")
    cell_type = cell["type"]
    signal_pins = [pin for pin in pins if pin not in SUPPLY_PINS]

    for pin in connections:
        if pin in SUPPLY_PINS:
            raise NetlistError(f"cell {cell_name} ({cell_type}) connects supply pin {pin}; supplies are tied by this script")
        if pin not in signal_pins:
            raise NetlistError(f"cell {cell_name} ({cell_type}) has pin {pin}, which {cell_type} does not have")

    nodes = []
    for pin in pins:
        if pin in SUPPLY_PINS:
            nodes.append(SUPPLY_PINS[pin])
            continue
        direction = directions.get(pin)
        if pin not in connections:
            if direction == "output":
                nodes.append(namer.take("unconnected"))
                continue
            raise NetlistError(f"cell {cell_name} ({cell_type}) has no connection for pin {pin}")
        bits = connections[pin]
        if not isinstance(bits, list) or len(bits) != 1:
            raise NetlistError(f"cell {cell_name} ({cell_type}) pin {pin} is not one bit wide")
        bit = bits[0]
        if bit == "0":
            nodes.append("VSS")
        elif bit == "1":
            nodes.append("VDD")
        elif isinstance(bit, int):
            if bit not in bit_to_net:
                bit_to_net[bit] = namer.take(f"net{bit}")
            nodes.append(bit_to_net[bit])
        elif direction == "output":
            nodes.append(namer.take("unconnected"))
        else:
            raise NetlistError(f"cell {cell_name} ({cell_type}) input {pin} is undriven ({bit!r})")
    return nodes


def state_net(cell, pins, nodes, module):
    """The public net on a flip-flop's Q pin, or None."""
    bits = cell.get("connections", {}).get("Q")
    if "Q" not in pins or not isinstance(bits, list) or len(bits) != 1 or not isinstance(bits[0], int):
        return None
    public = any(bits[0] in wire.get("bits", []) for wire in module["netnames"].values() if not wire.get("hide_name", 0))
    public = public or any(bits[0] in port.get("bits", []) for port in module["ports"].values())
    return nodes[pins.index("Q")] if public else None


def format_line(words):
    lines = []
    line = words[0]
    for word in words[1:]:
        if len(line) + 1 + len(word) > LINE_LIMIT:
            lines.append(line)
            line = "+ " + word
        else:
            line += " " + word
    lines.append(line)
    return "\n".join(lines)


def bit_names(module):
    """Every name of each net bit, as a flat netlist writes it (code[3], settle_start)."""
    names = {}
    for group in ("ports", "netnames"):
        for name, wire in module[group].items():
            bits = wire.get("bits", [])
            for position, bit in enumerate(bits):
                if isinstance(bit, int):
                    label = name if len(bits) == 1 else f"{name}[{bit_index(wire, position)}]"
                    names.setdefault(bit, set()).add(label)
    return names


def wire_loads(module, bit_to_net, spef_path):
    """[(SPICE net, fF)] for every net, from the lumped capacitances of a SPEF file.

    A net of the netlist that the SPEF does not hold, or a SPEF net that the netlist does not
    hold, means that the routed design is not this one, so both fail.
    """
    routed = read_spef(spef_path)
    names = bit_names(module)
    loads, matched = [], set()
    for bit, net in sorted(bit_to_net.items(), key=lambda item: item[1].lower()):
        found = sorted(names.get(bit, set()) & routed.keys())
        if not found:
            raise NetlistError(f"net {net} has no entry in {spef_path}")
        if len(found) > 1:
            raise NetlistError(f"net {net} is {' and '.join(found)} in {spef_path}")
        matched.add(found[0])
        loads.append((net, routed[found[0]]))
    extra = sorted(routed.keys() - matched)
    if extra:
        raise NetlistError(f"{spef_path} holds nets that the netlist does not: {', '.join(extra[:5])}")
    return loads


def source_files(module, fallback):
    sources = []
    for entry in str(module.get("attributes", {}).get("src", "")).split("|"):
        path = entry.split(":")[0]
        if path and path not in sources:
            sources.append(path)
    return ", ".join(sources) or fallback


def convert(json_path, top, library_path, spef_path=None):
    library = read_library(library_path)
    modules, module = read_design(json_path, top)

    ports, bit_to_port = port_nets(module)
    namer = Namer([name for name, _, _ in ports] + ["VDD", "VSS"])
    bit_to_net = dict(bit_to_port)
    internal_nets(module, namer, bit_to_net)

    instances = []
    instance_names = Namer([])
    counter = 0
    for cell_name, cell in module["cells"].items():
        cell_type = cell.get("type") if isinstance(cell, dict) else None
        if not isinstance(cell_type, str):
            raise NetlistError(f"cell {cell_name} has no type")
        if cell_type.startswith("$"):
            raise NetlistError(f"cell {cell_name} is an unmapped Yosys cell {cell_type}")
        pins = library.get(cell_type.lower())
        if pins is None:
            raise NetlistError(f"cell {cell_name} has type {cell_type}, which is not in the cell library")
        nodes = connect(cell_name, cell, pins, pin_directions(cell, modules), bit_to_net, namer)
        state = state_net(cell, pins, nodes, module)
        if cell.get("hide_name", 0) and state:
            # benches set a flop's internal nodes by .ic, so its name must survive resynthesis
            instance = instance_names.take("x" + state)
        elif cell.get("hide_name", 0):
            counter += 1
            instance = instance_names.take(f"x{counter}")
        else:
            instance = instance_names.take("x" + sanitise(cell_name))
        instances.append(format_line([instance] + nodes + [cell_type]))

    # outputs tied to a constant get a tie cell each
    for name, direction, bit in ports:
        if bit in ("0", "1") and direction == "output":
            pins = library.get(TIE_CELL)
            if pins is None:
                raise NetlistError(f"port {name} is constant and {TIE_CELL} is not in the cell library")
            tie = {"HI": name if bit == "1" else namer.take("unconnected"),
                   "LO": name if bit == "0" else namer.take("unconnected")}
            nodes = [SUPPLY_PINS.get(pin) or tie[pin] for pin in pins]
            instances.append(format_line([instance_names.take(f"xtie_{name}")] + nodes + [TIE_CELL]))
        elif not isinstance(bit, int):
            raise NetlistError(f"port {name} is not connected ({bit!r})")

    wires = []
    if spef_path:
        used = {node for line in instances for node in line.split()}
        capacitors = Namer([])
        for net, load in wire_loads(module, {bit: net for bit, net in bit_to_net.items() if net in used}, spef_path):
            wires.append(f"{capacitors.take('cwire_' + net)} {net} VSS {load:.4f}f")

    source = source_files(module, str(json_path))
    header = [
        f"* {top}, sky130_fd_sc_hd gate netlist",
        f"* generated by scripts/gates_to_spice.py from {source}; do not edit",
        f"* {len(instances)} cells",
    ]
    if spef_path:
        header.append(f"* routed wiring from {Path(spef_path).name}, lumped to VSS")
    header.append("")
    body = [format_line([".subckt", top] + [name for name, _, _ in ports] + ["VDD", "VSS"])]
    body += instances
    if wires:
        body += ["", "* routed wiring"] + wires
    body.append(f".ends {top}")
    return "\n".join(header + body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("top", help="module to write")
    parser.add_argument("--library", default=None, help="cell library SPICE file (default: the kit's sky130_fd_sc_hd.spice)")
    parser.add_argument("--spef", default=None, help="routed wiring of the same netlist, written as a capacitor on each net")
    args = parser.parse_args(argv)

    try:
        text = convert(args.json, args.top, args.library or default_library(), args.spef)
    except NetlistError as error:
        print(f"gates_to_spice: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
