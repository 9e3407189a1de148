import os

# numpy's BLAS reads its thread count once, when loaded, and otherwise spins on every core
os.environ.setdefault("OMP_NUM_THREADS", "1")

import re
import shutil
from pathlib import Path

import pytest

from npath import blocks
from npath.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

# Every joining net of the core carries 1 fF to ground, and a few nets carry more
GROUND = "\n".join(f"Cg{index} {net} vss 1e-15" for index, net in enumerate(blocks.JOINS))

CELLS = f"""* cells as Magic extracted them
.subckt npath_core in out en tune vdd_pd vdd_ring vdd_pulses vdd_drivers vss
xring en_ring tune t1 t2 t3 t4 t5 vdd_ring vss npath_ring
xpulses t1 t2 t3 t4 t5 sleep q1 q2 q3 q4 q5 vdd_pulses vss npath_pulses
xdrv q1 q2 q3 q4 q5 p1 p2 p3 p4 p5 vdd_drivers vss npath_drivers
xbank in out p1 p2 p3 p4 p5 vss npath_bank
{GROUND}
Cw12 t1 t2 6.7e-16
Cw13 p1 out 2e-16
Cw14 in vss 3e-15
cw15 q1 vss 8e-16
.ends

.subckt npath_ring en_ring tune t1 t2 t3 t4 t5 vdd vss
Cw0 t1 vdd 4e-16
Cw1 t1 t2 3e-16
.ends

.subckt npath_pulses t1 t2 t3 t4 t5 sleep q1 q2 q3 q4 q5 vdd vss
Cw0 t1 q1 5e-16
.ends

.subckt npath_drivers q1 q2 q3 q4 q5 p1 p2 p3 p4 p5 vdd vss
Cw0 p1 q1 7.0488e-16
.ends

.subckt npath_bank in out p1 p2 p3 p4 p5 vss
Cw0 in vss 6e-15
Cw1 out vss 2.5e-16
Cw2 x1_a x1_b 1e-16
.ends
"""


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    return path


def without(text, pattern):
    return "\n".join(line for line in text.splitlines() if not re.search(pattern, line)) + "\n"


# Extracted capacitance

def femto(totals):
    return {net: value * 1e15 for net, value in totals.items()}


def test_net_capacitance_of_core(cells):
    totals = femto(blocks.net_capacitance(cells, "npath_core"))

    # a coupling counts on both of its nets
    assert totals["t1"] == pytest.approx(1.67, abs=1e-9)
    assert totals["t2"] == pytest.approx(1.67, abs=1e-9)
    assert totals["p1"] == pytest.approx(1.2, abs=1e-9)
    assert totals["out"] == pytest.approx(1.2, abs=1e-9)
    assert totals["in"] == pytest.approx(4.0, abs=1e-9)
    assert totals["q1"] == pytest.approx(1.8, abs=1e-9)
    assert totals["t3"] == pytest.approx(1.0, abs=1e-9)
    assert totals["vss"] == pytest.approx(17 + 3 + 0.8, abs=1e-9)
    assert "en_ring" not in totals


def test_net_capacitance_of_leaf(cells):
    totals = femto(blocks.net_capacitance(cells, "npath_ring"))
    assert totals == pytest.approx({"t1": 0.7, "t2": 0.3, "vdd": 0.4}, abs=1e-9)


