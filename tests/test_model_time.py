import os

# numpy's BLAS reads its thread count once, when loaded, and otherwise spins on every core
os.environ.setdefault("OMP_NUM_THREADS", "1")

from dataclasses import replace

import numpy as np
import pytest

from npath import model
from npath.measure import fit_tones

FC = 3.5e9
DUTY = 0.19
STEPS = model.steps_for(DUTY)
PERIODS = 60

TERMS = model.ideal_terms(FC, r_on=60, r1=17, c1=0.4e-12, r2=235, c2=1.03e-12, c_in=20e-15, c_out=100e-15,
                          duty=DUTY)


def moved_pulse(terms, phase=2, shift=0.05):
    pulses = list(terms.pulses)
    pulses[phase] = replace(pulses[phase], centre=pulses[phase].centre + shift * terms.period)
    return replace(terms, pulses=tuple(pulses))


def settled_phasors(system, source, freqs):
    times, out = model.simulate(system, source, PERIODS)
    settled = times >= times[-1] / 2
    return fit_tones(times[settled], out[settled], freqs)[0]


# Time steps against the harmonic responses

def test_simulate_starts_from_rest():
    system = model.periodic_system(TERMS, STEPS)
    times, out = model.simulate(system, lambda time: np.ones(time.size), 2)
    assert times.size == out.size == 2 * STEPS + 1
    assert times[0] == 0.0 and out[0] == 0.0
    assert times[-1] == pytest.approx(2 / FC, rel=1e-12)


@pytest.mark.parametrize("offset", [0.1e9, -0.15e9])
def test_simulate_settles_to_transfer(offset):
    system = model.periodic_system(TERMS, STEPS)
    frequency = FC + offset
    image = 2 * FC - frequency
    # matched paths pass only n = 0, 5, 10 ... of each half of the input
    freqs = [frequency, image] + [k * FC + sign * frequency for k in (5, 10) for sign in (-1, 1)]
    phasors = settled_phasors(system, lambda time: np.cos(2 * np.pi * frequency * time), freqs)
    expected = model.transfer(system, [frequency])[0]
    assert abs(phasors[0] - expected) < 0.01 * abs(expected)
    assert abs(phasors[1]) < 0.01 * abs(expected)


# Image of a tone at fc

def test_image_of_matched_paths():
    figures = model.image(model.periodic_system(TERMS, STEPS))
    assert figures["image_db"] < -60
    assert figures["gain_phase_min_db"] == pytest.approx(figures["gain_phase_max_db"], abs=1e-3)


def test_image_of_moved_pulse():
    system = model.periodic_system(TERMS, STEPS)
    moved = model.periodic_system(moved_pulse(TERMS), STEPS)
    matched, figures = model.image(system), model.image(moved)
    assert figures["image_db"] > -40
    assert figures["image_db"] > matched["image_db"] + 40

    centre = model.gain_db(model.transfer(moved, [FC]))[0]
    assert figures["gain_phase_min_db"] < centre - 0.5
    assert figures["gain_phase_max_db"] > centre + 0.5


@pytest.mark.parametrize("phase", [0.0, 1.1])
def test_image_in_time(phase):
    # A cos(wt + phi) at fc comes out as A (Y0 e^jphi + Y2 e^-jphi), Y2 from -fc through n = 2
    system = model.periodic_system(moved_pulse(TERMS), STEPS)
    freqs = [k * FC for k in range(1, 13)]
    phasors = settled_phasors(system, lambda time: np.cos(2 * np.pi * FC * time + phase), freqs)
    centre = model.transfer(system, [FC])[0]
    folded = model.harmonic_responses(system, [-FC], harmonics=[2])[0][0]
    expected = centre * np.exp(1j * phase) + folded * np.exp(-1j * phase)
    assert abs(phasors[0] - expected) < 0.01 * abs(centre)


# Error budget

def test_error_budget_of_matched_terms():
    base, budget = model.error_budget(TERMS)
    assert set(budget) == set(model.IDEALISED)
    assert base == pytest.approx(model.centre_figures(model.periodic_system(TERMS)), abs=1e-9)
    for name, entry in budget.items():
        assert set(entry) == {"gain_db", "reject_db"}
        assert np.isfinite(list(entry.values())).all(), name
    for name in ("skew", "path mismatch"):
        assert budget[name]["gain_db"] == pytest.approx(0.0, abs=1e-6)
        assert budget[name]["reject_db"] == pytest.approx(0.0, abs=1e-6)

    # the 100 fF output node costs gain against 1 fF
    assert budget["output node"]["gain_db"] < -1.0


def test_error_budget_of_moved_pulse():
    _, budget = model.error_budget(moved_pulse(TERMS))
    assert budget["skew"]["gain_db"] < -0.1
    assert budget["path mismatch"]["gain_db"] == pytest.approx(0.0, abs=1e-6)


def test_error_budget_of_mismatched_path():
    paths = (replace(TERMS.paths[0], c2=1.2 * TERMS.paths[0].c2),) + TERMS.paths[1:]
    _, budget = model.error_budget(replace(TERMS, paths=paths))
    assert abs(budget["path mismatch"]["gain_db"]) > 1e-3
    assert budget["skew"]["gain_db"] == pytest.approx(0.0, abs=1e-6)


# Tuning

@pytest.mark.parametrize("volts, freqs, expected", [
    ((0.7, 0.95, 1.2), (3.9e9, 3.5e9, 3.3e9), 100 * (3.9 - 3.3) / 3.5),
    ((1.2, 0.7, 0.95), (3.3e9, 3.9e9, 3.5e9), 100 * (3.9 - 3.3) / 3.5),
    # signed, as (f(0.7 V) - f(1.2 V)) / f(0.95 V)
    ((0.7, 0.95, 1.2), (3.3e9, 3.5e9, 3.9e9), -100 * (3.9 - 3.3) / 3.5),
])
def test_tuning_span(volts, freqs, expected):
    terms = replace(TERMS, tune_v=volts, tune_hz=freqs)
    assert model.tuning_span_pct(terms) == pytest.approx(expected, abs=0.1)


def test_tuning_law_needs_three_voltages():
    with pytest.raises(model.ModelError, match="three tune voltages"):
        model.tuning_span_pct(replace(TERMS, tune_v=(0.7, 1.2), tune_hz=(3.9e9, 3.3e9)))
