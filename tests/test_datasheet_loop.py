import os

# numpy's BLAS reads its thread count once, when loaded, and otherwise spins on every core
os.environ.setdefault("OMP_NUM_THREADS", "1")

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from npath import datasheet, datasheet_loop, fll, locked_loop, reach, sheet
from npath.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
MAIN = Path("build/signoff/npath/spec")


# Records of a sign-off run, written as the benches write them

def write_run(root, bench, corner, figures, log="command.log", cells="cells_locked.spice", run=None):
    folder = root / (run or MAIN) / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text("Circuit: * a bench\n" + "".join(f"{k} = {v:.10g}\n" for k, v in figures.items()))
    shutil.copy(CASES / cells, folder / "cells.spice")
    return folder


def straight_terms(code0_mhz=3740.0, code63_mhz=3320.0):
    """A model record whose law is straight in code: levels straight from
    0.66 to 1.2 V and a tuning law straight in volts."""
    levels = np.linspace(0.66, 1.2, 64)
    slope = (code63_mhz - code0_mhz) * 1e6 / (1.2 - 0.66)
    tune_v = [0.7, 0.95, 1.2]
    return {"tune_v": tune_v, "tune_hz": [code0_mhz * 1e6 + slope * (v - 0.66) for v in tune_v],
            "dac_levels": list(levels)}


LOCK = {"law_code0_mhz": 3740.0, "law_code63_mhz": 3320.0, "fll_n": 92, "fll_code": 31, "fll_flag": 0,
        "lock_error_pct": 0.05, "lock_us": 108.75, "fll91_code": 36, "fll91_flag": 0,
        "lock91_error_pct": 0.10, "lock91_us": 95.23}


def model_records(root, errors=None):
    errors = errors or {}
    for corner in sheet.CORNERS:
        flag = {"tt": 0, "ss_cold": -1, "ss_hot": -1}.get(corner, 1)
        figures = {**LOCK, "lock_error_pct": errors.get(corner, 0.05), "fll91_flag": flag,
                   "lock91_error_pct": 0.1 if flag == 0 else 30.0 * flag}
        folder = write_run(root, "model", corner, figures)
        (folder / "terms.json").write_text(json.dumps(straight_terms()))


def section(root, name):
    out = root / "doc"
    datasheet.write(root, out, only=[name])
    return (out / "datasheet.rst").read_text()


def table_rows(text, first):
    return [line.split() for line in text.splitlines() if line.split()[:1] == [first]]


# Which netlists a run held

def test_netlist_kinds_of_a_locked_run():
    kinds = sheet.netlist_kinds(CASES / "cells_locked.spice")
    assert kinds == {"npath_prescaler": "schematic", "npath_tunedac": "schematic", "npath_core": "extracted",
                     "sg13g2_buf_1": "extracted"}
    assert sheet.netlist_text(kinds) == "npath_core extracted, npath_prescaler and npath_tunedac as schematics"
    assert sheet.netlist_text(sheet.netlist_kinds(CASES / "cells_extracted.spice")) == "npath_core extracted"


def test_netlist_kinds_missing_or_empty(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        sheet.netlist_kinds(tmp_path / "cells.spice")
    (tmp_path / "cells.spice").write_text("* The cells of bench locked\n.subckt other a b\n.ends\n")
    with pytest.raises(MeasurementError, match="no cell is named"):
        sheet.netlist_kinds(tmp_path / "cells.spice")
    with pytest.raises(MeasurementError, match="none of the project's cells"):
        sheet.netlist_text({"sg13g2_buf_1": "extracted"})


# Picking the worst corner

@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_worst_in_either_order(order):
    values = {"ss_hot": -0.25, "ff_cold": 0.19}
    figures = {corner: {"error": values[corner]} for corner in order}
    assert sheet.worst(figures, "error", key=abs) == ("ss_hot", -0.25)
    assert sheet.worst(figures, "error") == ("ff_cold", 0.19)
    assert sheet.worst(figures, "error", key=lambda value: -value) == ("ss_hot", -0.25)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError, match="no corners"):
        sheet.worst({}, "error")


def test_paragraph_keeps_a_literal_whole():
    lines = sheet.paragraph("word " * 20, "then ``make locked-loop CORNER=tt`` and more", width=40)
    assert lines[-1] == ""
    assert all(len(line) <= 40 for line in lines)
    assert any("``make locked-loop CORNER=tt``" in line for line in lines)
    lines = sheet.paragraph("x" * 30 + " at 38.4 MHz", width=35)
    assert lines[:2] == ["x" * 30 + " at", "38.4 MHz"]


# The loop's power

def test_tap_duty():
    # ck_en is high from a window's start to two cycles after its 512-cycle
    # gate, 516 of 519 cycles, in one window of four
    assert datasheet_loop.tap_duty() == pytest.approx(516 / 519 / 4)
    assert datasheet_loop.tap_duty(rests=0) == pytest.approx(516 / 519)


