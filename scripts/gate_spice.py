#!/usr/bin/env python3
# ============================================================================
# gate_spice.py   Yosys gate netlist to kit-ordered SPICE
# ============================================================================

import argparse
import json
import os
import re
import sys

POWER_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLIES = ["VDD", "VSS"]

DEFAULT_CELLS = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"),
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
)


class GateSpiceError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit subcircuit ports
# ----------------------------------------------------------------------------

def read_subckt_ports(path):
    """Port list of every .subckt in a SPICE file, continuation lines joined."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise GateSpiceError(f"cannot read cell SPICE {path}: {error}") from error

    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            ports[fields[1]] = pins
    if not ports:
        raise GateSpiceError(f"no .subckt found in {path}")
    return ports


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def load_netlist(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise GateSpiceError(f"cannot read netlist {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise GateSpiceError(f"netlist {path} is not valid JSON: {error}") from error


def find_top(netlist, top=None):
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise GateSpiceError("netlist has no modules")
    if top is not None:
        if top not in modules:
            raise GateSpiceError(f"module {top} is not in the netlist")
        return top, modules[top]
    tops = [name for name, module in modules.items()
            if str(module.get("attributes", {}).get("top", "0")).strip("0") != ""]
    if len(tops) != 1:
        raise GateSpiceError(f"expected one top module, found {len(tops)}")
    return tops[0], modules[tops[0]]


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.strip("\\")).strip("_")


def port_nets(module):
    """Subcircuit pins in declaration order, with the bit that each one carries."""
    pins = []
    for name, port in module.get("ports", {}).items():
        bits = port.get("bits", [])
        if not bits:
            raise GateSpiceError(f"port {name} has no bits")
        base = spice_name(name).upper()
        for index, bit in enumerate(bits):
            pins.append((base if len(bits) == 1 else f"{base}{index}", bit))
    if not pins:
        raise GateSpiceError("top module has no ports")
    return pins


def net_names(module, pins):
    """A unique SPICE name for every bit: port, then public wire, then n<bit>."""
    names = {}
    taken = set()
    for pin, bit in pins:
        if not isinstance(bit, int):
            raise GateSpiceError(f"port {pin} is tied to the constant {bit!r}")
        if bit in names:
            raise GateSpiceError(f"ports {names[bit]} and {pin} share one net")
        if pin in SUPPLIES:
            raise GateSpiceError(f"port {pin} clashes with a supply pin")
        names[bit] = pin
        taken.add(pin.lower())
    taken.update(supply.lower() for supply in SUPPLIES)

    for name, net in sorted(module.get("netnames", {}).items()):
        if net.get("hide_name", 1):
            continue
        bits = net.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            candidate = spice_name(name) + (f"_{index}" if len(bits) > 1 else "")
            if candidate and candidate.lower() not in taken:
                names[bit] = candidate
                taken.add(candidate.lower())
    return names, taken


# ----------------------------------------------------------------------------
# SPICE writer
# ----------------------------------------------------------------------------

def to_spice(netlist, cell_ports, top=None, source=None):
    top_name, module = find_top(netlist, top)
    pins = port_nets(module)
    names, taken = net_names(module, pins)

    def net(bit):
        if not isinstance(bit, int):
            raise GateSpiceError(f"constant {bit!r} on a cell pin, tie cells are missing")
        if bit not in names:
            candidate = f"n{bit}"
            while candidate.lower() in taken:
                candidate += "_"
            names[bit] = candidate
            taken.add(candidate.lower())
        return names[bit]

    cells = module.get("cells", {})
    if not cells:
        raise GateSpiceError(f"module {top_name} has no cells")

    body = []
    counts = {}
    for number, (instance, cell) in enumerate(cells.items(), start=1):
        kind = cell.get("type", "")
        if kind not in cell_ports:
            raise GateSpiceError(f"cell {kind or '?'} of {instance} has no kit subcircuit")
        connections = cell.get("connections", {})
        directions = dict(cell.get("port_directions", {}))
        library = netlist["modules"].get(kind, {}).get("ports", {})
        for pin, port in library.items():
            directions.setdefault(pin, port.get("direction"))

        spice_pins = set(cell_ports[kind])
        for pin in connections:
            if pin not in spice_pins:
                raise GateSpiceError(f"pin {pin} of {kind} is not in its subcircuit")

        nodes = []
        for pin in cell_ports[kind]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            bits = connections.get(pin, [])
            if len(bits) > 1:
                raise GateSpiceError(f"pin {pin} of {instance} carries {len(bits)} bits")
            if bits:
                nodes.append(net(bits[0]))
            elif directions.get(pin) == "output":
                nodes.append(_open(number, pin, taken))
            else:
                raise GateSpiceError(f"input {pin} of {instance} ({kind}) is not connected")

        body.append(f"x{number} {' '.join(nodes)} {kind}")
        counts[kind] = counts.get(kind, 0) + 1

    title = f"{top_name}.spice"
    rule = "* " + "=" * 76
    header = [rule, f"* {title}   gate netlist in kit port order", rule]
    if source:
        header.append(f"* from {source} by scripts/gate_spice.py")
    header.append("")
    ports = " ".join([pin for pin, _ in pins] + SUPPLIES)
    lines = header + [f".subckt {top_name} {ports}"] + body + [f".ends {top_name}", ""]
    return "\n".join(lines), counts


def _open(number, pin, taken):
    name = f"open_{number}_{spice_name(pin).lower()}"
    while name in taken:
        name += "_"
    taken.add(name)
    return name


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON gate netlist as SPICE.")
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--cells", default=DEFAULT_CELLS, help="kit standard-cell SPICE")
    parser.add_argument("--top", help="top module (default: the one marked top)")
    args = parser.parse_args(argv)

    try:
        cell_ports = read_subckt_ports(args.cells)
        netlist = load_netlist(args.netlist)
        text, counts = to_spice(netlist, cell_ports, args.top, source=args.netlist)
    except GateSpiceError as error:
        print(f"gate_spice: {error}", file=sys.stderr)
        return 1

    folder = os.path.dirname(args.output)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(text)

    total = sum(counts.values())
    summary = ", ".join(f"{counts[kind]} {kind}" for kind in sorted(counts))
    print(f"gate_spice: {args.output}: {total} cells ({summary})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
