import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from npath import fll, fll_rtl, logic_netlist

REF = fll.REF_HZ
CASES = Path(__file__).parent / "cases"


def straight_law(code0_mhz=3740.0, code63_mhz=3320.0):
    return np.array(fll_rtl.linear_law(code0_mhz, code63_mhz)) * 1e6


# counts and targets

def test_count_of_a_ring_exactly_on_target():
    # 91 x 38.4 MHz over 256 reference cycles, divided by 16
    assert fll.window_count(91 * REF, 256) == 1456
    assert fll.window_count(91 * REF, 512) == 2912
    assert fll.target_count(91, 256) == 1456
    assert fll.target_count(91, 512) == 2912


def test_count_phase_adds_at_most_one():
    ring = (1456.4 / 256) * fll.PRESCALE * REF
    assert fll.window_count(ring, 256, 0.0) == 1456
    assert fll.window_count(ring, 256, 0.5) == 1456
    assert fll.window_count(ring, 256, 0.7) == 1457
    with pytest.raises(fll.LoopError):
        fll.window_count(ring, 256, 1.0)


def test_dead_band_grows_with_n():
    assert fll.dead_band(57) == 4
    assert fll.dead_band(91) == 6
    assert fll.dead_band(141) == 9


# one window at a time

def test_search_keeps_a_bit_only_while_the_ring_is_fast():
    start = fll.State()
    kept = fll.step(start, 1457, 91)
    cleared = fll.step(start, 1456, 91)
    assert (kept.code, kept.search_bit) == (48, 4)
    assert (cleared.code, cleared.search_bit) == (16, 4)


def test_search_ends_after_six_windows_and_then_tracks():
    state = fll.State()
    for _ in range(6):
        assert state.searching and state.window == 256
        state = fll.step(state, 0, 91)
    assert state.code == 0
    assert not state.searching and state.window == 512


def test_tracking_steps_towards_the_target():
    state = fll.State(code=20, search_bit=-1)
    assert fll.step(state, 2912 + 7, 91).code == 21
    assert fll.step(state, 2912 - 7, 91).code == 19
    assert fll.step(state, 2912 + 6, 91).code == 20
    assert fll.step(state, 2912 - 6, 91).code == 20


def test_flags_only_at_the_ends_of_the_code():
    low = fll.State(code=0, search_bit=-1)
    high = fll.State(code=63, search_bit=-1)
    assert fll.step(low, 0, 91).slow and not fll.step(low, 0, 91).fast
    assert fll.step(high, 9999, 91).fast and not fll.step(high, 9999, 91).slow
    assert fll.step(low, 0, 91).flag == -1 and fll.step(high, 9999, 91).flag == 1
    assert not fll.step(low, 9999, 91).fast and fll.step(low, 9999, 91).code == 1
    assert not fll.step(low, 2912, 91).slow


def test_locked_after_four_windows_inside_the_band():
    state = fll.State(code=30, search_bit=-1)
    for window in range(4):
        assert not state.locked
        state = fll.step(state, 2912, 91)
    assert state.locked
    assert not fll.step(state, 3000, 91).locked


# a whole lock

def test_lock_on_a_straight_law():
    result = fll.lock(straight_law(), 91, 0.5)
    assert result.state.locked
    assert result.state.code in (36, 37)
    assert abs(result.error_pct) < 0.3
    # six search windows, then four inside the band, from lock_en
    expected = (fll.START_CYCLES + 6 * (256 + fll.WINDOW_OVERHEAD) + 4 * (512 + fll.WINDOW_OVERHEAD)) / REF
    assert result.settle_s == pytest.approx(expected)


def test_targets_outside_the_range_raise_the_flags():
    slow = fll.lock(straight_law(), 99)
    fast = fll.lock(straight_law(), 85)
    assert slow.state.slow and slow.state.code == 0 and not slow.state.locked
    assert fast.state.fast and fast.state.code == 63 and not fast.state.locked
    assert slow.error_pct < -1 and fast.error_pct > 1