def test_loop_power_known_answer():
    power = datasheet_loop.loop_power(240.0, 160.0, 0.001, 210.0, vdd=1.2, duty=0.25)
    assert power["dac_mw"] == pytest.approx(0.24)
    assert power["prescaler_mw"] == pytest.approx((0.25 * 160 + 0.75 * 0.0012) / 1e3)
    assert power["logic_mw"] == pytest.approx(0.21)
    assert power["loop_mw"] == pytest.approx(0.24 + 0.0400009 + 0.21)


@pytest.mark.parametrize("duty", [0.0, 1.5, -0.25])
def test_loop_power_refuses_a_duty(duty):
    with pytest.raises(MeasurementError, match="not a share"):
        datasheet_loop.loop_power(240.0, 160.0, 0.001, 210.0, duty=duty)


def test_locked_power_section(tmp_path):
    power = tmp_path / "build/signoff/power_tt/spec/power/tt"
    power.mkdir(parents=True)
    (power / "run.log").write_text("ring_mw = 1.8\npulses_mw = 5.2\ndrivers_mw = 1.0\npowerdown_mw = 0.001\n"
                                   "tune_mw = 0.0001\ntotal_mw = 8.0\n")
    write_run(tmp_path, "tunedac", "tt", {"power_uw": 240.0}, log="run.log")
    write_run(tmp_path, "prescaler", "tt", {"power_uw": 168.0, "idle_ua": 0.0008}, log="run.log")
    write_run(tmp_path, "locked", "tt", {"power_mw": 8.34})
    write_run(tmp_path, "fll_flow", "tt", {"violations": 0, "slack_slow_ns": 0.27, "slack_fast_ns": 0.11,
                                           "setup_slow_ns": 0.46, "hold_slow_ns": 0.27, "setup_fast_ns": 1.66,
                                           "hold_fast_ns": 0.11, "area_um2": 7109, "ckdiv_mean_period_ns": 18.4,
                                           "logic_power_uw": 210.0})
    text = section(tmp_path, "locked_power")
    duty = 516 / 519 / 4
    prescaler_mw = (duty * 168 + (1 - duty) * 0.0008 * 1.2) / 1e3
    assert table_rows(text, "prescaler")[0][1] == f"{prescaler_mw:.3f}"
    assert table_rows(text, "tune")[1][2] == "0.24"
    assert table_rows(text, "total")[0][1] == f"{8.0 + 0.24 + prescaler_mw + 0.21:.2f}"
    assert "24.9% duty" in text and "8.34 mW" in " ".join(text.split())


# The lock at the corners

def test_read_law_known_answer(tmp_path):
    path = tmp_path / "terms.json"
    path.write_text(json.dumps(straight_terms()))
    law = datasheet_loop.read_law(path)
    assert law[0] == pytest.approx(3740e6) and law[63] == pytest.approx(3320e6)
    assert law[32] == pytest.approx(3740e6 - 420e6 * 32 / 63)


@pytest.mark.parametrize("text", ["{", json.dumps({"tune_v": [0.7, 0.95, 1.2], "tune_hz": [1, 2, 3]}),
                                  json.dumps({**straight_terms(), "dac_levels": [0.7] * 10})])
def test_read_law_garbled(tmp_path, text):
    path = tmp_path / "terms.json"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        datasheet_loop.read_law(path)


def test_read_law_missing(tmp_path):
    with pytest.raises(MeasurementError, match="no model record; run signoff run"):
        datasheet_loop.read_law(tmp_path / "terms.json")


def test_lock_section_without_transistor_record(tmp_path):
    model_records(tmp_path)
    text = section(tmp_path, "lock")
    rows = {row[0]: row for row in table_rows(text, "tt") + table_rows(text, "ss_cold")}
    # 3320 to 3740 MHz holds N = 87 to 97
    assert rows["tt"][1:5] == ["3740.0", "3320.0", "87", "to"] and rows["tt"][5] == "97"
    assert "locked at code 36, +0.10%" in " ".join(rows["tt"])
    assert "slow, -30.0% off" in " ".join(rows["ss_cold"])
    assert "Channel 1 locks at tt." in " ".join(text.split())
    assert "has left no record" in text
    assert (tmp_path / "doc" / "lock_tt.png").stat().st_size > 1000


@pytest.mark.parametrize("errors, corner", [({"ss_hot": -0.25, "ff_cold": 0.19}, "ss_hot"),
                                            ({"ss_hot": 0.19, "ff_cold": -0.25}, "ff_cold")])
