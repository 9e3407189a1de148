import os

# numpy's BLAS reads its thread count once, when loaded, and otherwise spins on every core
os.environ.setdefault("OMP_NUM_THREADS", "1")

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from npath import fit, model
from npath.measure import MeasurementError

# Records of the model bank at the typical corner, path 1 and the nodes
BANK = Path(__file__).resolve().parent / "cases" / "bank_tt"
VDD = 1.2
TEMP_C = 27.0


@pytest.fixture
def bank(tmp_path):
    folder = tmp_path / "bank"
    shutil.copytree(BANK, folder)
    return folder


def write_ac(path, columns, frequencies, values):
    """An ac record as wrdata writes it: each vector as real and imaginary columns under one name."""
    header = "".join(f" {name:<16}" for name in ["frequency"] + [name for name in columns for _ in range(2)])
    lines = [header]
    for frequency, row in zip(frequencies, np.transpose(values)):
        fields = [frequency] + [part for value in row for part in (value.real, value.imag)]
        lines.append("".join(f" {field: .9e}" for field in fields))
    Path(path).write_text("\n".join(lines) + "\n")


# Bank records

def test_path_from_bank_records(bank):
    path, notes = fit.fit_path(bank, 1, VDD)
    assert path.r1 == pytest.approx(16.7, rel=0.01)
    assert path.r2 == pytest.approx(235.0, rel=0.01)
    assert path.c1 == pytest.approx(0.40e-12, rel=0.02, abs=0)
    assert path.c2 == pytest.approx(1.03e-12, rel=0.01, abs=0)
    assert notes["law_error_in"] < 0.1 and notes["law_error_out"] < 0.1
    assert 40 < notes["ron_in_vdd"] < 80 and 120 < notes["ron_out_vdd"] < 220


def test_path_from_schematic_nets(bank):
    # a schematic's bank names its nets x1.a, an extraction x1_a
    for name in ("dc1.dat", "ac1.dat"):
        record = bank / name
        header, rest = record.read_text().split("\n", 1)
        record.write_text(re.sub(r"x1_([abc])", r"x1.\1", header) + "\n" + rest)
    path, _ = fit.fit_path(bank, 1, VDD)
    assert path.r1 == pytest.approx(16.7, rel=0.01) and path.c2 == pytest.approx(1.03e-12, rel=0.01, abs=0)


def test_nodes_and_noise_from_bank_records(bank):
    c_in, c_out = fit.fit_nodes(bank)
    assert c_in == pytest.approx(96.3e-15, rel=0.01, abs=0)
    assert c_out == pytest.approx(146.2e-15, rel=0.01, abs=0)
    assert 10 * np.log10(fit.fit_noise(bank, TEMP_C)) == pytest.approx(10.19, abs=0.01)


def replace_line(number, text):
    def edit(record):
        lines = record.read_text().splitlines()
        lines[number] = text(lines[number])
        record.write_text("\n".join(lines) + "\n")
    return edit


def keep_lines(count):
    def edit(record):
        record.write_text("\n".join(record.read_text().splitlines()[:count]) + "\n")
    return edit


def remove(record):
    record.unlink()


def fit_first_path(folder):
    return fit.fit_path(folder, 1, VDD)


def fit_noise(folder):
    return fit.fit_noise(folder, TEMP_C)


