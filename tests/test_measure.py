import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from npath import post_filter
from npath.measure import (
    MeasurementError,
    db,
    envelope,
    first_full_pulse_end,
    fit_tones,
    gate_shapes,
    half_difference,
    pulse_timing,
    read_wrdata,
    settling_time,
    supply_power_mw,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def pulses(time, starts, top, edge, peaks=None):
    if peaks is None:
        peaks = [VDD] * len(starts)
    corners = []
    levels = []
    for start, peak in zip(starts, peaks):
        corners += [start, start + edge, start + edge + top, start + 2 * edge + top]
        levels += [0.0, peak, peak, 0.0]
    return np.interp(time, corners, levels)


def ring(time, period, width, edge, first, count, shifts=(0, 0, 0, 0, 0), runt=False):
    gates = []
    for phase in range(5):
        rises = first + phase * period / 5 + shifts[phase] + period * np.arange(count)
        peaks = [VDD] * count
        if runt and phase == 0:
            peaks[0] = 0.6 * VDD
        gates.append(pulses(time, rises - edge / 2, width - edge, edge, peaks))
    return gates


def random_grid(stop, step, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * step, 1.5 * step, int(1.2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


# Tone fit

FC = 3.41e9
TONES = [FC, FC - 1.5e9, FC + 1.5e9, 2 * FC]
AMPLITUDES = [0.1, 0.02, 0.03, 0.5]
PHASES = [0.3, -1.1, 2.0, 0.7]


def three_tones(time, keep=(0, 1, 2, 3)):
    signal = np.full(time.size, 0.3)
    for index in keep:
        signal += AMPLITUDES[index] * np.cos(2 * np.pi * TONES[index] * time + PHASES[index])
    return signal


def test_fit_tones_amplitudes_and_phases():
    time = np.arange(10001) * 1e-12
    phasors, residual = fit_tones(time, three_tones(time), TONES)
    assert np.abs(phasors) == pytest.approx(AMPLITUDES, rel=1e-6)
    assert np.abs(np.angle(phasors * np.exp(-1j * np.array(PHASES)))).max() < 1e-6
    assert residual < 1e-9


def test_fit_tones_absent_tone():
    time = np.arange(10001) * 1e-12
    phasors, _ = fit_tones(time, three_tones(time, keep=(0, 1, 3)), TONES)
    assert abs(phasors[2]) < 1e-9
    assert np.abs(phasors[[0, 1, 3]]) == pytest.approx([0.1, 0.02, 0.5], rel=1e-6)


def test_fit_tones_close_frequency_reported_as_earlier():
    time = np.arange(10001) * 1e-12
    phasors, _ = fit_tones(time, three_tones(time), TONES + [FC + 1e6])
    assert phasors[4] == phasors[0]


def test_fit_tones_rank_deficient_and_short():
    time = np.arange(10001) * 1e-12
    with pytest.raises(MeasurementError, match="rank"):
        fit_tones(time, three_tones(time), TONES + [0.5e12])
    with pytest.raises(MeasurementError, match="shorter than one period"):
        fit_tones(time[:200], three_tones(time[:200]), TONES)


def test_envelope_matches_window_fit():
    time = np.arange(10001) * 1e-12
    signal = three_tones(time)
    ends, amplitudes = envelope(time, signal, TONES, 0, 1e-9, 25e-12)
    assert ends[0] == pytest.approx(1e-9, rel=1e-9, abs=0) and ends[1] - ends[0] == pytest.approx(25e-12, rel=1e-9, abs=0)
    window = slice(40 * 25, 40 * 25 + 1001)
    phasors, _ = fit_tones(time[window], signal[window], TONES)
    assert amplitudes[40] == pytest.approx(abs(phasors[0]), rel=1e-9)


# Half difference

def test_half_difference_cancels_common():
    def common(t):
        return 0.6 + 0.3 * np.cos(2 * np.pi * 3.5e9 * t) + 0.1 * np.cos(2 * np.pi * 7e9 * t)

    def odd(t):
        return 0.08 * np.cos(2 * np.pi * 3.5e9 * t + 0.5)

    # both grids hold every 1 ps point, so resampling at 1 ps is exact
    time_a = np.arange(5001) * 1e-12
    rng = np.random.default_rng(3)
    time_b = np.unique(np.concatenate((np.arange(10001) * 0.5e-12, rng.uniform(0, 5e-9, 2000))))
    grid, values = half_difference(
        (time_a, common(time_a) + odd(time_a)), (time_b, common(time_b) - odd(time_b)), 1e-12)
    assert grid.size == 5001
    assert np.abs(values - odd(grid)).max() < 1e-12


# Settling

TAU = 2e-9
ONE_DB = math.log(1 / (1 - 10 ** (-1 / 20)))


def test_settling_exponential():
    ends = np.arange(0, 30e-9, 1e-12)
    amplitudes = 0.3 * (1 - np.exp(-np.clip(ends - 1e-9, 0, None) / TAU))
    assert settling_time(ends, amplitudes, 0.3, 1e-9) == pytest.approx(TAU * ONE_DB, rel=0.01)

    amplitudes[20000] = 0.1
    assert settling_time(ends, amplitudes, 0.3, 1e-9) == pytest.approx(ends[20001] - 1e-9)


def test_settling_never():
    ends = np.arange(0, 30e-9, 1e-12)
    amplitudes = 0.3 * (1 - np.exp(-ends / (10 * TAU)))
    with pytest.raises(MeasurementError, match="last window"):
        settling_time(ends, amplitudes, 0.3, 0.0)


# Gate timing

PERIOD = 1 / 3.5e9
EDGE = 30e-12
EDGE_OVERLAP = EDGE * (1 - 2 * 0.25 / VDD)


@pytest.mark.parametrize("gap, shift", [(25e-12, 0.0), (8e-12, 3e-12), (-10e-12, 6e-12)])
def test_pulse_timing(gap, shift):
    time = random_grid(12 * PERIOD, 0.3e-12, 4)
    width = PERIOD / 5 - gap
    gates = ring(time, PERIOD, width, EDGE, PERIOD / 2, 11, shifts=(0, 0, shift, 0, 0))
    timing = pulse_timing(time, gates, VDD, 2 * PERIOD)
    assert timing["width_ps"] == pytest.approx(width * 1e12, abs=1e-3)
    assert timing["gap_ps"] == pytest.approx((gap - shift) * 1e12, abs=1e-3)
    assert timing["overlap_ps"] == pytest.approx(max(0.0, EDGE_OVERLAP - gap + shift) * 1e12, abs=1e-3)
    assert timing["spacing_error_ps"] == pytest.approx(shift * 1e12, abs=1e-3)
    assert timing["period_ps"] == pytest.approx(PERIOD * 1e12, abs=1e-3)


def test_pulse_timing_swapped_phases():
    time = random_grid(12 * PERIOD, 0.3e-12, 5)
    gates = ring(time, PERIOD, PERIOD / 5, EDGE, PERIOD / 2, 11)
    gates[1], gates[2] = gates[2], gates[1]
    timing = pulse_timing(time, gates, VDD, 2 * PERIOD)
    assert timing["spacing_error_ps"] > 0.9 * PERIOD / 5 * 1e12


@pytest.mark.parametrize("low_phase", [1, 3])
def test_gate_shapes_each_gate(low_phase):
    time = random_grid(12 * PERIOD, 0.3e-12, 6)
    gates = ring(time, PERIOD, 40e-12, EDGE, PERIOD / 2, 11)
    gates[low_phase] = 0.8 * gates[low_phase]
    shapes = gate_shapes(time, gates, VDD, 2 * PERIOD)
    for phase, shape in enumerate(shapes):
        scale = 0.8 if phase == low_phase else 1.0
        top = 40e-12 - EDGE
        assert shape["peak_v"] == pytest.approx(scale * VDD, abs=1e-6)
        assert shape["width_low_ps"] == pytest.approx(
            (top + 2 * EDGE * (1 - 0.25 / (scale * VDD))) * 1e12, abs=1e-3)
        assert shape["width_half_ps"] == pytest.approx(
            (top + 2 * EDGE * (1 - 0.5 / scale)) * 1e12, abs=1e-3)
    assert min(range(5), key=lambda phase: shapes[phase]["peak_v"]) == low_phase


def test_gate_shapes_no_pulse():
    time = random_grid(12 * PERIOD, 0.3e-12, 7)
    gates = ring(time, PERIOD, 40e-12, EDGE, PERIOD / 2, 11)
    gates[2] = 0.15 * gates[2]
    with pytest.raises(MeasurementError, match="phase 3 has no complete pulse"):
        gate_shapes(time, gates, VDD, 2 * PERIOD)


def test_first_full_pulse_end():
    time = np.arange(0, 2e-9, 0.5e-12)
    gate = pulses(time, [0.2e-9, 0.6e-9], 100e-12, 40e-12, peaks=[0.6 * VDD, VDD])
    assert first_full_pulse_end(time, gate, 0.1e-9, VDD) == pytest.approx(0.6e-9 + 176e-12, abs=0)

    stuck = np.interp(time, [0.5e-9, 0.54e-9], [0.0, VDD])
    with pytest.raises(MeasurementError, match="never falls"):
        first_full_pulse_end(time, stuck, 0.1e-9, VDD)


# Supply

def test_supply_power_sign():
    time = np.linspace(0, 10e-9, 101)
    i_vdd = np.full(time.size, -10e-3 / VDD)
    assert supply_power_mw(time, i_vdd, VDD, np.zeros(time.size), 0.95, 2e-9, 9e-9) == pytest.approx(10.0)
    i_tune = np.full(time.size, -1e-3)
    assert supply_power_mw(time, i_vdd, VDD, i_tune, 0.95, 2e-9, 9e-9) == pytest.approx(10.95)


# wrdata reader

def test_read_wrdata_ngspice():
    record = read_wrdata(CASES / "rc_step.dat", ["v(out)", "i(v1)"], min_stop=3e-9)
    late = record["time"] > 1e-9
    time = record["time"][late]
    expected = 1 - np.exp(-(time - 0.105e-9) / 1e-9)
    assert np.abs(record["v(out)"][late] - expected).max() < 2e-3
    assert np.abs(record["i(v1)"][late] + (1 - record["v(out)"][late]) / 1e3).max() < 1e-8

    # the pulse source delivers power, so its current reads negative
    zeros = np.zeros(record["time"].size)
    power = supply_power_mw(record["time"], record["i(v1)"], 1.0, zeros, 0.0, 1e-9, 3e-9)
    assert power == pytest.approx((math.exp(-0.895) - math.exp(-2.895)) / 2, rel=0.01)


@pytest.mark.parametrize("name, message", [
    ("absent.dat", "cannot read"),
    ("empty.dat", "empty file"),
    ("truncated.dat", "line 4 has 2 fields"),
    ("garbled.dat", "line 3 has an unparsable number '1.0000000x-01'"),
    ("header_names.dat", "header"),
    ("header_count.dat", "header"),
    ("time_order.dat", "time does not increase at line 4"),
    ("not_finite.dat", "line 3 holds a NaN"),
])
def test_read_wrdata_faults(name, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        read_wrdata(CASES / name, ["v(out)", "i(v1)"])


def test_read_wrdata_short_record():
    with pytest.raises(MeasurementError, match="before the required"):
        read_wrdata(CASES / "rc_step.dat", ["v(out)", "i(v1)"], min_stop=5e-9)


# Post-processing end to end

CENTRE = 3.5e9
AMPLITUDE = 0.2
T_ENABLE = 1e-9
T_FIT = 14e-9
STOP = 20e-9
RING_DELAY = 0.3e-9
GAP = 8e-12
SHIFT = 3e-12
WIDTH = PERIOD / 5 - GAP
SUPPLY = {"pos": -5.0e-3, "neg": -5.5e-3}

# a 1 ns window fit reads the envelope's mean over the window
SETTLE = 1e-9 * math.log((math.e - 1) / (1 - 10 ** (-1 / 20)))

FIGURES = ["gain_db", "loss_db", "reject_lo_db", "reject_hi_db", "reject_db", "settle_ns",
           "start_ns", "power_mw", "width_ps", "gap_ps", "overlap_ps", "spacing_error_ps",
           "period_ps", "width_low_ps", "swing_v"]
FIGURES += [f"{name}{phase}_{unit}" for phase in range(1, 6)
            for name, unit in (("peak", "v"), ("width_low", "ps"), ("width_half", "ps"))]


def write_bench(folder, lower=0.05, upper=0.08, swing=1.0, centre=CENTRE, tune_source=True):
    tones = {
        "fc_hz": centre, "f_lo_hz": centre - 1.5e9, "f_hi_hz": centre + 1.5e9,
        "amplitude_v": AMPLITUDE, "t_enable_s": 0.0, "t_fit_s": T_FIT, "vdd": VDD, "vtune": 0.95,
    }
    if not tune_source:
        del tones["vtune"]
    (folder / "tones.txt").write_text("".join(f"{key} {value!r}\n" for key, value in tones.items()))

    for seed, (run, sign) in enumerate((("pos", 1), ("neg", -1))):
        time = random_grid(STOP, 1e-12, seed)

        def tone(frequency, phase):
            return np.cos(2 * np.pi * frequency * time + phase)

        rise = 1 - np.exp(-np.clip(time - T_ENABLE, 0, None) / 1e-9)
        signal = rise * AMPLITUDE * (
            0.4 * tone(centre, 0.5) + lower * tone(centre - 1.5e9, -1.0)
            + upper * tone(centre + 1.5e9, 2.0) + 0.02 * tone(2 * centre - 1.5e9, 0.0))
        common = 0.6 + 0.3 * tone(CENTRE, 0.4) + 0.1 * tone(2 * CENTRE, -0.3)
        enable = VDD * np.clip((time - T_ENABLE) / 20e-12 + 0.5, 0, 1)
        gates = ring(time, PERIOD, WIDTH, EDGE, T_ENABLE + RING_DELAY, 70,
                     shifts=(0, 0, SHIFT, 0, 0), runt=True)
        i_vdd = np.where(time < 5e-9, -50e-3, SUPPLY[run])
        i_tune = np.full(time.size, -0.2e-3)

        columns = [time, common + sign * signal, enable, *(swing * gate for gate in gates), i_vdd]
        names = post_filter.COLUMNS
        if tune_source:
            columns.append(i_tune)
            names = names + ["i(vtune)"]
        header = "time " + " ".join(names)
        np.savetxt(folder / f"{run}.dat", np.column_stack(columns), fmt="% .10e",
                   header=header, comments="")


def expected(lower, upper):
    power = (sum(-VDD * current for current in SUPPLY.values()) / 2 + 0.95 * 0.2e-3) * 1e3
    return {
        "gain_db": db(0.8),
        "loss_db": -db(0.8),
        "reject_lo_db": db(0.4 / lower),
        "reject_hi_db": db(0.4 / upper),
        "reject_db": min(db(0.4 / lower), db(0.4 / upper)),
        "start_ns": (RING_DELAY + PERIOD + WIDTH + 0.4 * EDGE) * 1e9,
        "power_mw": power,
        "width_ps": WIDTH * 1e12,
        "width_low_ps": (WIDTH + EDGE_OVERLAP) * 1e12,
        "gap_ps": (GAP - SHIFT) * 1e12,
        "overlap_ps": (EDGE_OVERLAP - GAP + SHIFT) * 1e12,
        "spacing_error_ps": SHIFT * 1e12,
        "period_ps": PERIOD * 1e12,
        "swing_v": VDD,
        **{f"peak{phase}_v": VDD for phase in range(1, 6)},
        **{f"width_low{phase}_ps": (WIDTH + EDGE_OVERLAP) * 1e12 for phase in range(1, 6)},
        **{f"width_half{phase}_ps": WIDTH * 1e12 for phase in range(1, 6)},
    }


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    write_bench(folder)
    return folder


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "npath.post_filter"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_post_filter_figures(bench):
    result = run_post(bench)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(re.fullmatch(r"[a-z_0-9]+ = \S+", line) for line in lines)
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert list(figures) == FIGURES

    for name, value in expected(0.05, 0.08).items():
        assert figures[name] == pytest.approx(value, abs=0.01), name
    assert figures["settle_ns"] == pytest.approx(SETTLE * 1e9, abs=0.05)


@pytest.mark.parametrize("lower, upper", [(0.08, 0.05), (0.05, 0.08)])
def test_post_filter_worse_side(tmp_path, lower, upper):
    write_bench(tmp_path, lower, upper)
    figures, unmeasured = post_filter.measure(tmp_path)
    assert not unmeasured
    answer = expected(lower, upper)
    for name in ("reject_lo_db", "reject_hi_db", "reject_db"):
        assert figures[name] == pytest.approx(answer[name], abs=0.01)
    worse = "reject_lo_db" if lower > upper else "reject_hi_db"
    assert figures["reject_db"] == figures[worse]


def test_post_filter_without_a_tune_source(tmp_path):
    # the locked filter's DAC runs from vdd, so only vdd's power counts
    write_bench(tmp_path, tune_source=False)
    figures, _ = post_filter.measure(tmp_path, tune_source=False)
    vdd_only = sum(-VDD * current for current in SUPPLY.values()) / 2 * 1e3
    assert figures["power_mw"] == pytest.approx(vdd_only, abs=0.01)
    assert figures["gain_db"] == pytest.approx(db(0.8), abs=0.01)


def test_post_filter_needs_the_tune_source_of_the_filter(tmp_path):
    write_bench(tmp_path, tune_source=False)
    with pytest.raises(MeasurementError, match="vtune"):
        post_filter.measure(tmp_path)


def test_post_filter_missing_run(bench, tmp_path):
    shutil.copy(bench / "tones.txt", tmp_path)
    shutil.copy(bench / "neg.dat", tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "pos.dat" in result.stderr


def test_post_filter_missing_key(bench, tmp_path):
    for name in ("pos.dat", "neg.dat"):
        (tmp_path / name).symlink_to(bench / name)
    lines = (bench / "tones.txt").read_text().splitlines()
    (tmp_path / "tones.txt").write_text("\n".join(line for line in lines if "t_fit_s" not in line))
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "t_fit_s" in result.stderr


def test_post_filter_gates_short_of_full_swing(tmp_path):
    write_bench(tmp_path, swing=0.85)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert "start_ns" not in figures
    assert "start_ns not measured" in result.stderr
    assert float(figures["swing_v"]) == pytest.approx(0.85 * VDD, abs=1e-3)
    assert float(figures["reject_db"]) == pytest.approx(db(0.4 / 0.08), abs=0.01)


def test_post_filter_slow_corner_centre(tmp_path):
    # at 2.2 GHz the lower tone is at 0.7 GHz, longer than the 1 ns window
    write_bench(tmp_path, centre=2.2e9)
    figures, unmeasured = post_filter.measure(tmp_path)
    assert not unmeasured
    assert figures["reject_lo_db"] == pytest.approx(db(0.4 / 0.05), abs=0.01)
    assert figures["reject_hi_db"] == pytest.approx(db(0.4 / 0.08), abs=0.01)
    assert figures["settle_ns"] > SETTLE * 1e9


def test_plots_from_bench(bench, tmp_path):
    from npath import plots
    folder = tmp_path / "tt"
    shutil.copytree(bench, folder)
    shutil.copy(CASES / "cells_extracted.spice", folder / "cells.spice")
    assert plots.main(["plots", str(folder), str(tmp_path / "out")]) == 0
    for name in ("gates_tt.png", "settling_tt.png"):
        assert (tmp_path / "out" / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plots_netlist_source(bench, tmp_path):
    from npath import plots
    shutil.copy(CASES / "cells_extracted.spice", tmp_path / "cells.spice")
    assert plots.netlist_source(tmp_path) == "extracted"
    shutil.copy(CASES / "cells_schematic.spice", tmp_path / "cells.spice")
    assert plots.netlist_source(tmp_path) == "schematic"
    (tmp_path / "cells.spice").write_text("* nothing here\n")
    with pytest.raises(MeasurementError, match="no npath_core"):
        plots.netlist_source(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasurementError, match="cannot read cells.spice"):
        plots.netlist_source(tmp_path)

    # a run folder without cells.spice makes no plot
    folder = tmp_path / "tt"
    shutil.copytree(bench, folder)
    assert plots.main(["plots", str(folder), str(tmp_path / "out")]) == 1


def test_plots_missing_run(tmp_path):
    from npath import plots
    assert plots.main(["plots", str(tmp_path), str(tmp_path / "out")]) == 1


# Bandwidth bench

OFFSETS = [0, -0.08e9, 0.16e9, -0.24e9, 0.32e9, -0.40e9, 0.48e9, -0.56e9, 0.62e9]
POLE = 0.25e9
DELAY = 0.4e-9
TONE = 0.011


def response(offset, pole=POLE):
    return 0.9 * np.exp(-2j * np.pi * offset * DELAY) / (1 + 1j * offset / pole)


def write_bandwidth(folder, offsets=OFFSETS, centre=3.47e9, pole=POLE):
    lines = [f"fc_hz {centre!r}", f"amplitude_v {TONE!r}", "t_fit_s 7e-9",
             "offsets_hz " + " ".join(f"{offset:.6g}" for offset in offsets)]
    (folder / "tones.txt").write_text("\n".join(lines) + "\n")
    for seed, (run, sign) in enumerate((("pos", 1), ("neg", -1))):
        time = random_grid(27e-9, 1e-12, 10 + seed)
        out = 0.4 + 0.2 * np.cos(2 * np.pi * centre * time)
        for offset in offsets:
            gain = response(offset, pole)
            # half the open-circuit sine, through the gain
            phasor = -1j * TONE * gain / 2
            out = out + sign * np.real(phasor * np.exp(2j * np.pi * (centre + offset) * time))
        np.savetxt(folder / f"{run}.dat", np.column_stack([time, out]), fmt="% .10e",
                   header="time v(out)", comments="")


def test_bandwidth_single_pole(tmp_path):
    from npath import post_bandwidth
    write_bandwidth(tmp_path)
    figures = post_bandwidth.measure(tmp_path)
    assert figures["gain_db"] == pytest.approx(db(0.9), abs=0.01)
    assert figures["bw_lo_ghz"] == pytest.approx(-POLE / 1e9, abs=0.015)
    assert figures["bw_hi_ghz"] == pytest.approx(POLE / 1e9, abs=0.015)
    assert figures["bw_ghz"] == pytest.approx(2 * POLE / 1e9, abs=0.02)

    # the delay between the centre tone and the one at -80 MHz
    step = np.angle(response(0)) - np.angle(response(-0.08e9))
    assert figures["gd_centre_ps"] == pytest.approx(-step / (2 * np.pi * 0.08e9) * 1e12, abs=0.5)
    assert figures["gd_centre_ps"] > DELAY * 1e12
    assert figures["gd_variation_ps"] > 0


def test_bandwidth_too_flat(tmp_path):
    from npath import post_bandwidth
    write_bandwidth(tmp_path, pole=2e9)
    with pytest.raises(MeasurementError, match="does not fall 3 dB"):
        post_bandwidth.measure(tmp_path)


def test_bandwidth_missing_and_garbled(tmp_path):
    from npath import post_bandwidth
    write_bandwidth(tmp_path)
    (tmp_path / "neg.dat").unlink()
    with pytest.raises(MeasurementError, match="neg.dat"):
        post_bandwidth.measure(tmp_path)

    write_bandwidth(tmp_path)
    text = (tmp_path / "tones.txt").read_text().replace("offsets_hz", "offsets")
    (tmp_path / "tones.txt").write_text(text)
    with pytest.raises(MeasurementError, match="offsets_hz"):
        post_bandwidth.measure(tmp_path)

    write_bandwidth(tmp_path, offsets=[0.1e9, 0.2e9, -0.3e9, 0.4e9, -0.5e9])
    with pytest.raises(MeasurementError, match="no tone at the centre"):
        post_bandwidth.measure(tmp_path)