def test_lock_section_names_the_largest_error(tmp_path, errors, corner):
    model_records(tmp_path, errors)
    text = " ".join(section(tmp_path, "lock").split())
    assert f"largest error in the middle of the range is -0.25% ({corner})" in text


def test_lock_section_with_transistor_record(tmp_path):
    model_records(tmp_path)
    (tmp_path / "doc").mkdir()
    run = write_run(tmp_path, "locked_loop", "tt", {"loop_windows": 3})
    locked_loop.write_record(tmp_path / "doc" / "locked_loop_tt.csv",
                             [(418.72, 32, 32, 46, 47), (809.12, 48, 48, 45, 45), (1200.0, 40, 40, 45, 46)],
                             "tt", run)
    text = " ".join(section(tmp_path, "lock").split())
    assert ("closed loop on transistors, ``make locked-loop CORNER=tt`` (npath_core extracted, npath_prescaler "
            "and npath_tunedac as schematics, the RTL in d_cosim)") in text
    assert "windows shortened to 8 and 16 reference cycles" in text


def test_lock_section_garbled_transistor_record(tmp_path):
    model_records(tmp_path)
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "locked_loop_tt.csv").write_text("read_us,code\n0.4,32\n")
    with pytest.raises(MeasurementError, match="not a closed-loop record"):
        section(tmp_path, "lock")


def test_lock_section_missing_figures(tmp_path):
    model_records(tmp_path)
    log = tmp_path / MAIN / "model" / "ff_hot" / "command.log"
    log.write_text(log.read_text().replace("lock91_us", "other"))
    with pytest.raises(MeasurementError, match="model bench at ff_hot: missing lock91_us"):
        section(tmp_path, "lock")


def test_lock_trace_steps_through_the_windows():
    law = np.array([3740e6 - 420e6 * code / 63 for code in range(64)])
    lock = fll.lock(law, 91, 0.5)
    times, codes = datasheet_loop.lock_trace(lock)
    assert codes[0] == 32 and codes[1] == 48 and codes[-1] == lock.state.code
    assert times[-1] == pytest.approx(lock.settle_s * 1e6)
    assert np.all(np.diff(times) > 0)


# Reach

def reach_point(**figures):
    point = {"vdd_v": 1.2, "temp_c": 27, "law_code0_mhz": 3783.0, "law_code63_mhz": 3317.0, "fll91_code": 36,
             "fll91_flag": 0, "lock91_error_pct": 0.1, "lock_n_min": 87, "lock_n_max": 98, "lock_n_count": 12}
    return {**point, **figures}


def test_reach_section(tmp_path):
    model_records(tmp_path)
    supply = [reach_point(vdd_v=1.26, temp_c=85, fll91_flag=1, lock91_error_pct=1.4),
              reach_point(vdd_v=1.14, temp_c=-40, fll91_flag=-1, lock91_error_pct=-0.3)]
    corners = [reach_point(corner=corner, fll91_flag=-1, lock91_error_pct=-30) for corner in reach.CORNERS]
    path = tmp_path / "build" / "reach.json"
    path.write_text(json.dumps(reach.record(supply, corners)))
    text = section(tmp_path, "reach")
    rows = table_rows(text, "-40") + table_rows(text, "85")
    assert rows[0][:2] == ["-40", "1.14"] and "slow, -0.3% off" in " ".join(rows[0])
    assert rows[1][:2] == ["85", "1.26"] and "fast, +1.4% off" in " ".join(rows[1])
    assert [row[0] for row in table_rows(text, "ss_cold") + table_rows(text, "ff_hot")] == ["ss_cold", "ff_hot"]
    assert (tmp_path / "doc" / "law.png").exists()


def test_reach_section_missing_record(tmp_path):
    model_records(tmp_path)
    with pytest.raises(MeasurementError, match="no reach record; run make reach"):
        section(tmp_path, "reach")


# The DAC and the prescaler

DAC = {"code0_v": 0.6607, "code32_v": 0.9346, "code63_v": 1.1999993, "code63_drop_mv": 0.00073,
       "min_step_mv": 8.55, "max_step_mv": 8.56, "settle_ns": 4.0, "settle_100mv_ns": 1.5, "power_uw": 241.0}


@pytest.mark.parametrize("steps", [(7.24, 9.73), (9.73, 7.24)])
def test_dac_section_smallest_step_in_either_order(tmp_path, steps):
    for corner in sheet.CORNERS:
        step = {"ss_hot": steps[0], "ff_cold": steps[1]}.get(corner, 8.55)
        write_run(tmp_path, "tunedac", corner, {**DAC, "min_step_mv": step}, log="run.log")
    text = " ".join(section(tmp_path, "dac").split())
    worst = "ss_hot" if steps[0] < steps[1] else "ff_cold"
    assert f"monotonic at every corner, with its smallest step 7.24 mV at {worst}" in text
    assert table_rows(section(tmp_path, "dac"), "tt")[0][4] == "0.73"


