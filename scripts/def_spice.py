#!/usr/bin/env python3
# ============================================================================
# def_spice.py   routed block (DEF) to kit-ordered SPICE
# ============================================================================
# The routed block's DEF lists every placed instance, the taps and fillers
# among them, and every net as placed and routed. The SPICE written from it
# is the LVS reference of the block and the netlist that the macro benches
# simulate (design review R19). Supply pins of every cell join the block's
# VDD and VSS, as the flow's global connections join them.

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gate_spice import DEFAULT_CELLS, POWER_PINS, SUPPLIES, GateSpiceError, read_subckt_ports  # noqa: E402


class DefSpiceError(GateSpiceError):
    pass


# ----------------------------------------------------------------------------
# DEF sections
# ----------------------------------------------------------------------------

def section(text, name):
    """Statements of one DEF section, each joined onto one line."""
    match = re.search(rf"^\s*{name}\s+(\d+)\s*;(.*?)^\s*END\s+{name}\b", text, re.S | re.M)
    if not match:
        raise DefSpiceError(f"the DEF has no {name} section")
    count = int(match.group(1))
    statements = [" ".join(part.split()) for part in match.group(2).split(";") if part.strip()]
    for statement in statements:
        if not statement.startswith("- "):
            raise DefSpiceError(f"{name}: statement does not start with '-': {statement[:60]!r}")
    if len(statements) != count:
        raise DefSpiceError(f"{name} declares {count} entries and holds {len(statements)}")
    return statements


def unescape(name):
    return name.replace("\\", "")


def spice_net(name):
    """Bus bits lose their brackets (AR[0] becomes AR0); other marks become _."""
    name = unescape(name)
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def design_name(text):
    match = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    if not match:
        raise DefSpiceError("the DEF names no DESIGN")
    return match.group(1)


def read_pins(text):
    """Signal pins, bus bits in order of their index; supply pins apart."""
    signals, supplies = [], []
    for statement in section(text, "PINS"):
        fields = statement.split()
        name = unescape(fields[1])
        if "+ USE POWER" in statement or "+ USE GROUND" in statement:
            supplies.append(name)
            continue
        match = re.match(r"^(.*?)\[(\d+)\]$", name)
        key = (match.group(1), int(match.group(2))) if match else (name, -1)
        signals.append((key, name))
    if sorted(supplies) != sorted(SUPPLIES):
        raise DefSpiceError(f"the DEF's supply pins are {supplies}, not {SUPPLIES}")
    return [name for _, name in sorted(signals)]


def read_components(text):
    components = []
    for statement in section(text, "COMPONENTS"):
        fields = statement.split()
        if len(fields) < 3:
            raise DefSpiceError(f"COMPONENTS: short statement {statement!r}")
        components.append((unescape(fields[1]), fields[2]))
    return components


def read_nets(text):
    """(instance, pin) to net, from each net's connections before its routing.

    A net that reaches a block pin takes the pin's name, since an assign in
    the netlist (PARK = PARK2) leaves the pin on a net of another name.
    """
    joined, pinned = {}, {}
    for statement in section(text, "NETS"):
        fields = statement.split(None, 2)
        net = unescape(fields[1])
        head = fields[2].split("+", 1)[0] if len(fields) > 2 else ""
        connections = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", head)
        pins = [unescape(pin) for instance, pin in connections if instance == "PIN"]
        if len(pins) > 1:
            raise DefSpiceError(f"net {net} reaches pins {', '.join(pins)}")
        if pins:
            pinned[net] = pins[0]
        for instance, pin in connections:
            if instance == "PIN":
                continue
            key = (unescape(instance), pin)
            if key in joined:
                raise DefSpiceError(f"pin {pin} of {key[0]} is on nets {joined[key]} and {net}")
            joined[key] = pinned.get(net, net)
    return joined


# ----------------------------------------------------------------------------
# SPICE writer
# ----------------------------------------------------------------------------

def to_spice(text, cell_ports, source=None):
    top = design_name(text)
    pins = read_pins(text)
    components = read_components(text)
    joined = read_nets(text)
    if not components:
        raise DefSpiceError(f"{top} has no components")

    names = {}
    taken = {supply.lower() for supply in SUPPLIES}

    def net(name):
        if name not in names:
            candidate = spice_net(name)
            while candidate.lower() in taken:
                candidate += "_"
            names[name] = candidate
            taken.add(candidate.lower())
        return names[name]

    for pin in pins:
        if spice_net(pin) != net(pin):
            raise DefSpiceError(f"pin {pin} clashes with another pin's SPICE name")

    known = {instance for instance, _ in components}
    for instance, pin in joined:
        if instance not in known:
            raise DefSpiceError(f"a net reaches pin {pin} of {instance}, which is not placed")

    body, counts = [], {}
    for number, (instance, master) in enumerate(components, start=1):
        if master not in cell_ports:
            raise DefSpiceError(f"cell {master} of {instance} has no kit subcircuit")
        nodes = []
        for pin in cell_ports[master]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif (instance, pin) in joined:
                nodes.append(net(joined[(instance, pin)]))
            else:
                nodes.append(net(f"open_{number}_{pin.lower()}"))
        body.append(f"x{spice_net(instance)} {' '.join(nodes)} {master}")
        counts[master] = counts.get(master, 0) + 1

    rule = "* " + "=" * 76
    header = [rule, f"* {top}.spice   routed block in kit port order, taps and fillers as placed", rule,
              "* Generated by scripts/def_spice.py" + (f" from {source}" if source else "") + "; not edited.",
              ""]
    ports = " ".join([spice_net(pin) for pin in pins] + SUPPLIES)
    lines = header + [f".subckt {top} {ports}"] + body + [f".ends {top}", ""]
    return "\n".join(lines), counts


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a routed block's DEF as SPICE.")
    parser.add_argument("def_file", help="the flow's final DEF")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--cells", default=DEFAULT_CELLS, help="kit standard-cell SPICE")
    args = parser.parse_args(argv)

    try:
        cell_ports = read_subckt_ports(args.cells)
        try:
            with open(args.def_file) as handle:
                text = handle.read()
        except OSError as error:
            raise DefSpiceError(f"cannot read DEF {args.def_file}: {error}") from error
        spice, counts = to_spice(text, cell_ports, source=os.path.basename(args.def_file))
    except GateSpiceError as error:
        print(f"def_spice: {error}", file=sys.stderr)
        return 1

    folder = os.path.dirname(args.output)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(spice)
    summary = ", ".join(f"{counts[kind]} {kind}" for kind in sorted(counts))
    print(f"def_spice: {args.output}: {sum(counts.values())} cells ({summary})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
