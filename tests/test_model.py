import os

# numpy's BLAS reads its thread count once, when loaded, and otherwise spins on every core
os.environ.setdefault("OMP_NUM_THREADS", "1")

import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from npath import model
from npath.measure import db, fit_tones, read_wrdata
from npath.post_filter import fit_frequencies

CASES = Path(__file__).resolve().parent / "cases"

# Values of the ideal deck
R_ON_IN = 60.0
R_ON_OUT = 165.0
R1 = 17.0
C1 = 0.4e-12
R2 = 235.0
C2 = 1.03e-12
C_IN = 20e-15
C_OUT = 100e-15
R_SOURCE = 50.0
DUTY = 0.19
AMPLITUDE = 10e-3
OFFSET = 1.5e9

FC = 3.5e9
STEPS = model.steps_for(DUTY)


def deck_terms(fc, **changes):
    values = dict(r_on=R_ON_IN, r1=R1, c1=C1, r2=R2, c2=C2, c_in=C_IN, c_out=C_OUT, duty=DUTY)
    terms = model.ideal_terms(fc, **(values | changes))
    law = model.Switch(beta=1 / R_ON_OUT, vt=0.6, alpha=0.0)
    return replace(terms, paths=tuple(replace(path, switch_out=law) for path in terms.paths))


# Ideal deck against the model