def test_a_lock_that_never_settles_has_no_settling_time():
    result = fll.lock(straight_law(), 91, max_windows=3)
    assert math.isinf(result.settle_s)


def test_worst_lock_picks_the_largest_error_in_either_order(monkeypatch):
    small = fll.Lock(n=91, windows=(), ring_hz=91 * REF * 1.001, settle_s=1e-4)
    large = fll.Lock(n=91, windows=(), ring_hz=91 * REF * 0.997, settle_s=1e-4)
    for order in ((small, large), (large, small)):
        results = iter(order * 2)
        monkeypatch.setattr(fll, "lock", lambda law, n, phase: next(results))
        assert fll.worst_lock(straight_law(), 91) is large


def test_lock_range_is_every_target_inside_the_law():
    # 3320 to 3740 MHz holds 87 x 38.4 = 3340.8 MHz to 97 x 38.4 = 3724.8 MHz
    assert fll.lock_range(straight_law()) == list(range(87, 98))
    # Twice as fast: 195 x 38.4 = 7488 MHz is 0.11% over code 0's 7480 MHz,
    # inside the dead band of 195/16 + 1 = 13 counts in 6240 (0.21%).
    assert fll.lock_range(2 * straight_law()) == list(range(173, 196))


def test_lock_range_checks_its_law():
    with pytest.raises(fll.LoopError):
        fll.lock_range(straight_law()[:10])


def test_laws_are_checked():
    with pytest.raises(fll.LoopError):
        fll.lock(np.ones(63), 91)
    with pytest.raises(fll.LoopError):
        fll.lock(np.full(64, np.nan), 91)
    with pytest.raises(fll.LoopError):
        fll.lock(straight_law(), 0)


def test_ring_law_passes_through_the_tune_points():
    tune_v = (0.7, 0.95, 1.2)
    tune_hz = (3.74e9, 3.51e9, 3.32e9)
    dac = np.linspace(0.66, 1.2, 64)
    dac[0], dac[31], dac[63] = 0.7, 0.95, 1.2
    law = fll.ring_law(tune_v, tune_hz, dac)
    assert law[0] == pytest.approx(3.74e9)
    assert law[31] == pytest.approx(3.51e9)
    assert law[63] == pytest.approx(3.32e9)
    with pytest.raises(fll.LoopError):
        fll.ring_law(tune_v[:2], tune_hz[:2], dac)
    with pytest.raises(fll.LoopError):
        fll.ring_law(tune_v, tune_hz, dac[:10])


def test_in_range_target_is_the_middle():
    assert fll.in_range_target(straight_law()) == round(3530e6 / REF)


# the RTL bench's reading and judging

CASE = fll_rtl.Case(name="synthetic", n=91, law_mhz=fll_rtl.linear_law(3740, 3320), drift_ppm_per_us=0.0,
                    events=(), stop_us=100.0, expect={"code": [36, 37], "locked": False, "reads": 2})
GATE_S = 256 * fll_rtl.REF_NS
GATE_T = 512 * fll_rtl.REF_NS


def read_line(time, gate_ns, count, before, after, valid=1, flags="0 0 0", open_ns=100.0):
    return f"read {time:.3f} {open_ns:.3f} {open_ns + gate_ns:.3f} {valid} {count} {before} {after} {flags}"


def log_text(lines):
    return "\n".join(["reset 0.500"] + lines + ["unknown 0", "end 1000.000"]) + "\n"


def synthetic_log(counts, n=91):
    """Reads that follow the model, each window opening when the last one's
    read and rests are over."""
    state, lines, open_ns = fll.State(), [], 100.0
    for count in counts:
        after = fll.step(state, count, n)
        gate = GATE_S if state.searching else GATE_T
        flags = f"{int(after.locked)} {int(after.slow)} {int(after.fast)}"
        lines.append(read_line(open_ns + gate + 200.0, gate, count, state.code, after.code, flags=flags, open_ns=open_ns))
        open_ns += after.windows_to_next_count * (state.window + fll.WINDOW_OVERHEAD) * fll_rtl.REF_NS
        state = after
    return lines