@pytest.mark.parametrize("name, edit, fitting, message", [
    ("dc1.dat", remove, fit_first_path, "dc1.dat: cannot read"),
    ("ac1.dat", remove, fit_first_path, "ac1.dat: cannot read"),
    ("nodes_out.dat", remove, fit.fit_nodes, "nodes_out.dat: cannot read"),
    ("noise.dat", remove, fit_noise, "noise.dat: cannot read"),
    ("dc1.dat", keep_lines(12), fit_first_path, "dc1.dat: 11 sweep points, at least 20 expected"),
    ("ac1.dat", replace_line(3, lambda line: line[:60]), fit_first_path, "ac1.dat: line 4 has"),
    ("ac1.dat", keep_lines(0), fit_first_path, "ac1.dat: empty file"),
    ("nodes_in.dat", replace_line(1, lambda line: line.replace("e-01", "x-01", 1)), fit.fit_nodes,
     "nodes_in.dat: line 2 has an unparsable number"),
    ("dc1.dat", replace_line(30, lambda line: line.replace("e-02", "e-0Z", 1)), fit_first_path,
     "dc1.dat: line 31 has an unparsable number"),
    ("noise.dat", replace_line(2, lambda line: " ".join(line.split()[:2])), fit_noise,
     "noise.dat: line 3 has 2 fields, expected 3"),
    ("dc1.dat", replace_line(0, lambda line: line.replace("x1_", "x2_")), fit_first_path, "dc1.dat: header is"),
    ("ac1.dat", replace_line(0, lambda line: line.replace("v(out)", "v(in)")), fit_first_path, "ac1.dat: header is"),
])
def test_faulty_record(bank, name, edit, fitting, message):
    edit(bank / name)
    with pytest.raises(MeasurementError, match=re.escape(message)):
        fitting(bank)


# Switch law

@pytest.mark.parametrize("beta, vt, alpha", [(0.0259, 0.515, 1.12), (0.0087, 0.48, 1.40)])
def test_switch_law_recovered(beta, vt, alpha):
    vg = np.arange(0, 1.41, 0.02)
    law, error = fit.fit_switch(vg, model.Switch(beta, vt, alpha).conductance(vg))
    assert law.beta == pytest.approx(beta, rel=1e-6)
    assert law.vt == pytest.approx(vt, abs=1e-9)
    assert law.alpha == pytest.approx(alpha, rel=1e-6)
    assert error < 1e-9


def test_switch_threshold_between_grid_points():
    # the threshold is searched in 5 mV steps
    vg = np.arange(0, 1.41, 0.02)
    law, _ = fit.fit_switch(vg, model.Switch(0.0259, 0.5125, 1.12).conductance(vg))
    assert law.vt == pytest.approx(0.5125, abs=0.005)
    assert law.alpha == pytest.approx(1.12, rel=0.02)
    assert law.conductance(1.2) == pytest.approx(model.Switch(0.0259, 0.5125, 1.12).conductance(1.2), rel=0.01)


def test_switch_that_cannot_fit():
    vg = np.arange(0, 1.41, 0.02)
    with pytest.raises(MeasurementError, match="not positive"):
        fit.fit_switch(vg, np.zeros(vg.size))
    with pytest.raises(MeasurementError, match="sweep points conduct"):
        fit.fit_switch(vg, np.where(vg > 1.3, 0.01, 0.0))


# Nodes

def test_node_capacitances_from_ac_records(tmp_path):
    frequencies = np.array([300e6, 450e6, 600e6])
    omega = 2 * np.pi * frequencies
    c_in, c_out = 80e-15, 120e-15

    # 1 V through the 50 ohm source into C_in; 1 A into 50 ohm and C_out
    write_ac(tmp_path / "nodes_in.dat", ["v(in)"], frequencies, [1 / (1 + 1j * omega * fit.R_SOURCE * c_in)])
    write_ac(tmp_path / "nodes_out.dat", ["v(out)"], frequencies, [1 / (1 / 50 + 1j * omega * c_out)])
    assert fit.fit_nodes(tmp_path) == pytest.approx((c_in, c_out), rel=1e-6)


def test_ac_writer_matches_bank_record(tmp_path):
    real = (BANK / "nodes_in.dat").read_text().splitlines()
    write_ac(tmp_path / "nodes_in.dat", ["v(in)"], [300e6, 450e6, 600e6], [np.ones(3)])
    written = (tmp_path / "nodes_in.dat").read_text().splitlines()
    assert written[0].split() == real[0].split()
    assert [len(line.split()) for line in written] == [len(line.split()) for line in real]


# Clock

PERIOD = 1 / 3.5e9


def square_wave(time, period, edge):
    phase = time % period
    return VDD * np.clip(np.minimum(phase / edge, (period / 2 - phase) / edge + 1), 0, 1)


def test_ring_period():
    time = np.arange(0, 4e-9, 0.2e-12)
    record = {"time": time, "v(t1)": square_wave(time, 281.3e-12, 12e-12)}
    assert fit.ring_period(record, VDD, 2e-9) == pytest.approx(281.3e-12, rel=1e-6, abs=0)
    with pytest.raises(MeasurementError, match="rising edges"):
        fit.ring_period(record, VDD, 3.5e-9)


