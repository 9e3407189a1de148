"""Block simulations for the model, run at signoff's corner through its header and cells."""

import os
import re
import subprocess
from pathlib import Path

from npath.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"


def signoff_environment():
    """The run folder, header and cells that signoff gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set; run through signoff")
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such folder")
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
    return folder, header, netlist


def extracted_bank(netlist):
    """True when the cells hold the bank as Magic extracted it (flat, nets x1_a ...)."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt npath_bank .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise MeasurementError(f"{netlist}: no npath_bank")
    return re.search(r"\bx1_a\b", body.group(0)) is not None


# Nets between the leaves, which only the drawn core's extraction carries
JOINS = ["in", "out"] + [f"{net}{k}" for net in "tqp" for k in range(1, 6)]
LEAVES = ("npath_ring", "npath_pulses", "npath_drivers", "npath_bank")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)


def spice_value(text):
    """A SPICE number with its optional scale (0.67f, 6.7e-16, 2meg)."""
    match = VALUE.match(text)
    if not match:
        raise MeasurementError(f"{text!r} is not a SPICE value")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def cell_body(netlist, cell):
    text = Path(netlist).read_text()
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise MeasurementError(f"{netlist}: no {cell}")
    return body.group(0)


def pair_capacitance(netlist, cell):
    """Extracted capacitance between each pair of nets of one subcircuit, keyed by the sorted pair."""
    pairs = {}
    for line in cell_body(netlist, cell).splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0][0] in "Cc":
            pair = tuple(sorted(fields[1:3]))
            pairs[pair] = pairs.get(pair, 0.0) + spice_value(fields[3])
    return pairs


def net_capacitance(netlist, cell):
    """Extracted capacitance on each net of one subcircuit, couplings counted to ground."""
    totals = {}
    for pair, value in pair_capacitance(netlist, cell).items():
        for net in pair:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def wire_loads(netlist):
    """The wiring between the leaves: what the drawn core carries on each joining net, less its leaves.

    A coupling between two joining nets stays a coupling, keyed by the pair,
    because neighbouring taps swing against each other and a coupling lumped
    to ground runs the ring fast. The rest of each net goes to ground."""
    core = net_capacitance(netlist, "npath_core")
    if not core:
        raise MeasurementError(f"{netlist}: npath_core carries no extracted capacitance")
    leaves = [net_capacitance(netlist, cell) for cell in LEAVES]
    core_pairs = pair_capacitance(netlist, "npath_core")
    leaf_pairs = [pair_capacitance(netlist, cell) for cell in LEAVES]

    couplings = {}
    for pair in core_pairs:
        if pair[0] != pair[1] and set(pair) <= set(JOINS):
            extra = core_pairs[pair] - sum(leaf.get(pair, 0.0) for leaf in leaf_pairs)
            if extra > 0:
                couplings[pair] = extra

    loads = {}
    for net in JOINS:
        if net not in core:
            raise MeasurementError(f"{netlist}: npath_core has no capacitance on {net}")
        total = core[net] - sum(leaf.get(net, 0.0) for leaf in leaves)
        coupled = sum(value for pair, value in couplings.items() if net in pair)
        loads[net] = max(total - coupled, 0.0)
    loads.update(couplings)
    return loads


def write_deck(bench, folder, header, netlist, params=None, name=None, loads=None):
    """The bench's deck with the corner's header and the cells after its title line.

    A schematic bank keeps its paths as subcircuits, so its inner nets are
    renamed from the extracted x1_a to x1.a. Wire loads go in as capacitors
    on the nets that the deck names, to ground or between two of them."""
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    for key, value in (params or {}).items():
        body, count = re.subn(rf"^\.param {key}=\S+$", f".param {key}={value}", body, flags=re.M)
        if count != 1:
            raise MeasurementError(f"{bench}.sp: no '.param {key}=' line to set")
    body = body.replace(".include ../", f".include {ROOT}/").replace("$ROOT/", f"{ROOT}/")
    if "xdut.x1_a" in body and not extracted_bank(netlist):
        body = re.sub(r"xdut\.x(\d)_", r"xdut.x\1.", body)
    circuit = "\n".join(line for line in body.split(".control")[0].splitlines() if not line.lstrip().startswith("*"))
    named = {net for pair in (loads or {}) for net in ([pair] if isinstance(pair, str) else pair)
             if re.search(rf"\s{net}(\s|$)", circuit, re.M)}

    # a coupling to a net that the deck leaves out goes to ground on the other
    ground, couplings = {}, {}
    for key, value in (loads or {}).items():
        nets = [key] if isinstance(key, str) else [net for net in key if net in named]
        if len(nets) == 2:
            couplings[tuple(nets)] = value
        elif nets and nets[0] in named:
            ground[nets[0]] = ground.get(nets[0], 0.0) + value
    wires = "".join(f"cwire_{net} {net} 0 {value:.6g}\n" for net, value in ground.items())
    wires += "".join(f"cwire_{a}_{b} {a} {b} {value:.6g}\n" for (a, b), value in couplings.items())
    deck = Path(folder) / f"{name or bench}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{wires}{body}\n")
    return deck


def run_deck(deck, outputs):
    """ngspice in batch on one deck; it must exit cleanly and leave every output file."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError(f"{deck.name}: ngspice exited {result.returncode}, see {log}")
    # ngspice drops a line that it cannot read with no more than a warning
    for line in text.splitlines():
        lower = line.lower()
        if (re.search(r"\berror\b", lower) and "warning" not in lower) or \
                ("warning" in lower and "ignored" in lower):
            raise MeasurementError(f"{deck.name}: {line.strip()} (see {log})")
    for output in outputs:
        if not (deck.parent / output).is_file():
            raise MeasurementError(f"{deck.name}: wrote no {output}, see {log}")
    return log