def test_judge_checks_the_rests_after_a_lock():
    # channel 1 on the straight law until the lock, then two more counted windows
    law = np.array(CASE.law_mhz) * 1e6
    counts = [window.count for window in fll.lock(law, 91).windows]
    case = fll_rtl.Case(**{**vars(CASE), "expect": {"code": [0, 63], "reads": 3, "locked": True}})
    lines = synthetic_log(counts + counts[-1:] * 2)
    assert fll_rtl.judge(case, fll_rtl.read_log(log_text(lines))) == []
    # the window after the lock counted at once, with no rest
    fields = lines[-1].split()
    early = float(fields[2]) - 3 * (fll.TRACK_WINDOW + fll.WINDOW_OVERHEAD) * fll_rtl.REF_NS
    lines[-1] = read_line(float(fields[1]), GATE_T, int(fields[5]), int(fields[6]), int(fields[7]),
                          flags=" ".join(fields[8:]), open_ns=early)
    misses = fll_rtl.judge(case, fll_rtl.read_log(log_text(lines)))
    assert any("since the last counted window, model 2076" in miss for miss in misses)


def test_read_log_parses_reads_and_the_end():
    log = fll_rtl.read_log(log_text(synthetic_log([1470, 1425])))
    assert len(log.reads) == 2 and log.unknown == 0
    assert log.reads[0].count == 1470 and log.reads[0].code_after == 48
    assert log.reads[1].code_before == 48 and log.reads[1].code_after == 40


def test_read_log_fails_on_garbled_or_cut_logs():
    with pytest.raises(fll_rtl.BenchError, match="garbled"):
        fll_rtl.read_log("reset 0.5\nread 1 2 3\nunknown 0\nend 9\n")
    with pytest.raises(fll_rtl.BenchError, match="garbled"):
        fll_rtl.read_log("reset x\nunknown 0\nend 9\n")
    with pytest.raises(fll_rtl.BenchError, match="no end"):
        fll_rtl.read_log("reset 0.5\n" + synthetic_log([1470])[0] + "\n")


def test_judge_passes_a_log_that_follows_the_model():
    # counts of the straight law at codes 32 and 48
    counts = [math.floor(256 * CASE.law_mhz[32] * 1e6 / (16 * REF)), math.floor(256 * CASE.law_mhz[48] * 1e6 / (16 * REF))]
    case = fll_rtl.Case(**{**vars(CASE), "expect": {"code": [40, 40], "reads": 2}})
    assert fll_rtl.judge(case, fll_rtl.read_log(log_text(synthetic_log(counts)))) == []


def test_judge_catches_a_wrong_step_a_wrong_count_and_a_wrong_gate():
    count = math.floor(256 * CASE.law_mhz[32] * 1e6 / (16 * REF))
    wrong_step = log_text([read_line(1000.0, GATE_S, count, 32, 16)])
    assert any("model" in miss for miss in fll_rtl.judge(CASE, fll_rtl.read_log(wrong_step)))
    double = log_text([read_line(1000.0, GATE_S, 2 * count, 32, 48)])
    assert any("outside" in miss for miss in fll_rtl.judge(CASE, fll_rtl.read_log(double)))
    long_gate = log_text([read_line(1000.0, GATE_T, 2 * count, 32, 48)])
    assert any("gate of 512" in miss for miss in fll_rtl.judge(CASE, fll_rtl.read_log(long_gate)))


def test_judge_holds_the_code_over_a_thrown_away_window():
    held = log_text([read_line(1000.0, GATE_S, 10, 32, 32, valid=0)])
    misses = fll_rtl.judge(CASE, fll_rtl.read_log(held))
    assert not any("model" in miss for miss in misses)
    assert any("thrown away, none expected" in miss for miss in misses)
    moved = log_text([read_line(1000.0, GATE_S, 10, 32, 16, valid=0)])
    assert any("model" in miss for miss in fll_rtl.judge(CASE, fll_rtl.read_log(moved)))