def simulate_ideal_deck(folder, fc):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck, count = re.subn(r"^\.param fc=\S+$", f".param fc={fc:.6g}",
                          (CASES / "ideal_npath.sp").read_text(), flags=re.M)
    assert count == 1
    (folder / "ideal_npath.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "ideal_npath.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    # the record holds only the settled window
    record = read_wrdata(folder / "ideal_npath.dat", ["v(out)"], min_stop=16e-9)
    assert record["time"][0] >= 10e-9
    tones = [fc, fc - OFFSET, fc + OFFSET]
    phasors, residual = fit_tones(record["time"], record["v(out)"], fit_frequencies(fc, tones))
    centre, lower, upper = np.abs(phasors[:3])
    assert residual < 0.1 * centre
    return {
        "gain_db": db(2 * centre / AMPLITUDE),
        "reject_lo_db": db(centre) - db(lower),
        "reject_hi_db": db(centre) - db(upper),
    }


@pytest.mark.parametrize("fc", [2.5e9, 3.5e9, 4.5e9])
def test_model_reproduces_ideal_deck(tmp_path, fc):
    deck = simulate_ideal_deck(tmp_path, fc)
    figures = model.centre_figures(model.periodic_system(deck_terms(fc), STEPS))
    assert figures["gain_db"] == pytest.approx(deck["gain_db"], abs=0.5)
    assert figures["reject_lo_db"] == pytest.approx(deck["reject_lo_db"], abs=1.0)
    assert figures["reject_hi_db"] == pytest.approx(deck["reject_hi_db"], abs=1.0)


# Harmonic weights

@pytest.mark.parametrize("duty", [0.19, 0.25])
def test_harmonic_weights_of_rectangular_pulse(duty):
    weights = model.harmonic_weights(deck_terms(FC, duty=duty))
    assert weights == pytest.approx(np.sinc(np.arange(5) * duty) ** 2, rel=1e-4, abs=1e-9)


# Band against C2

def test_band_of_single_capacitor_scales_as_inverse_c2():
    widths = {}
    for scale in (0.5, 1.0, 2.0):
        terms = model.ideal_terms(FC, R_ON_IN, R1, 1e-15, 2.0, scale * C2, 1e-15, 1e-15, duty=DUTY)
        widths[scale] = model.band(model.periodic_system(terms, STEPS))["bw_ghz"]
    assert widths[2.0] / widths[1.0] == pytest.approx(0.5, rel=0.05)
    assert widths[0.5] / widths[1.0] == pytest.approx(2.0, rel=0.05)

    # A capacitor on the source for a fraction D of each period charges as through R / D,
    # so the band is D / (pi R C), which is 1 / (pi N R C) at D = 1/N.
    resistance = R_SOURCE + R_ON_IN + R1
    assert widths[1.0] * 1e9 == pytest.approx(DUTY / (np.pi * resistance * C2), rel=0.05)


def ladder_band(resistance, c1, r2, c2):
    """Twice the -3 dB frequency of R into C1, then R2 into C2, from |1 + a s + b s^2|^2 = 2."""
    a = resistance * (c1 + c2) + r2 * c2
    b = resistance * r2 * c1 * c2
    omega_squared = (2 * b - a * a + np.sqrt((a * a - 2 * b) ** 2 + 4 * b * b)) / (2 * b * b)
    return np.sqrt(omega_squared) / np.pi


def test_band_of_ladder_against_c2():
    widths = {scale: model.band(model.periodic_system(deck_terms(FC, c2=scale * C2), STEPS))["bw_ghz"]
              for scale in (0.5, 1.0, 2.0)}

    # Checked against each path's baseband equivalent, the ladder driven through
    # (Rs + Ron + R1) / D. The absolute band also carries the output node's charge
    # sharing, which the ladder lacks, so only the ratios are compared.
    resistance = (R_SOURCE + R_ON_IN + R1) / DUTY
    equivalent = {scale: ladder_band(resistance, C1, R2, scale * C2) for scale in (0.5, 1.0, 2.0)}
    assert widths[2.0] / widths[1.0] == pytest.approx(equivalent[2.0] / equivalent[1.0], rel=0.02)
    assert widths[0.5] / widths[1.0] == pytest.approx(equivalent[0.5] / equivalent[1.0], rel=0.02)
    assert widths[2.0] < 0.6 * widths[1.0] and widths[0.5] > 1.6 * widths[1.0]


# Simple limits

def test_gain_far_below_fc_is_six_db():
    # every capacitor charges to the source voltage, twice the reference
    system = model.periodic_system(deck_terms(FC), STEPS)
    assert model.gain_db(model.transfer(system, [1e6]))[0] == pytest.approx(db(2.0), abs=0.01)


def test_matched_paths_fold_only_by_five():
    # the bank repeats every fifth of a period, so only n = 0 survives in -4..4
    system = model.periodic_system(deck_terms(FC), STEPS)
    responses = np.abs(model.harmonic_responses(system, [FC, FC - OFFSET, FC + OFFSET]))
    others = [row for n, row in zip(model.HARMONICS, responses) if n != 0]
    assert np.max(others) < 1e-9 * responses[list(model.HARMONICS).index(0)].min()


def test_passbands_follow_harmonic_weights():
    # With D = 1/5 and capacitors that hold over a period, path k settles to the
    # source's mean over its window and the output steps through the paths, so
    # the passband at l fc over the one at DC is |c_l / c_0|^2 (l = 1..4). The
    # small input and output nodes keep charge sharing out of it.
    terms = model.ideal_terms(FC, 10.0, R1, 5e-15, 1.0, 100e-12, 1e-15, 1e-15, duty=0.2)
    system = model.periodic_system(terms, model.steps_for(0.2))
    values = np.abs(model.transfer(system, [1e5] + [l * FC for l in range(1, 5)]))
    assert values[0] == pytest.approx(1.0, rel=1e-3)
    assert db(values[1:] / values[0]) == pytest.approx(db(model.harmonic_weights(terms)[1:]), abs=0.1)


# Terms that make no model

def first_path(terms, **changes):
    return replace(terms, paths=(replace(terms.paths[0], **changes),) + terms.paths[1:])


@pytest.mark.parametrize("change, message", [
    (lambda terms: replace(terms, paths=terms.paths[:4], pulses=terms.pulses[:4]), "4 paths"),
    (lambda terms: replace(terms, pulses=terms.pulses[:4]), "4 pulses"),
    (lambda terms: first_path(terms, c2=-1e-12), "negative"),
    (lambda terms: first_path(terms, c1=0.0), "positive capacitance"),
    (lambda terms: replace(terms, c_in=0.0), "positive"),
    (lambda terms: replace(terms, fc=float("nan")), "not finite"),
])
def test_terms_without_model(change, message):
    with pytest.raises(model.ModelError, match=message):
        model.periodic_system(change(deck_terms(FC)), STEPS)


def test_switch_that_never_conducts():
    terms = deck_terms(FC)
    law = model.Switch(beta=1 / R_ON_IN, vt=2.0, alpha=0.0)
    with pytest.raises(model.ModelError, match="never conducts"):
        model.harmonic_weights(first_path(terms, switch_in=law))


@pytest.mark.parametrize("change", [
    lambda terms: first_path(terms, r2=0.0),
    lambda terms: replace(terms, r_source=0.0),
])
def test_zero_resistance_without_model(change):
    with pytest.raises(model.ModelError):
        model.periodic_system(change(deck_terms(FC)), STEPS)


# Limits of the terms and the pulse grid

def test_fast_modes_give_finite_figures():
    # 1 mohm switches on the small nodes make modes far faster than a step
    law = model.Switch(beta=1e3, vt=0.6, alpha=0.0)
    terms = deck_terms(FC)
    paths = tuple(replace(path, switch_in=law, switch_out=law) for path in terms.paths)
    with np.errstate(divide="raise", invalid="raise", over="raise"):
        figures = model.centre_figures(model.periodic_system(replace(terms, paths=paths), STEPS))
    assert np.isfinite(list(figures.values())).all()


def test_ideal_terms_phase_starts_at_its_fifth():
    terms = deck_terms(FC)
    period = terms.period
    for k, pulse in enumerate(terms.pulses):
        assert pulse.centre - pulse.width / 2 == pytest.approx(k * period / model.PHASES, abs=1e-3 * period)