def test_wire_loads(cells):
    loads = femto(blocks.wire_loads(cells))
    assert set(loads) == set(blocks.JOINS) | {("t1", "t2"), ("out", "p1")}

    # couplings between joining nets, the core's less the leaves'
    assert loads[("t1", "t2")] == pytest.approx(0.67 - 0.3, abs=1e-9)
    assert loads[("out", "p1")] == pytest.approx(0.2, abs=1e-9)

    # the rest to ground: core less ring and pulses on t1, less drivers on
    # p1, less pulses and drivers on q1, each less its couplings
    assert loads["t1"] == pytest.approx(1.67 - 0.7 - 0.5 - 0.37, abs=1e-9)
    assert loads["t2"] == pytest.approx(1.67 - 0.3 - 0.37, abs=1e-9)
    assert loads["p1"] == pytest.approx(1.2 - 0.70488 - 0.2, abs=1e-9)
    assert loads["q1"] == pytest.approx(1.8 - 0.5 - 0.70488, abs=1e-9)
    assert loads["out"] == pytest.approx(1.2 - 0.25 - 0.2, abs=1e-9)
    assert loads["p5"] == pytest.approx(1.0, abs=1e-9)

    # the bank alone carries more on in than the core does
    assert loads["in"] == 0.0

    # split or lumped, the wiring adds up to the same, but for the 2 fF that
    # the bank holds on in beyond the core
    total = sum(femto(blocks.net_capacitance(cells, "npath_core"))[net] for net in blocks.JOINS)
    leaves = sum(femto(blocks.net_capacitance(cells, cell)).get(net, 0.0) for cell in blocks.LEAVES for net in blocks.JOINS)
    couplings = loads[("t1", "t2")] + loads[("out", "p1")]
    assert sum(loads.values()) + couplings == pytest.approx(total - leaves + 2.0, abs=1e-9)


def test_wire_loads_coupling_that_a_leaf_already_holds(tmp_path):
    # the ring's own t1-t2 coupling exceeds the core's, so none is added
    path = tmp_path / "cells.spice"
    path.write_text(CELLS.replace("Cw1 t1 t2 3e-16", "Cw1 t1 t2 9e-16"))
    loads = femto(blocks.wire_loads(path))
    assert ("t1", "t2") not in loads
    assert loads["t2"] == pytest.approx(0.77, abs=1e-9)


def test_wire_loads_core_without_capacitance(tmp_path):
    core = re.search(r"(?ms)^\.subckt npath_core .*?^\.ends\n", CELLS).group(0)
    path = tmp_path / "cells.spice"
    path.write_text(CELLS.replace(core, without(core, r"^[Cc]")))
    assert blocks.net_capacitance(path, "npath_core") == {}
    with pytest.raises(MeasurementError, match="npath_core carries no extracted capacitance"):
        blocks.wire_loads(path)


@pytest.mark.parametrize("cell", ["npath_core"] + list(blocks.LEAVES))
def test_wire_loads_missing_subcircuit(tmp_path, cell):
    path = tmp_path / "cells.spice"
    path.write_text(re.sub(rf"(?ms)^\.subckt {cell} .*?^\.ends\n", "", CELLS))
    with pytest.raises(MeasurementError, match=f"no {cell}"):
        blocks.wire_loads(path)


@pytest.mark.parametrize("net", ["in", "q3", "p5"])
def test_wire_loads_net_missing_from_core(tmp_path, net):
    path = tmp_path / "cells.spice"
    path.write_text(without(CELLS, rf"^[Cc]\w+ {net} "))
    with pytest.raises(MeasurementError, match=f"no capacitance on {net}$"):
        blocks.wire_loads(path)


def test_net_capacitance_suffixed_value(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS.replace("Cw12 t1 t2 6.7e-16", "Cw12 t1 t2 0.67f"))
    try:
        totals = blocks.net_capacitance(path, "npath_core")
    except MeasurementError:
        return
    assert totals["t1"] * 1e15 == pytest.approx(1.67, abs=1e-9)


# Decks

BENCH = """* probe: a bench for the deck writer
.include ../spice/npath_filter.spice

.param fc=3.5e9
.param load_side=8.1u

vsrc src 0 dc 0
rsrc src in 50
rbias q11 0 1k
xdut in out p1 p2 p3 p4 p5 0 npath_bank

.control
save v(out) v(xdut.x1_a) v(xdut.x2_b)
echo t1 q2 done
.endc

.end
"""