def test_judge_checks_the_known_answer():
    counts = [1470, 1425]
    case = fll_rtl.Case(**{**vars(CASE), "expect": {"code": [36, 37], "reads": 3}})
    misses = fll_rtl.judge(case, fll_rtl.read_log(log_text(synthetic_log(counts))))
    assert any("final code 40" in miss for miss in misses)
    assert any("2 windows read" in miss for miss in misses)


def test_read_case_checks_its_input(tmp_path):
    good = tmp_path / "good.toml"
    good.write_text('n = 91\nlaw = { code0_mhz = 3740, code63_mhz = 3320 }\nevents = [[0.1, "rst_n", 1]]\n'
                    'stop_us = 10\nexpect = { code = [0, 63] }\n')
    case = fll_rtl.read_case(good)
    assert case.n == 91 and case.law_mhz[0] == 3740 and case.law_mhz[63] == pytest.approx(3320)
    missing = tmp_path / "missing.toml"
    missing.write_text('n = 91\nevents = []\nstop_us = 10\nexpect = {}\n')
    with pytest.raises(fll_rtl.BenchError):
        fll_rtl.read_case(missing)
    bad_signal = tmp_path / "bad.toml"
    bad_signal.write_text(good.read_text().replace('"rst_n"', '"ckdiv"'))
    with pytest.raises(fll_rtl.BenchError, match="bad event"):
        fll_rtl.read_case(bad_signal)
    unordered = tmp_path / "unordered.toml"
    unordered.write_text(good.read_text().replace('[[0.1, "rst_n", 1]]', '[[2.0, "en", 1], [1.0, "en", 0]]'))
    with pytest.raises(fll_rtl.BenchError, match="time order"):
        fll_rtl.read_case(unordered)


def test_schedule_gives_ckdiv_periods():
    text = fll_rtl.schedule_text(CASE)
    assert "target 91" in text
    # 3740 MHz divided by 16 is 233.75 MHz, a period of 4.278 ns
    assert "period 0 4.278074866" in text
    assert "period 63 4.819277108" in text


# the logic's SPICE netlist

CELLS = """* kit cells
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends
"""


def design(cells):
    return {"modules": {"npath_fll": {
        "ports": {"clk": {"direction": "input", "bits": [2]}, "rst_n": {"direction": "input", "bits": [3]},
                  "code": {"direction": "output", "bits": [4, 5]}},
        "cells": cells}}}


def test_cell_pins_read_continuation_lines():
    pins = logic_netlist.cell_pins(CELLS)
    assert pins["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    with pytest.raises(logic_netlist.NetlistError):
        logic_netlist.cell_pins("* nothing\n")


def test_netlist_puts_pins_in_the_kits_order():
    cells = {"flop": {"type": "sg13g2_dfrbpq_1", "connections": {"D": [6], "CLK": [2], "RESET_B": [3], "Q": [4]}},
             "inverter": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [5]}}}
    text = logic_netlist.spice_netlist(design(cells), logic_netlist.cell_pins(CELLS), "npath_fll")
    lines = text.splitlines()
    assert lines[1] == ".subckt npath_fll clk rst_n code0 code1 vdd vss"
    assert "x0 code0 clk n6 rst_n vdd vss sg13g2_dfrbpq_1" in lines
    assert "x1 code1 code0 vdd vss sg13g2_inv_1" in lines


def test_netlist_refuses_what_it_cannot_write():
    pins = logic_netlist.cell_pins(CELLS)
    unknown = {"x": {"type": "sg13g2_nand2_1", "connections": {"A": [2]}}}
    with pytest.raises(logic_netlist.NetlistError, match="lacks"):
        logic_netlist.spice_netlist(design(unknown), pins, "npath_fll")
    open_pin = {"x": {"type": "sg13g2_inv_1", "connections": {"A": [2]}}}
    with pytest.raises(logic_netlist.NetlistError, match="unconnected"):
        logic_netlist.spice_netlist(design(open_pin), pins, "npath_fll")
    extra_pin = {"x": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [4], "B": [3]}}}
    with pytest.raises(logic_netlist.NetlistError, match="lacks"):
        logic_netlist.spice_netlist(design(extra_pin), pins, "npath_fll")
    with pytest.raises(logic_netlist.NetlistError, match="no module"):
        logic_netlist.spice_netlist(design({}), pins, "other")
    tied = design({})
    tied["modules"]["npath_fll"]["ports"]["code"]["bits"] = ["0", 5]
    with pytest.raises(logic_netlist.NetlistError, match="constant"):
        logic_netlist.spice_netlist(tied, pins, "npath_fll")


