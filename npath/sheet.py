"""What the datasheet's sections share: the runs behind them, reading their records, and tables."""

import csv
import functools
import re
import textwrap
import tomllib
from pathlib import Path

import numpy as np

from npath.measure import MeasurementError, printed_figures

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# Runs behind the datasheet, each with the command that makes it
RUNS = {
    "main": ("build/signoff/npath", "signoff run signoff/npath.toml"),
    "top": ("build/signoff/npath_locked", "signoff run signoff/npath_locked.toml"),
    "sweep": ("build/signoff/sweep_tt/spec/sweep/tt", "make sweep CORNER=tt"),
    "bandwidth": ("build/signoff/bandwidth_tt/spec/bandwidth/tt", "make bandwidth CORNER=tt"),
    "power": ("build/signoff/power_tt/spec/power/tt", "make power CORNER=tt"),
    "output_node": ("build/signoff/output_node_tt/spec/output_node/tt", "make output-node CORNER=tt"),
    "model_mismatch": ("build/model_mismatch.json", "make model-mismatch"),
    "reach": ("build/reach.json", "make reach"),
    "locked_loop": ("doc/locked_loop_tt.csv", "make locked-loop CORNER=tt"),
    "locked_gds": ("build/layout/npath_locked.gds", "make layout"),
}


class Records:
    """The project's root, the folder that the datasheet goes to, and what
    the sections have read so far."""

    def __init__(self, root, out):
        self.root = Path(root)
        self.out = Path(out)
        self.read = {}

    def path(self, run, *parts):
        return self.root / RUNS[run][0] / Path(*parts)

    def main(self, bench, corner, name, run="main"):
        """A file of one bench's run at one corner in a sign-off run."""
        return self.path(run, "spec", bench, corner, name)


def shared(reader):
    """A reader that several sections call, which reads its records once a datasheet."""
    @functools.wraps(reader)
    def once(records):
        if reader.__name__ not in records.read:
            records.read[reader.__name__] = reader(records)
        return records.read[reader.__name__]
    return once


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{where}: missing {', '.join(missing)}")
    return figures


def bench_figures(records, bench, names, corners=CORNERS, log="command.log", run="main"):
    """The named figures that one bench of a sign-off run printed at each corner."""
    return {corner: need(printed_figures(records.main(bench, corner, log, run)), names, f"{bench} bench at {corner}")
            for corner in corners}


def read_values(path):
    """signoff's spec/values.csv: row, where, value, unit, netlist."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise MeasurementError(f"{path}: not a values table")
    return rows


@shared
def values(records):
    return read_values(records.path("main", "spec", "values.csv"))


def read_rows(root):
    """The specification's rows and the project's, with their limits, in file order."""
    rows = []
    for name in ("signoff/npath.limits.toml", "signoff/npath.toml"):
        with open(Path(root) / name, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


@shared
def model_logs(records):
    """Every figure that the model bench printed at each corner."""
    return {corner: printed_figures(records.main("model", corner, "command.log")) for corner in CORNERS}


@shared
def filter_power(records):
    """The filter's power by block at tt, each block on its own supply pin."""
    return need(printed_figures(records.path("power", "run.log")),
                ("ring_mw", "pulses_mw", "drivers_mw", "powerdown_mw", "tune_mw", "total_mw"), "power run")


# The netlists of a run

EXTRACTED = re.compile(r"^\* (\S+), extracted\b")
SCHEMATIC = re.compile(r'^\.include\s+"?\S*/netlist/(\w+)\.spice"?\s*$')


def netlist_kinds(path):
    """Each cell of a run's cells.spice and whether it ran extracted or as its
    schematic: signoff writes 'npath_ring, extracted by Magic' over an
    extracted cell, and includes a schematic from the build's netlists."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    kinds = {}
    for line in lines:
        if match := EXTRACTED.match(line):
            kinds[match.group(1)] = "extracted"
        elif match := SCHEMATIC.match(line):
            kinds[match.group(1)] = "schematic"
    if not kinds:
        raise MeasurementError(f"{path}: no cell is named in it")
    return kinds


def spoken(items):
    """A list in words: 'a', 'a and b', 'a, b and c'."""
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def netlist_text(kinds):
    """The project's own cells of a run, extracted or as schematics, in words."""
    own = {cell: kind for cell, kind in kinds.items() if not cell.startswith("sg13g2_")}
    extracted = [cell for cell, kind in own.items() if kind == "extracted"]
    schematic = [cell for cell, kind in own.items() if kind == "schematic"]
    if not own:
        raise MeasurementError("a run holds none of the project's cells")
    parts = [f"{spoken(extracted)} extracted"] if extracted else []
    if schematic:
        parts.append(f"{spoken(schematic)} as schematic{'s' if len(schematic) > 1 else ''}")
    return ", ".join(parts)


# Text

def table(header, rows):
    """A simple reStructuredText table."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in cells[1:]:
        lines.append(" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def heading(text, underline):
    return [text, underline * len(text), ""]


def paragraph(*sentences, width=96):
    """Sentences run together and wrapped, with the blank line after them.
    A literal (``make plots``), and a number with its unit, stay on one line."""
    text = re.sub(r"``.+?``", lambda match: match.group(0).replace(" ", "\0"), " ".join(sentences))
    text = re.sub(r"(\d) (?=[munkMG]?(Hz|V|W|A|s|m|C|dB)\b|um2\b)", "\\1\0", text)
    lines = textwrap.wrap(text, width, break_on_hyphens=False, break_long_words=False)
    return [line.replace("\0", " ") for line in lines] + [""]


def number(value, digits=3):
    if value is None or not np.isfinite(value):
        return "-"
    return f"{value:.{digits}g}"


def small(value):
    """A power that rounds to nothing in a table, as a bound."""
    return "under 0.01" if abs(value) < 0.01 else f"{value:.2f}"


def worst(by_corner, name, key=float):
    """The corner whose figure is largest by key (abs for the farthest from
    zero, a minus sign for the smallest), and that figure. The first corner
    wins a tie."""
    if not by_corner:
        raise MeasurementError(f"no corners to pick the worst {name} from")
    corner = max(by_corner, key=lambda c: key(by_corner[c][name]))
    return corner, by_corner[corner][name]


# Plots

def axes(height, rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(rows, 1, figsize=(6.4, height), dpi=100)


def save(figure, path):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


