"""Filter figures from the two-run tone bench."""

import os
import sys
from pathlib import Path

import numpy as np

from npath.measure import (
    MeasurementError,
    crossings,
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

TONE_KEYS = ("fc_hz", "f_lo_hz", "f_hi_hz", "amplitude_v", "t_enable_s", "t_fit_s", "vdd")
GATES = [f"v(xdut.xcore.p{phase})" for phase in range(1, 6)]
COLUMNS = ["v(out)", "v(en)"] + GATES + ["i(vdd)"]

# The filter is tuned through its own source, whose level and current are in
# its records. The locked filter's DAC runs from vdd, so it has neither.
TUNE_KEYS = ("vtune",)
TUNE_COLUMNS = ["i(vtune)"]

STEP = 1e-12
WINDOW = 1.0e-9
HOP = 25e-12


def read_tones(path, keys=TONE_KEYS):
    """A 'key value...' file, each key once; every name in keys must be there."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None

    values = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise MeasurementError(f"{path}: line {number} is not 'key value'")
        key, texts = fields[0], fields[1:]
        if key in values:
            raise MeasurementError(f"{path}: key {key} given twice")
        try:
            numbers = [float(text) for text in texts]
        except ValueError:
            raise MeasurementError(f"{path}: {key} has an unparsable value {' '.join(texts)!r}") from None
        values[key] = numbers[0] if len(numbers) == 1 else numbers

    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return values


def fit_frequencies(fc, tones):
    """The tones first, in their order, then the clock harmonics and every tone's mixing products."""
    freqs = list(tones)
    freqs += [m * fc for m in range(2, 6)]
    for tone in tones:
        for m in range(-5, 6):
            product = abs(tone + m * fc)
            if m != 0 and product > 0:
                freqs.append(product)
    return freqs


def read_runs(folder, tune_source=True, gates=GATES):
    folder = Path(folder)
    tones = read_tones(folder / "tones.txt", TONE_KEYS + (TUNE_KEYS if tune_source else ()))
    stop = tones["t_fit_s"] + WINDOW
    columns = ["v(out)", "v(en)"] + list(gates) + ["i(vdd)"] + (TUNE_COLUMNS if tune_source else [])
    pos = read_wrdata(folder / "pos.dat", columns, min_stop=stop)
    neg = read_wrdata(folder / "neg.dat", columns, min_stop=stop)
    return tones, pos, neg


def output_envelope(tones, pos, neg):
    """Half difference of the sign pair and the centre tone's sliding-window amplitude."""
    freqs = fit_frequencies(tones["fc_hz"], [tones[key] for key in ("fc_hz", "f_lo_hz", "f_hi_hz")])
    time, out = half_difference((pos["time"], pos["v(out)"]), (neg["time"], neg["v(out)"]), STEP)

    # The window must hold more than a period of the lower tone, which at a slow
    # corner is under 1 GHz.
    window = max(WINDOW, 1.25 / tones["f_lo_hz"])
    ends, amplitudes = envelope(time, out, freqs, 0, window, HOP)
    return time, out, ends, amplitudes


def measure(folder, tune_source=True, gates=GATES):
    """gates names the five switch-gate columns, which depend on the
    hierarchy above the core."""
    tones, pos, neg = read_runs(folder, tune_source, gates)
    vdd = tones["vdd"]
    t_fit = tones["t_fit_s"]
    freqs = fit_frequencies(tones["fc_hz"], [tones[key] for key in ("fc_hz", "f_lo_hz", "f_hi_hz")])

    # Enable edge
    enables = crossings(pos["time"], pos["v(en)"], vdd / 2, "rise")
    enables = enables[enables >= tones["t_enable_s"]]
    if not enables.size:
        raise MeasurementError("v(en) never rises through vdd/2")
    t_enable = enables[0]

    # Tones from the half difference, which cancels what the two runs share
    time, out, ends, amplitudes = output_envelope(tones, pos, neg)
    settled = time >= t_fit
    phasors, _ = fit_tones(time[settled], out[settled], freqs)
    centre, lower, upper = np.abs(phasors[:3])

    figures = {}
    unmeasured = {}
    figures["gain_db"] = db(2 * centre / tones["amplitude_v"])
    figures["loss_db"] = -figures["gain_db"]
    figures["reject_lo_db"] = db(centre) - db(lower)
    figures["reject_hi_db"] = db(centre) - db(upper)
    figures["reject_db"] = min(figures["reject_lo_db"], figures["reject_hi_db"])

    # Enable settling and ring start-up are judged on their own: a record in
    # which either cannot be decided still gives the other figures, and the
    # undecided one is named on stderr and not printed.
    try:
        figures["settle_ns"] = settling_time(ends, amplitudes, centre, t_enable) * 1e9
    except MeasurementError as error:
        unmeasured["settle_ns"] = str(error)

    try:
        pulse_ends = [first_full_pulse_end(pos["time"], pos[gate], t_enable, vdd) for gate in gates]
        figures["start_ns"] = (max(pulse_ends) - t_enable) * 1e9
    except MeasurementError as error:
        unmeasured["start_ns"] = str(error)

    # Supply power
    powers = [
        supply_power_mw(run["time"], run["i(vdd)"], vdd, run["i(vtune)"] if tune_source else 0.0,
                        tones["vtune"] if tune_source else 0.0, t_fit, run["time"][-1])
        for run in (pos, neg)
    ]
    figures["power_mw"] = sum(powers) / 2

    # Gate timing and shape
    gate_waves = [pos[gate] for gate in gates]
    figures.update(pulse_timing(pos["time"], gate_waves, vdd, t_fit))
    shapes = gate_shapes(pos["time"], gate_waves, vdd, t_fit)
    figures["width_low_ps"] = max(shape["width_low_ps"] for shape in shapes)
    figures["swing_v"] = min(shape["peak_v"] for shape in shapes)
    for phase, shape in enumerate(shapes, start=1):
        figures[f"peak{phase}_v"] = shape["peak_v"]
        figures[f"width_low{phase}_ps"] = shape["width_low_ps"]
        figures[f"width_half{phase}_ps"] = shape["width_half_ps"]

    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite ({value})")
    return {name: float(value) for name, value in figures.items()}, unmeasured


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set")
        figures, unmeasured = measure(folder)
    except MeasurementError as error:
        print(f"post_filter: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, reason in unmeasured.items():
        print(f"post_filter: {name} not measured: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