@pytest.mark.parametrize("pulse", [
    model.Pulse(peak=1.21, width=80e-12, rise=30e-12, fall=40e-12, centre=60e-12),
    model.Pulse(peak=1.18, width=60e-12, rise=40e-12, fall=30e-12, centre=270e-12),
])
def test_pulse_recovered(pulse):
    time = np.arange(0, 4e-9, 0.1e-12)
    shape = fit.fit_pulse(time, pulse.voltage(time, PERIOD), PERIOD, 1e-9)
    assert shape.peak == pytest.approx(pulse.peak, rel=1e-6)
    assert shape.width == pytest.approx(pulse.width, abs=0.1e-12)
    assert shape.rise == pytest.approx(pulse.rise, abs=0.1e-12)
    assert shape.fall == pytest.approx(pulse.fall, abs=0.1e-12)
    assert shape.centre == pytest.approx(pulse.centre, abs=0.1e-12)


def test_pulse_without_two_whole_pulses():
    pulse = model.Pulse(peak=1.21, width=80e-12, rise=30e-12, fall=40e-12, centre=60e-12)
    time = np.arange(0, 0.5e-9, 0.1e-12)
    with pytest.raises(MeasurementError, match="whole pulses"):
        fit.fit_pulse(time, pulse.voltage(time, PERIOD), PERIOD, 0.2e-9)


# The extracted core's ring

def settling_ring(stop, period, early_period=300e-12, settled_from=0.9e-9, step=0.5e-12):
    """t1 of a ring that starts slow and runs at period after settled_from."""
    time = np.arange(0, stop, step)
    phase = np.where(time < settled_from, time / early_period, settled_from / early_period + (time - settled_from) / period)
    return time, VDD / 2 * (1 + np.sin(2 * np.pi * phase))


def write_core_record(path, time, v):
    lines = [" time             v(xcore.t1)     "] + [f" {t: .9e} {x: .9e}" for t, x in zip(time, v)]
    Path(path).write_text("\n".join(lines) + "\n")


def test_core_stop_holds_the_periods():
    assert fit.core_stop(3.5e9) == pytest.approx(1e-9 + 4.2 / 3.5e9)
    assert fit.core_stop(2.2e9) > fit.core_stop(3.5e9)
    with pytest.raises(MeasurementError, match="not positive"):
        fit.core_stop(0.0)


def test_core_frequency_counts_only_settled_periods():
    time, v = settling_ring(fit.core_stop(3.51e9), 1 / 3.51e9)
    record = {"time": time, "v(xcore.t1)": v}
    assert fit.core_frequency(record, VDD) == pytest.approx(3.51e9, rel=1e-6)

    # cut before three whole periods after the start
    short = time < 1.8e-9
    with pytest.raises(MeasurementError, match="at least 4 needed"):
        fit.core_frequency({"time": time[short], "v(xcore.t1)": v[short]}, VDD)


def test_core_frequencies_at_the_three_tune_points(tmp_path):
    for name, hz in (("low", 3.74e9), ("mid", 3.51e9), ("high", 3.32e9)):
        write_core_record(tmp_path / f"core_{name}.dat", *settling_ring(fit.core_stop(hz), 1 / hz))
    assert fit.fit_core(tmp_path, VDD) == pytest.approx((3.74e9, 3.51e9, 3.32e9), rel=1e-6)

    (tmp_path / "core_high.dat").unlink()
    with pytest.raises(MeasurementError, match="core_high.dat"):
        fit.fit_core(tmp_path, VDD)


def test_core_record_with_another_net(tmp_path):
    for name in ("low", "mid", "high"):
        write_core_record(tmp_path / f"core_{name}.dat", *settling_ring(2.5e-9, 1 / 3.5e9))
    path = tmp_path / "core_mid.dat"
    path.write_text(path.read_text().replace("v(xcore.t1)", "v(xcore.t2)", 1))
    with pytest.raises(MeasurementError, match="header"):
        fit.fit_core(tmp_path, VDD)