def test_cell_bodies_copy_the_kits_subcircuits():
    bodies = logic_netlist.cell_bodies(CELLS, {"sg13g2_inv_1"})
    assert bodies == [".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"]
    with pytest.raises(logic_netlist.NetlistError, match="no sg13g2_nand2_1"):
        logic_netlist.cell_bodies(CELLS, {"sg13g2_inv_1", "sg13g2_nand2_1"})


def test_model_bench_loop_figures_for_both_targets():
    from npath import model_bench
    levels = np.linspace(0.66, 1.2, 64)
    law = straight_law()
    figures = model_bench.loop_figures(levels, law)
    assert figures["dac_code0_v"] == pytest.approx(0.66) and figures["dac_code63_v"] == pytest.approx(1.2)
    assert figures["law_code0_mhz"] == pytest.approx(3740) and figures["law_code63_mhz"] == pytest.approx(3320)
    assert figures["fll_n"] == 92 and figures["fll91_n"] == 91
    assert figures["fll91_flag"] == 0 and abs(figures["lock91_error_pct"]) < 0.3
    assert (figures["lock_n_min"], figures["lock_n_max"], figures["lock_n_count"]) == (87, 97, 11)
    # outside the range the flag is the answer: 3366 MHz at code 0 is 3.7% slow
    slow = model_bench.loop_figures(levels, law * 0.9)
    assert slow["fll91_flag"] == -1 and slow["lock91_error_pct"] < -3
    assert slow["fll_flag"] == 0 and abs(slow["lock_error_pct"]) < 0.3


def reach_log(folder, vdd, temp, flag, error, targets=(87, 97, 11)):
    folder.mkdir()
    figures = {"vdd_v": vdd, "temp_c": temp, "law_code0_mhz": 3740, "law_code63_mhz": 3320,
               "fll91_code": 37, "fll91_flag": flag, "lock91_error_pct": error,
               "lock_n_min": targets[0], "lock_n_max": targets[1], "lock_n_count": targets[2]}
    (folder / "command.log").write_text("ngspice noise\n" + "".join(f"{k} = {v}\n" for k, v in figures.items()))
    return folder / "command.log"


def test_reach_table_sorts_and_names_the_flags(tmp_path):
    from npath import reach
    runs = [reach.read_run(reach_log(tmp_path / "a", 1.26, 85, 1, 4.2)),
            reach.read_run(reach_log(tmp_path / "b", 1.14, -40, -1, -3.1)),
            reach.read_run(reach_log(tmp_path / "c", 1.2, -40, 0, 0.12))]
    rows = reach.table(runs).splitlines()[2:]
    assert rows[0].split()[:2] == ["-40", "1.14"] and "slow, -3.1% off" in rows[0]
    assert rows[1].split()[:2] == ["-40", "1.20"] and "locked at code 37, +0.12%" in rows[1]
    assert rows[2].split()[:2] == ["85", "1.26"] and "fast, +4.2% off" in rows[2]
    assert all("87 to 97" in row for row in rows)


def test_reach_fails_on_missing_figures(tmp_path):
    from npath import reach
    log = reach_log(tmp_path / "a", 1.2, 27, 0, 0.1)
    log.write_text(log.read_text().replace("fll91_flag", "other"))
    with pytest.raises(reach.MeasurementError, match="fll91_flag"):
        reach.read_run(log)
    with pytest.raises(reach.MeasurementError, match="no reach runs"):
        reach.table([])


