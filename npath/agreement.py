"""Agreement bench: the model's centre gain against the whole extracted circuit's at the same corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

from npath import model
from npath.blocks import run_deck, signoff_environment, write_deck
from npath.measure import MeasurementError, db, fit_tones, half_difference, read_wrdata
from npath.model_bench import corner_value, fitted_system, print_figures
from npath.post_filter import STEP, fit_frequencies, read_tones

TONE_V = 33.3e-3
T_FIT = 5.5e-9
WINDOW = 3e-9

# sine, minus sine and cosine, each (polarity, delay in periods)
RUNS = {"pos": (1, 0.0), "neg": (-1, 0.0), "quad": (1, 0.75)}

# cap_cmim sides of the two loads of the output-node check, about 100 fF and 10 fF
LOADS = {"load100": "8.1u", "load10": "2.4u"}


def circuit_gain(folder):
    """Centre gain against half the open-circuit voltage, from the sine pair and the cosine run.

    A tone A cos(wt + phi) at fc gives the output phasor A (Y0 e^jphi + Y2 e^-jphi),
    Y2 being the image at -fc through the second clock harmonic. The sine
    pair's half difference gives A (-j Y0 + j Y2), the cosine run less the
    pair's mean gives A (Y0 + Y2), and so Y0 = (cosine + j sine) / 2A.
    Returns fc, the gain |2 Y0| and the gain of the sine alone, in dB."""
    folder = Path(folder)
    tones = read_tones(folder / "tones.txt", ("fc_hz", "amplitude_v", "t_fit_s"))
    stop = tones["t_fit_s"] + WINDOW
    records = {name: read_wrdata(folder / f"{name}.dat", ["v(out)"], min_stop=stop) for name in ("pos", "neg", "quad")}
    pos, neg, quad = ((records[name]["time"], records[name]["v(out)"]) for name in ("pos", "neg", "quad"))
    time, sine = half_difference(pos, neg, STEP)
    _, mean = half_difference(pos, (neg[0], -neg[1]), STEP)
    quad_time, quad_values = quad
    cosine = np.interp(time, quad_time, quad_values) - mean

    settled = time >= tones["t_fit_s"]
    fc = tones["fc_hz"]
    freqs = fit_frequencies(fc, [fc])
    sine_phasor = fit_tones(time[settled], sine[settled], freqs)[0][0]
    cosine_phasor = fit_tones(time[settled], cosine[settled], freqs)[0][0]
    amplitude = tones["amplitude_v"]
    y0 = (cosine_phasor + 1j * sine_phasor) / (2 * amplitude)
    gain = float(db(2 * abs(y0)))
    gain_sine = float(db(2 * abs(sine_phasor) / amplitude))
    for name, value in (("gain", gain), ("sine gain", gain_sine)):
        if not np.isfinite(value):
            raise MeasurementError(f"circuit {name} is not finite ({value})")
    return fc, gain, gain_sine


def run_circuit(folder, header, netlist, name="agreement", load_side=None):
    """The ring's frequency, then the three tone runs, each an ngspice run of its own."""
    run_folder = Path(folder) / name
    run_folder.mkdir(exist_ok=True)
    load = {"load_side": load_side} if load_side else {}
    ring = run_folder / "ring"
    ring.mkdir(exist_ok=True)
    run_deck(write_deck("agreement", ring, header, netlist, load), ["ring.txt"])
    fc = read_tones(ring / "ring.txt", ("fc_hz",))["fc_hz"]
    for run, (polarity, delay) in RUNS.items():
        tone = run_folder / run
        tone.mkdir(exist_ok=True)
        params = dict(load, tone=f"{TONE_V:g}", polarity=str(polarity), delay=f"{delay / fc:.6g}", fc=f"{fc:.6g}")
        run_deck(write_deck("agreement", tone, header, netlist, params), ["run.dat"])
        (tone / "run.dat").replace(run_folder / f"{run}.dat")
    (run_folder / "tones.txt").write_text(f"fc_hz {fc:.6g}\namplitude_v {TONE_V:g}\nt_fit_s {T_FIT:g}\n")
    return circuit_gain(run_folder)


def agreement(folder, header, netlist, vdd):
    _, terms, system = fitted_system(folder, header, netlist, vdd)
    gain_model = model.centre_figures(system)["gain_db"]
    fc, gain, gain_sine = run_circuit(folder, header, netlist)
    return {
        "fc_model_ghz": terms.fc / 1e9,
        "fc_circuit_ghz": fc / 1e9,
        "gain_model_db": gain_model,
        "gain_circuit_db": gain,
        "gain_circuit_sine_db": gain_sine,
        "image_model_db": model.image(system)["image_db"],
        "delta_db": abs(gain_model - gain),
    }


def output_node(folder, header, netlist, vdd):
    """Centre gain at 100 fF less that at 10 fF of load, whole circuit and model."""
    figures = {}
    for name, side in LOADS.items():
        block_folder = Path(folder) / f"blocks_{name}"
        block_folder.mkdir(exist_ok=True)
        _, terms, system = fitted_system(block_folder, header, netlist, vdd, load_side=side)
        centre = model.centre_figures(system)
        fc, gain, _ = run_circuit(folder, header, netlist, name=f"circuit_{name}", load_side=side)
        figures[f"cout_{name}_ff"] = terms.c_out * 1e15
        figures[f"gain_model_{name}_db"] = centre["gain_db"]
        figures[f"gain_circuit_{name}_db"] = gain
    figures["drop_model_db"] = figures["gain_model_load10_db"] - figures["gain_model_load100_db"]
    figures["drop_circuit_db"] = figures["gain_circuit_load10_db"] - figures["gain_circuit_load100_db"]
    figures["drop_error_db"] = abs(figures["drop_model_db"] - figures["drop_circuit_db"])
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output-node", action="store_true",
                        help="the 100 fF against 10 fF load check instead of the agreement")
    arguments = parser.parse_args()
    try:
        folder, header, netlist = signoff_environment()
        vdd = corner_value("SIGNOFF_VDD")
        if arguments.output_node:
            figures = output_node(folder, header, netlist, vdd)
        else:
            figures = agreement(folder, header, netlist, vdd)
        print_figures(figures)
    except (MeasurementError, model.ModelError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
