"""SPICE netlist of the synthesised loop logic, from Yosys's JSON of the flow's netlist.

Each kit cell gets its pins in the order of the kit's own SPICE subcircuit,
supplies last, because a netlist in another order simulates another circuit
with no error."""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(ValueError):
    """A netlist that cannot be written faithfully."""


def cell_pins(spice_text):
    """Pin order of every subcircuit in the kit's SPICE library."""
    pins = {}
    lines = spice_text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            names = fields[2:]
            following = index + 1
            while following < len(lines) and lines[following].startswith("+"):
                names += lines[following][1:].split()
                following += 1
            pins[fields[1]] = names
    if not pins:
        raise NetlistError("the cell library has no subcircuit")
    return pins


def cell_bodies(spice_text, names):
    """The kit's own subcircuits of the named cells, as the kit writes them."""
    bodies = {}
    for match in re.finditer(r"^\.subckt (\S+) .*?^\.ends[^\n]*\n", spice_text, re.M | re.S | re.I):
        if match.group(1) in names:
            bodies[match.group(1)] = match.group(0)
    missing = sorted(set(names) - set(bodies))
    if missing:
        raise NetlistError(f"the cell library has no {', '.join(missing)}")
    return [bodies[name] for name in sorted(bodies)]


def port_nets(module):
    """SPICE names of the module's port bits, buses as name0, name1 ...,
    and the subcircuit's port list in declaration order."""
    names, order = {}, []
    for port, data in module["ports"].items():
        bits = data["bits"]
        for position, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{position}"
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} is tied to a constant")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} are one net")
            names[bit] = name
            order.append(name)
    return names, order


def direction(modules, kind, pin):
    """A kit cell's pin direction, from the Liberty view that Yosys read."""
    port = modules.get(kind, {}).get("ports", {}).get(pin)
    return port["direction"] if port else None


def spice_netlist(design, pins, top, ports=None):
    """The top module as a SPICE subcircuit of kit cells, supplies vdd and vss last.

    ports gives the subcircuit's port order, which must name every port bit
    once, because the routed netlist lists its ports in an order of its own
    and the level above connects by position."""
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"no module {top} in the netlist")
    module = modules[top]
    names, order = port_nets(module)
    if ports is not None:
        if sorted(ports) != sorted(order):
            extra, missing = sorted(set(ports) - set(order)), sorted(set(order) - set(ports))
            raise NetlistError(f"the port order names {extra or 'no other'} and lacks {missing or 'none'}")
        order = list(ports)

    def net(bit):
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if not isinstance(bit, int):
            raise NetlistError(f"a connection to {bit!r} cannot be simulated")
        return names.get(bit, f"n{bit}")

    lines = [f"* {top}: synthesised by the stock flow, written by npath.logic_netlist",
             f".subckt {top} {' '.join(order)} vdd vss"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            raise NetlistError(f"cell {name} is a {kind}, which the kit's library lacks")
        connections = cell["connections"]
        nets = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nets.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            if bits is None and direction(modules, kind, pin) == "output":
                # the clock tree's dummy loads drive nothing
                nets.append(f"open_{index}_{pin.lower()}")
                continue
            if bits is None:
                raise NetlistError(f"cell {name} ({kind}) leaves pin {pin} unconnected")
            if len(bits) != 1:
                raise NetlistError(f"cell {name} pin {pin} has {len(bits)} bits")
            nets.append(net(bits[0]))
        unknown = set(connections) - set(pins[kind])
        if unknown:
            raise NetlistError(f"cell {name} ({kind}) has pins {sorted(unknown)} that the kit's cell lacks")
        lines.append(f"x{index} {' '.join(nets)} {kind}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", type=Path)
    parser.add_argument("cells", type=Path, help="the kit's standard-cell SPICE library")
    parser.add_argument("--top", default="npath_fll")
    parser.add_argument("--ports", help="the subcircuit's port bits in order, separated by spaces")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    try:
        design = json.loads(args.json.read_text())
        library = args.cells.read_text()
        ports = args.ports.split() if args.ports else None
        text = spice_netlist(design, cell_pins(library), args.top, ports)
        count = len(re.findall(r"^x", text, re.M))
        # The kit's subcircuits of the cells used follow, because a bench
        # gets only the cells that its configuration lists.
        used = set(re.findall(r"^x\S* .* (\S+)$", text, re.M))
        text += "\n* the kit's cells, copied from its SPICE library at build time\n"
        text += "".join(cell_bodies(library, used))
    except (OSError, ValueError, KeyError) as error:
        print(f"logic_netlist: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"logic_netlist: {count} cells in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