@pytest.mark.parametrize("low, high, count, text", [
    (87, 97, 11, "87 to 97"),
    (87, 97, 10, "87 to 97 (10 of them)"),
    (0, 0, 0, "none"),
])
def test_reach_targets(low, high, count, text):
    from npath import reach
    assert reach.targets({"lock_n_min": low, "lock_n_max": high, "lock_n_count": count}) == text


@pytest.mark.parametrize("low, high, count", [(97, 87, 5), (87, 90, 5), (0, 3, 2)])
def test_reach_targets_that_cannot_be(low, high, count):
    from npath import reach
    with pytest.raises(reach.MeasurementError, match="cannot hold"):
        reach.targets({"lock_n_min": low, "lock_n_max": high, "lock_n_count": count})


def corner_runs(folder, corners=("ff_hot", "ss_cold", "ff_cold", "ss_hot")):
    folder.mkdir()
    for corner in corners:
        flag = -1 if corner.startswith("ss") else 1
        reach_log(folder / corner, 1.08 if flag < 0 else 1.32, -40 if "cold" in corner else 85, flag, 30.0 * flag,
                  (55, 62, 8) if flag < 0 else (121, 137, 17))
    return folder


def test_reach_corners_in_their_order(tmp_path):
    from npath import reach
    runs = reach.read_corner_runs(corner_runs(tmp_path / "corners"))
    assert [run["corner"] for run in runs] == ["ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    rows = reach.corner_table(runs).splitlines()[2:]
    assert rows[0].split()[:3] == ["ss_cold", "-40", "1.08"] and "55 to 62" in rows[0] and "slow, -30.0% off" in rows[0]
    assert rows[3].split()[:3] == ["ff_hot", "85", "1.32"] and "121 to 137" in rows[3] and "fast, +30.0% off" in rows[3]


def test_reach_corners_missing_or_unknown(tmp_path):
    from npath import reach
    with pytest.raises(reach.MeasurementError, match="no reach run at ff_hot"):
        reach.read_corner_runs(corner_runs(tmp_path / "three", ("ss_cold", "ss_hot", "ff_cold")))
    folder = corner_runs(tmp_path / "odd")
    reach_log(folder / "tt", 1.2, 27, 0, 0.1)
    with pytest.raises(reach.MeasurementError, match="tt is not one of"):
        reach.read_corner_runs(folder)


def test_reach_record_round_trip(tmp_path):
    import json
    from npath import reach
    supply = [reach.read_run(reach_log(tmp_path / "a", 1.2, 27, 0, 0.1))]
    corners = reach.read_corner_runs(corner_runs(tmp_path / "corners"))
    path = tmp_path / "reach.json"
    path.write_text(json.dumps(reach.record(supply, corners)))
    data = reach.read_record(path)
    assert data["supply"]["points"][0]["fll91_code"] == 37
    assert [point["corner"] for point in data["corners"]["points"]] == list(reach.CORNERS)
    assert "--at vdd=1.14,1.2,1.26" in data["supply"]["run"] and "ss_cold,ss_hot" in data["corners"]["run"]


def test_reach_record_missing_or_garbled(tmp_path):
    import json
    from npath import reach
    with pytest.raises(reach.MeasurementError, match="no reach record; run make reach"):
        reach.read_record(tmp_path / "reach.json")
    supply = [reach.read_run(reach_log(tmp_path / "a", 1.2, 27, 0, 0.1))]
    corners = reach.read_corner_runs(corner_runs(tmp_path / "corners"))
    good = reach.record(supply, corners)
    path = tmp_path / "reach.json"
    for text in ["{", json.dumps({"supply": good["supply"]}),
                 json.dumps({**good, "corners": {"run": "x", "points": corners[:3]}}),
                 json.dumps({**good, "supply": {"run": "x", "points": [{**supply[0], "fll91_flag": 2}]}}),
                 json.dumps({**good, "supply": {"run": "x", "points": [{**supply[0], "temp_c": "warm"}]}})]:
        path.write_text(text)
        with pytest.raises(reach.MeasurementError):
            reach.read_record(path)


# the closed loop on transistors, read against the model

def test_locked_loop_reads_windows(tmp_path):
    from npath import locked_loop
    path = tmp_path / "loop_reads.txt"
    path.write_text("read 418.720 1 46 32\nread 809.120 1 44 48\n")
    assert locked_loop.read_windows(path) == [(418.72, True, 46, 32), (809.12, True, 44, 48)]
    path.write_text("read 418.720 1 46\n")
    with pytest.raises(locked_loop.MeasurementError, match="garbled"):
        locked_loop.read_windows(path)
    path.write_text("")
    with pytest.raises(locked_loop.MeasurementError, match="no window"):
        locked_loop.read_windows(path)


def test_locked_loop_compare_follows_the_rtl_counts():
    from npath import locked_loop
    law = straight_law()
    # 8-cycle search windows: a count over 45 keeps the bit on trial
    windows = [(400.0, True, 46, 32), (800.0, True, 44, 48), (1200.0, True, 46, 40)]
    rows, misses, count_error, after = locked_loop.compare(windows, law)
    assert misses == 0 and after.code == 44
    assert [row[2] for row in rows] == [32, 48, 40]
    assert count_error == max(abs(c - fll.window_count(law[code], 8, 0.5)) for _, _, c, code in windows)
    wrong = [(400.0, True, 46, 32), (800.0, True, 44, 16)]
    assert locked_loop.compare(wrong, law)[1] == 1


def test_locked_loop_record_round_trip(tmp_path):
    from npath import locked_loop
    rows = [(418.72, 32, 32, 46, 47), (809.12, 48, 48, 45, 45)]
    path = tmp_path / "locked_loop_tt.csv"
    (tmp_path / "run").mkdir()
    shutil.copy(CASES / "cells_locked.spice", tmp_path / "run" / "cells.spice")
    locked_loop.write_record(path, rows, "tt", tmp_path / "run")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by python3 -m npath.locked_loop from make locked-loop CORNER=tt in ")
    assert lines[0].endswith(", on npath_core extracted, npath_prescaler and npath_tunedac as schematics; "
                             "do not edit.")
    assert lines[1] == "read_us,code,count,model_code,model_count"
    source, windows = locked_loop.read_record(path)
    assert "make locked-loop CORNER=tt" in source
    assert windows[0] == {"read_us": 0.41872, "code": 32, "count": 46, "model_code": 32, "model_count": 47}
    assert [window["read_us"] for window in windows] == [0.41872, 0.80912]


@pytest.mark.parametrize("text", [
    "read_us,code,count,model_code,model_count\n0.4,32,46,32,47\n",
    "# Generated by python3 -m npath.locked_loop\nread_us,code,count\n0.4,32,46\n",
    "# Generated by python3 -m npath.locked_loop\nread_us,code,count,model_code,model_count\n0.4,32,x,32,47\n",
    "# Generated by python3 -m npath.locked_loop\nread_us,code,count,model_code,model_count\n0.8,32,46,32,47\n"
    "0.4,48,45,48,45\n",
    "# Generated by python3 -m npath.locked_loop\nread_us,code,count,model_code,model_count\n0.4,64,46,32,47\n",
    "# Generated by python3 -m npath.locked_loop\nread_us,code,count,model_code,model_count\n",
])
def test_locked_loop_record_garbled(tmp_path, text):
    from npath import locked_loop
    path = tmp_path / "locked_loop_tt.csv"
    path.write_text(text)
    with pytest.raises(locked_loop.MeasurementError):
        locked_loop.read_record(path)


def test_locked_loop_record_missing_and_corner_names(tmp_path):
    from npath import locked_loop
    with pytest.raises(locked_loop.MeasurementError, match="cannot read"):
        locked_loop.read_record(tmp_path / "locked_loop_tt.csv")
    assert locked_loop.corner_of(tmp_path / "spec" / "locked_loop" / "ss_hot") == "ss_hot"
    with pytest.raises(locked_loop.MeasurementError, match="not a corner"):
        locked_loop.corner_of(tmp_path / "locked_loop_tt")


def test_netlist_gives_an_open_output_a_net_of_its_own():
    pins = logic_netlist.cell_pins(CELLS)
    cells = {"load": {"type": "sg13g2_inv_1", "connections": {"A": [2]}}}
    modules = design(cells)
    modules["modules"]["sg13g2_inv_1"] = {"ports": {"A": {"direction": "input"}, "Y": {"direction": "output"}}}
    text = logic_netlist.spice_netlist(modules, pins, "npath_fll")
    assert "x0 open_0_y clk vdd vss sg13g2_inv_1" in text.splitlines()
    # an open input stays an error with the directions known
    modules["modules"]["npath_fll"]["cells"] = {"load": {"type": "sg13g2_inv_1", "connections": {"Y": [4]}}}
    with pytest.raises(logic_netlist.NetlistError, match="pin A unconnected"):
        logic_netlist.spice_netlist(modules, pins, "npath_fll")


# The tuning law against the extracted core

TUNE_V = (0.7, 0.95, 1.2)
LAW_HZ = (3.74e9, 3.51e9, 3.32e9)


def test_law_offset_at_each_tune_point():
    core = (3.74e9 / 1.001, 3.51e9 / 0.998, 3.32e9)
    offsets, worst = fll.law_offsets_pct(TUNE_V, LAW_HZ, TUNE_V, core)
    assert offsets == pytest.approx([0.1, -0.2, 0.0], abs=1e-9)
    assert worst == pytest.approx(-0.2, abs=1e-9)


def test_law_offset_between_the_tune_points():
    # a straight law read halfway between two of its points
    law_hz = (3.8e9, 3.55e9, 3.3e9)
    offsets, _ = fll.law_offsets_pct(TUNE_V, law_hz, (0.825,), (3.675e9 / 1.003,))
    assert offsets == pytest.approx([0.3], abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.25, -0.1), (-0.1, 0.25), (-0.25, 0.1), (0.1, -0.25)])
