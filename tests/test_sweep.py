import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from npath import post_sweep
from npath.measure import MeasurementError, db

ROOT = Path(__file__).resolve().parents[1]

CENTRE = 3.47e9
TONE = 14.2e-3
T_FIT = 8e-9
T_STOP = T_FIT + 21 / CENTRE


def deck_plan():
    """The fractions of fc that the sweep bench composes, one list per pair."""
    text = (ROOT / "benches" / "sweep.sp").read_text()
    found = re.findall(r"^compose fractions(\d) values (.+)$", text, flags=re.MULTILINE)
    return [[float(value) for value in values.split()] for _, values in sorted(found)]


PLAN = deck_plan()


def expected_gains(count):
    # from 0 to -30 dB, each at its own phase
    rng = np.random.default_rng(11)
    return 10 ** (-rng.uniform(0, 1.5, count)) * np.exp(1j * rng.uniform(-np.pi, np.pi, count))


def record(time, pair_tones, gains, sign):
    # clock feedthrough and a DC level, the same in both runs of a pair
    out = 0.45 + 0.3 * np.cos(2 * np.pi * CENTRE * time + 0.4)
    out += 0.1 * np.cos(2 * np.pi * 2 * CENTRE * time - 1.2) + 0.04 * np.cos(2 * np.pi * 3 * CENTRE * time)
    for frequency, gain in zip(pair_tones, gains):
        # half the open-circuit sine through the gain, and two of its products
        phasor = -1j * TONE * gain / 2
        out += sign * np.real(phasor * np.exp(2j * np.pi * frequency * time))
        for m, weight in ((-1, 0.2), (1, 0.1)):
            product = frequency + m * CENTRE
            if abs(product) > 1e6:
                out += sign * weight * np.real(phasor * np.exp(2j * np.pi * product * time))
    return out


def write_sweep(folder):
    tones = [CENTRE * np.array(fractions) for fractions in PLAN]
    gains = np.split(expected_gains(sum(len(pair) for pair in PLAN)),
                     np.cumsum([len(pair) for pair in PLAN])[:-1])
    lines = [f"fc_hz {CENTRE!r}", f"amplitude_v {TONE!r}", f"t_fit_s {T_FIT!r}",
             f"t_stop_s {T_STOP!r}", f"pairs {len(PLAN)}"]
    lines += [f"tones{pair}_hz " + " ".join(repr(float(f)) for f in pair_tones)
              for pair, pair_tones in enumerate(tones, start=1)]
    (folder / "tones.txt").write_text("\n".join(lines) + "\n")

    # each run on its own uneven grid, as ngspice's steps are
    rng = np.random.default_rng(5)
    step = 1e-12
    for pair, (pair_tones, pair_gains) in enumerate(zip(tones, gains), start=1):
        for run, sign in (("pos", 1), ("neg", -1)):
            time = np.arange(0, T_STOP + step / 2, step)
            time[1:-1] += rng.uniform(-0.3, 0.3, time.size - 2) * step
            time[-1] = T_STOP
            out = record(time, pair_tones, pair_gains, sign)
            np.savetxt(folder / f"{run}{pair}.dat", np.column_stack([time, out]), fmt="% .10e",
                       header="time v(out)", comments="")
    frequencies = np.concatenate(tones)
    order = np.argsort(frequencies)
    return frequencies[order], np.concatenate(gains)[order]


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    return folder, write_sweep(folder)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "npath.post_sweep"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def link_inputs(source, folder):
    for path in [source / "tones.txt", *source.glob("*.dat")]:
        (folder / path.name).symlink_to(path)


def test_deck_plan():
    text = (ROOT / "benches" / "sweep.sp").read_text()
    amplitude = float(re.search(r"^let tone_v = (\S+)$", text, flags=re.MULTILINE).group(1))
    tones = np.concatenate(PLAN) * 3.511e9
    assert 18 <= tones.size <= 24
    assert tones.min() == pytest.approx(1e9, rel=0.01)
    assert tones.max() == pytest.approx(10e9, rel=0.01)
    assert max(len(pair) for pair in PLAN) * amplitude <= 0.1
    for fractions in PLAN:
        post_sweep.check_columns(CENTRE, CENTRE * np.array(fractions), T_STOP - T_FIT)


@pytest.mark.parametrize("tones, message", [
    ([1.2, 0.8], "resolves"),
    ([1.0, 2.0], "both on clock harmonics"),
    ([1.0, 1.03], "resolves"),
])
def test_plan_collisions(tones, message):
    with pytest.raises(MeasurementError, match=message):
        post_sweep.check_columns(CENTRE, CENTRE * np.array(tones), T_STOP - T_FIT)


def test_post_sweep_gains(sweep):
    folder, (frequencies, gains) = sweep
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["fc_ghz"]) == pytest.approx(CENTRE / 1e9)
    assert len(figures) == 1 + 2 * frequencies.size
    for index, (frequency, gain) in enumerate(zip(frequencies, gains), start=1):
        assert float(figures[f"f{index}_ghz"]) == pytest.approx(frequency / 1e9, abs=1e-5)
        assert float(figures[f"gain{index}_db"]) == pytest.approx(db(gain), abs=0.02)

    table = np.loadtxt(folder / "sweep.csv", delimiter=",", skiprows=1)
    assert (folder / "sweep.csv").read_text().startswith("frequency_hz,gain_db,phase_deg\n")
    assert table[:, 0] == pytest.approx(frequencies, rel=1e-5)
    assert table[:, 1] == pytest.approx(db(gains), abs=0.02)
    error = (table[:, 2] - np.degrees(np.angle(gains)) + 180) % 360 - 180
    assert np.abs(error).max() < 0.5


def test_post_sweep_missing_tone_file(sweep, tmp_path):
    link_inputs(sweep[0], tmp_path)
    (tmp_path / "tones.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "tones.txt: cannot read" in result.stderr


def garble(text):
    lines = text.splitlines()
    lines[5000] = lines[5000].replace("e-", "x-", 1)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name, damage, message", [
    ("pos3.dat", None, "pos3.dat: cannot read"),
    ("neg2.dat", lambda text: text[:text.rindex("\n", 0, len(text) // 2) + 1],
     "neg2.dat: record stops at"),
    ("neg2.dat", lambda text: text[:len(text) // 2 + 7], "neg2.dat: line"),
    ("pos1.dat", garble, "pos1.dat: line 5001 has an unparsable number"),
])
def test_post_sweep_bad_record(sweep, tmp_path, name, damage, message):
    link_inputs(sweep[0], tmp_path)
    text = (sweep[0] / name).read_text()
    (tmp_path / name).unlink()
    if damage is not None:
        (tmp_path / name).write_text(damage(text))
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert not (tmp_path / "sweep.csv").exists()
    assert message in result.stderr
