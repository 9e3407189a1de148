import os

# numpy's BLAS reads its thread count once, when loaded, and otherwise spins on every core
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np
import pytest

from npath import agreement
from npath.blocks import BENCHES, write_deck
from npath.measure import MeasurementError, db

FC = 3.412e9
AMPLITUDE = 33.3e-3
T_FIT = 5.5e-9
T_STOP = T_FIT + agreement.WINDOW

# Centre gain and image, the image at two phases against it
Y0 = 0.45 * np.exp(0.7j)
IMAGES = [0.12 * np.exp(1j * (0.7 + 0.3)), 0.12 * np.exp(1j * (0.7 + 2.5))]

# Input phase of each run: A sin, -A sin and A cos
INPUT_PHASES = {"pos": -np.pi / 2, "neg": np.pi / 2, "quad": 0.0}


def random_grid(stop, step, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * step, 1.5 * step, int(1.2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write_record(path, time, values):
    lines = [f" {'time':<16} {'v(out)':<16}"]
    lines += [f" {t: .12e} {v: .12e}" for t, v in zip(time, values)]
    path.write_text("\n".join(lines) + "\n")


def write_tones(folder, text=None):
    if text is None:
        text = f"fc_hz {FC!r}\namplitude_v {AMPLITUDE!r}\nt_fit_s {T_FIT!r}\n"
    (folder / "tones.txt").write_text(text)


def write_runs(folder, image=IMAGES[0], stop=T_STOP):
    """The three runs through Y0 and the image, with DC and clock feedthrough that they share."""
    write_tones(folder)
    omega = 2 * np.pi * FC
    for seed, (name, phase) in enumerate(INPUT_PHASES.items()):
        # each run on its own time steps, as ngspice chooses them
        time = random_grid(stop, 1e-12, seed)
        phasor = AMPLITUDE * (Y0 * np.exp(1j * phase) + image * np.exp(-1j * phase))
        out = np.real(phasor * np.exp(1j * omega * time))
        out += 0.05 + 0.02 * np.cos(omega * time + 0.4) + 0.01 * np.cos(2 * omega * time - 1.0)
        write_record(folder / f"{name}.dat", time, out)


# Centre gain and sine gain

@pytest.mark.parametrize("image", IMAGES)
def test_circuit_gain_separates_image(tmp_path, image):
    write_runs(tmp_path, image)
    fc, gain, gain_sine = agreement.circuit_gain(tmp_path)
    assert fc == FC
    assert gain == pytest.approx(db(2 * Y0), abs=0.01)

    # A sin(wt) is A cos(wt - pi/2), so its output phasor is A (-j Y0 + j Y2)
    assert gain_sine == pytest.approx(db(2 * (Y0 - image)), abs=0.01)


def test_circuit_gain_without_image(tmp_path):
    write_runs(tmp_path, image=0.0)
    _, gain, gain_sine = agreement.circuit_gain(tmp_path)
    assert gain == pytest.approx(db(2 * Y0), abs=0.01)
    assert gain_sine == pytest.approx(gain, abs=0.01)


# Faulty records

@pytest.mark.parametrize("name", ["pos", "neg", "quad"])
def test_circuit_gain_missing_record(tmp_path, name):
    write_runs(tmp_path)
    (tmp_path / f"{name}.dat").unlink()
    with pytest.raises(MeasurementError, match=f"{name}.dat: cannot read"):
        agreement.circuit_gain(tmp_path)


@pytest.mark.parametrize("name", ["pos", "neg", "quad"])
def test_circuit_gain_truncated_record(tmp_path, name):
    write_runs(tmp_path)
    time = random_grid(T_STOP - 0.1e-9, 1e-12, 7)
    write_record(tmp_path / f"{name}.dat", time, np.zeros(time.size))
    with pytest.raises(MeasurementError, match=f"{name}.dat: record stops"):
        agreement.circuit_gain(tmp_path)


def test_circuit_gain_wrong_vector(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "quad.dat"
    path.write_text(path.read_text().replace("v(out)", "v(in)", 1))
    with pytest.raises(MeasurementError, match="quad.dat: header"):
        agreement.circuit_gain(tmp_path)


@pytest.mark.parametrize("text", [
    f"fc_hz {FC}\namplitude_v 33.3mV\nt_fit_s {T_FIT}\n",
    f"fc_hz {FC}\namplitude_v {AMPLITUDE}\n",
    f"fc_hz\namplitude_v {AMPLITUDE}\nt_fit_s {T_FIT}\n",
    f"fc_hz {FC}\nfc_hz {FC}\namplitude_v {AMPLITUDE}\nt_fit_s {T_FIT}\n",
    "",
])
def test_circuit_gain_garbled_tones(tmp_path, text):
    write_runs(tmp_path)
    write_tones(tmp_path, text)
    with pytest.raises(MeasurementError, match="tones.txt"):
        agreement.circuit_gain(tmp_path)


def test_circuit_gain_missing_tones(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "tones.txt").unlink()
    with pytest.raises(MeasurementError, match="tones.txt: cannot read"):
        agreement.circuit_gain(tmp_path)


# Output-node deck

def test_output_node_deck_sets_load(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    deck = write_deck("agreement", tmp_path, header, netlist, {"load_side": agreement.LOADS["load10"]})
    params = [line for line in deck.read_text().splitlines() if line.startswith(".param")]
    assert any("load_side=2.4u" in line.split() for line in params)
    assert not any("load_side=8.1u" in line.split() for line in params)

    # every other parameter as the bench gives it
    bench = (BENCHES / "agreement.sp").read_text().splitlines()
    others = [line for line in bench if line.startswith(".param") and "load_side=" not in line]
    assert others and all(line in params for line in others)