def test_law_offset_worst_is_the_farthest_from_zero_in_either_order(low, high):
    core = (LAW_HZ[0] / (1 + low / 100), LAW_HZ[1], LAW_HZ[2] / (1 + high / 100))
    _, worst = fll.law_offsets_pct(TUNE_V, LAW_HZ, TUNE_V, core)
    farthest = low if abs(low) > abs(high) else high
    assert worst == pytest.approx(farthest, abs=1e-9)


def test_law_offset_refuses_what_it_cannot_compare():
    with pytest.raises(fll.LoopError):
        fll.law_offsets_pct(TUNE_V[:2], LAW_HZ[:2], TUNE_V, LAW_HZ)
    with pytest.raises(fll.LoopError):
        fll.law_offsets_pct(TUNE_V, LAW_HZ, TUNE_V, LAW_HZ[:2])
    with pytest.raises(fll.LoopError):
        fll.law_offsets_pct(TUNE_V, LAW_HZ, TUNE_V, (3.7e9, 0.0, 3.3e9))
    with pytest.raises(fll.LoopError):
        fll.law_offsets_pct(TUNE_V, LAW_HZ, TUNE_V, (3.7e9, np.nan, 3.3e9))


def test_netlist_takes_the_port_order_given():
    cells = {"inverter": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [4]}}}
    pins = logic_netlist.cell_pins(CELLS)
    text = logic_netlist.spice_netlist(design(cells), pins, "npath_fll", ["code1", "rst_n", "code0", "clk"])
    assert text.splitlines()[1] == ".subckt npath_fll code1 rst_n code0 clk vdd vss"
    with pytest.raises(logic_netlist.NetlistError, match="lacks \\['code1'\\]"):
        logic_netlist.spice_netlist(design(cells), pins, "npath_fll", ["rst_n", "code0", "clk"])
    with pytest.raises(logic_netlist.NetlistError, match="names \\['en'\\]"):
        logic_netlist.spice_netlist(design(cells), pins, "npath_fll", ["code1", "rst_n", "code0", "clk", "en"])