def test_dac_section_not_monotonic(tmp_path):
    for corner in sheet.CORNERS:
        step = -0.5 if corner == "ss_cold" else 8.55
        write_run(tmp_path, "tunedac", corner, {**DAC, "min_step_mv": step}, log="run.log")
    assert "not monotonic at ss_cold" in section(tmp_path, "dac")


def test_dac_section_missing_corner(tmp_path):
    for corner in sheet.CORNERS[:-1]:
        write_run(tmp_path, "tunedac", corner, DAC, log="run.log")
    with pytest.raises(MeasurementError, match="ff_hot"):
        section(tmp_path, "dac")


PRESCALER = {"ratio_error": 0, "ring_ghz": 4.6, "ckdiv_mhz": 287.0, "power_uw": 168.0, "idle_ua": 0.0008}


def test_prescaler_section(tmp_path):
    for corner in sheet.CORNERS:
        write_run(tmp_path, "prescaler", corner, {**PRESCALER, "power_uw": 318.0 if corner == "ff_cold" else 168.0},
                  log="run.log")
    text = " ".join(section(tmp_path, "prescaler").split())
    assert "The division is exactly 16 at every corner." in text
    assert "at most 318 uW while dividing (ff_cold)" in text
    write_run(tmp_path, "prescaler", "ss_hot", {**PRESCALER, "ratio_error": 1}, log="run.log")
    assert "The division is off at ss_hot." in " ".join(section(tmp_path, "prescaler").split())


# Power-down, logic and layout

def test_powerdown_section(tmp_path):
    figures = {"idd_ua": 6.8, "tune_low": 1.3199, "ck_en_max": 2e-5}
    # the main configuration's run is not the one read
    write_run(tmp_path, "locked_sleep", "ff_hot", {**figures, "idd_ua": 9.9}, log="run.log")
    write_run(tmp_path, "locked_sleep", "ff_hot", figures, log="run.log", run="build/signoff/npath_locked/spec")
    text = " ".join(section(tmp_path, "powerdown").split())
    assert "draws 6.80 uA from vdd at ff_hot" in text and "stays under 0.02 mV" in text


def test_powerdown_section_missing(tmp_path):
    with pytest.raises(MeasurementError, match="locked_sleep"):
        section(tmp_path, "powerdown")


def test_logic_section_missing_figure(tmp_path):
    write_run(tmp_path, "fll_flow", "tt", {"violations": 0, "slack_slow_ns": 0.27})
    with pytest.raises(MeasurementError, match="fll_flow bench at tt: missing"):
        section(tmp_path, "logic")


def drawn(path, width_um=120.0, height_um=80.0, name="npath_locked"):
    import klayout.db

    layout = klayout.db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(klayout.db.DBox(0, 0, width_um, height_um))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def test_cell_size_known_answer(tmp_path):
    assert datasheet_loop.cell_size_um(drawn(tmp_path / "a.gds"), "npath_locked") == pytest.approx((120.0, 80.0))
    assert datasheet_loop.cell_size_um(drawn(tmp_path / "b.gds", 80.0, 120.0), "npath_locked") == \
        pytest.approx((80.0, 120.0))


def test_cell_size_missing_gds_or_cell(tmp_path):
    with pytest.raises(MeasurementError, match="no layout; run make layout"):
        datasheet_loop.cell_size_um(tmp_path / "none.gds", "npath_locked")
    with pytest.raises(MeasurementError, match="no cell npath_locked"):
        datasheet_loop.cell_size_um(drawn(tmp_path / "c.gds", name="npath_core"), "npath_locked")
    (tmp_path / "d.gds").write_text("not a layout")
    with pytest.raises(MeasurementError, match="not a GDS file"):
        datasheet_loop.cell_size_um(tmp_path / "d.gds", "npath_locked")


def test_locked_layout_needs_its_picture(tmp_path):
    drawn(tmp_path / "build/layout/npath_locked.gds")
    with pytest.raises(MeasurementError, match="no picture of npath_locked"):
        section(tmp_path, "locked_layout")
    (tmp_path / "doc").mkdir(exist_ok=True)
    (tmp_path / "doc" / "locked_layout.png").write_bytes(b"png")
    assert "120 um by 80 um" in section(tmp_path, "locked_layout")


# Choosing sections

def test_chosen_keeps_the_datasheets_order():
    names = datasheet.chosen(["open", "locked", "ports"])
    assert names[0] == "ports" and names[1] == "locked_ports" and names[-1] == "open"
    assert names[1:-1] == list(datasheet_loop.SECTIONS)


def test_chosen_refuses_an_unknown_section():
    with pytest.raises(MeasurementError, match="no section lcok"):
        datasheet.chosen(["lcok"])