SCHEMATIC = """* cells from the schematic
.subckt npath_bank in out p1 p2 p3 p4 p5 vss
x1 in out p1 vss npath_path
x2 in out p2 vss npath_path
.ends
"""

LOADS = {net: (index + 1) * 1e-16 for index, net in enumerate(blocks.JOINS)}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A benches folder of its own, and a header and the extracted cells to include."""
    folder = tmp_path / "benches"
    folder.mkdir()
    (folder / "probe.sp").write_text(BENCH)
    monkeypatch.setattr(blocks, "BENCHES", folder)
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    run = tmp_path / "run"
    run.mkdir()
    return run, header, cells


def test_write_deck_layout(bench):
    run, header, cells = bench
    deck = blocks.write_deck("probe", run, header, cells, name="probe_tt", loads=LOADS)
    assert deck == run / "probe_tt.sp"
    lines = deck.read_text().splitlines()
    assert lines[:3] == ["* probe: a bench for the deck writer", f".include {header}", f".include {cells}"]

    # wires only on the joining nets named above the control section
    named = ["in", "out", "p1", "p2", "p3", "p4", "p5"]
    assert lines[3:10] == [f"cwire_{net} {net} 0 {LOADS[net]:.6g}" for net in named]
    assert lines[3] == "cwire_in in 0 1e-16"
    assert sum(line.startswith("cwire_") for line in lines) == len(named)

    assert f".include {ROOT}/spice/npath_filter.spice" in lines
    assert not any(line.startswith(".include ../") for line in lines)
    assert lines[10:] == [line.replace(".include ../", f".include {ROOT}/") for line in BENCH.splitlines()[1:]]


def test_write_deck_couplings(bench):
    run, header, cells = bench
    loads = {"p1": 1e-16, "q1": 2e-16, ("p1", "p2"): 3e-16, ("out", "q1"): 4e-16, ("t1", "t2"): 5e-16}
    lines = blocks.write_deck("probe", run, header, cells, loads=loads).read_text().splitlines()

    # both nets in the deck: a coupling; one: to ground on it; none: left out
    assert "cwire_p1_p2 p1 p2 3e-16" in lines
    assert "cwire_out out 0 4e-16" in lines
    assert "cwire_p1 p1 0 1e-16" in lines
    assert not any(" q1 " in line or " t1 " in line for line in lines if line.startswith("cwire_"))


def test_write_deck_without_loads(bench):
    run, header, cells = bench
    deck = blocks.write_deck("probe", run, header, cells)
    assert deck == run / "probe.sp"
    assert "cwire_" not in deck.read_text()


def test_write_deck_sets_param(bench):
    run, header, cells = bench
    lines = blocks.write_deck("probe", run, header, cells, {"fc": "3.412e9"}).read_text().splitlines()
    assert ".param fc=3.412e9" in lines and ".param fc=3.5e9" not in lines
    assert ".param load_side=8.1u" in lines


def test_write_deck_missing_param(bench):
    run, header, cells = bench
    with pytest.raises(MeasurementError, match=r"probe.sp: no '\.param tone=' line to set"):
        blocks.write_deck("probe", run, header, cells, {"tone": "1"})


def test_write_deck_param_on_shared_line(bench):
    run, header, cells = bench
    (blocks.BENCHES / "probe.sp").write_text(BENCH.replace(".param fc=3.5e9", ".param tone=0 fc=3.5e9"))
    try:
        deck = blocks.write_deck("probe", run, header, cells, {"fc": "3.412e9"})
    except MeasurementError:
        return

    # set, never left at the bench's value
    assert ".param tone=0 fc=3.412e9" in deck.read_text().splitlines()


@pytest.mark.parametrize("netlist, nets", [
    (SCHEMATIC, ["xdut.x1.a", "xdut.x2.b"]),
    (CELLS, ["xdut.x1_a", "xdut.x2_b"]),
])
def test_write_deck_bank_nets(bench, netlist, nets):
    run, header, cells = bench
    cells.write_text(netlist)
    text = blocks.write_deck("probe", run, header, cells).read_text()
    assert f"save v(out) v({nets[0]}) v({nets[1]})" in text.splitlines()


def test_write_deck_cells_without_bank(bench):
    run, header, cells = bench
    cells.write_text("* cells\n")
    with pytest.raises(MeasurementError, match="no npath_bank"):
        blocks.write_deck("probe", run, header, cells)


def test_write_deck_net_named_in_comment(bench):
    run, header, cells = bench
    (blocks.BENCHES / "probe.sp").write_text(BENCH.replace("vsrc src 0 dc 0", "* t1 to t5 stay at rest\nvsrc src 0 dc 0"))
    text = blocks.write_deck("probe", run, header, cells, loads=LOADS).read_text()
    assert "cwire_t1" not in text


# ngspice runs

PASSIVE = """* passive rc for the deck runner
v1 in 0 pulse(0 1 0.1n 10p 10p 1 2)
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 10p 1n
wrdata out.dat v(out)
.endc
.end
"""


@pytest.fixture
def spice_folder(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return tmp_path


def write_passive(folder, old=None, new=None):
    deck = folder / "passive.sp"
    deck.write_text(PASSIVE if old is None else PASSIVE.replace(old, new))
    return deck


def test_run_deck(spice_folder):
    deck = write_passive(spice_folder)
    log = blocks.run_deck(deck, ["out.dat"])
    assert log == spice_folder / "passive.log"
    assert "No. of Data Rows" in log.read_text()
    header = (spice_folder / "out.dat").read_text().split("\n", 1)[0].split()
    assert header == ["time", "v(out)"]


def test_run_deck_missing_output(spice_folder):
    deck = write_passive(spice_folder)
    with pytest.raises(MeasurementError, match="passive.sp: wrote no other.dat"):
        blocks.run_deck(deck, ["out.dat", "other.dat"])


def test_run_deck_control_error(spice_folder):
    # ngspice reports a bad expression in the control section and still exits 0 and writes out.dat
    deck = write_passive(spice_folder, "wrdata out.dat", "let gain = v(out) * (2 +\nwrdata out.dat")
    with pytest.raises(MeasurementError, match="passive.sp: .*error"):
        blocks.run_deck(deck, ["out.dat"])


def test_run_deck_undefined_parameter(spice_folder):
    deck = write_passive(spice_folder, "r1 in out 1k", "r1 in out {rload}")
    with pytest.raises(MeasurementError, match="passive.sp: ngspice exited 1"):
        blocks.run_deck(deck, ["out.dat"])


def test_run_deck_invalid_element_line(spice_folder):
    deck = write_passive(spice_folder, "r1 in out 1k", "r1 in out")
    with pytest.raises(MeasurementError):
        blocks.run_deck(deck, ["out.dat"])


# Sign-off environment

NAMES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


@pytest.fixture
def environment(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    for name, path in zip(NAMES, (folder, header, cells)):
        monkeypatch.setenv(name, str(path))
    return folder, header, cells


def test_signoff_environment(environment):
    assert blocks.signoff_environment() == environment


@pytest.mark.parametrize("name", NAMES)
def test_signoff_environment_unset(environment, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(MeasurementError, match=f"{name} not set"):
        blocks.signoff_environment()
    monkeypatch.setenv(name, "")
    with pytest.raises(MeasurementError, match=f"{name} not set"):
        blocks.signoff_environment()


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_signoff_environment_missing_file(environment, monkeypatch, tmp_path, name):
    monkeypatch.setenv(name, str(tmp_path / "missing.spice"))
    with pytest.raises(MeasurementError, match="missing.spice: no such file"):
        blocks.signoff_environment()


def test_signoff_environment_missing_folder(environment, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "missing"))
    with pytest.raises(MeasurementError, match="missing"):
        blocks.signoff_environment()
