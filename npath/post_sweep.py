"""Gain and phase of the whole filter from 1 to 10 GHz, from the sweep bench's sign pairs."""

import os
import sys
from pathlib import Path

import numpy as np

from npath.measure import MeasurementError, db, fit_tones, half_difference, read_wrdata
from npath.post_filter import STEP, fit_frequencies, read_tones

KEYS = ("fc_hz", "amplitude_v", "t_fit_s", "t_stop_s", "pairs")


def read_plan(path):
    """The tone file, with each pair's frequencies as an array under tones{k}_hz."""
    plan = read_tones(path, KEYS)
    pairs = plan["pairs"]
    if not isinstance(pairs, float) or pairs != int(pairs) or pairs < 1:
        raise MeasurementError(f"{path}: pairs must be one positive whole number, got {pairs}")
    plan["pairs"] = int(pairs)

    missing = [f"tones{pair}_hz" for pair in range(1, plan["pairs"] + 1) if f"tones{pair}_hz" not in plan]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    for pair in range(1, plan["pairs"] + 1):
        tones = np.atleast_1d(np.asarray(plan[f"tones{pair}_hz"], dtype=float))
        if not (tones > 0).all():
            raise MeasurementError(f"{path}: tones{pair}_hz holds a frequency that is not positive")
        plan[f"tones{pair}_hz"] = tones
    if not plan["t_stop_s"] > plan["t_fit_s"]:
        raise MeasurementError(f"{path}: t_stop_s is not after t_fit_s")
    return plan


def on_harmonic(frequency, fc):
    return abs(frequency / fc - round(frequency / fc)) < 1e-9


def columns(fc, tones):
    """Every frequency of the joint fit, the tones first, with the clock's first harmonic."""
    return fit_frequencies(fc, list(tones)) + [fc]


def check_columns(fc, tones, window):
    """Fail if a tone is closer than one bin of the window to any other column of the fit."""
    # A tone exactly on a clock harmonic is that harmonic's column, and its own
    # products are the other harmonics, so those are not counted against it.
    # That holds for one such tone in a pair only.
    harmonics = [frequency for frequency in tones if on_harmonic(frequency, fc)]
    if len(harmonics) > 1:
        raise MeasurementError(
            f"the tones at {' and '.join(f'{f / 1e9:.4f}' for f in harmonics)} GHz "
            "are both on clock harmonics, whose columns are shared")

    freqs = np.array(columns(fc, tones) + [0.0])
    for index, frequency in enumerate(tones):
        others = np.delete(freqs, index)
        if on_harmonic(frequency, fc):
            others = others[[not on_harmonic(other, fc) for other in others]]
        nearest = others[np.argmin(np.abs(others - frequency))]
        if abs(nearest - frequency) < 1 / window:
            raise MeasurementError(
                f"the tone at {frequency / 1e9:.4f} GHz is {abs(nearest - frequency) / 1e6:.0f} MHz "
                f"from the fit column at {nearest / 1e9:.4f} GHz, under the "
                f"{1 / window / 1e6:.0f} MHz that the fit window resolves")


def pair_gains(plan, pos, neg, tones):
    """Complex gain of each tone against half its open-circuit amplitude."""
    time, out = half_difference((pos["time"], pos["v(out)"]), (neg["time"], neg["v(out)"]), STEP)
    settled = time >= plan["t_fit_s"]
    phasors, _ = fit_tones(time[settled], out[settled], columns(plan["fc_hz"], tones))

    # Each source is sin(2 pi f t), the phasor -j
    return 2 * phasors[:tones.size] / (-1j * plan["amplitude_v"])


def measure(folder):
    """Tone frequencies (Hz) and complex gains in frequency order, and fc (Hz)."""
    folder = Path(folder)
    plan = read_plan(folder / "tones.txt")
    fc = plan["fc_hz"]
    window = plan["t_stop_s"] - plan["t_fit_s"]

    frequencies = []
    gains = []
    for pair in range(1, plan["pairs"] + 1):
        tones = plan[f"tones{pair}_hz"]
        try:
            check_columns(fc, tones, window)
        except MeasurementError as error:
            raise MeasurementError(f"pair {pair}: {error}") from None
        pos = read_wrdata(folder / f"pos{pair}.dat", ["v(out)"], min_stop=plan["t_stop_s"])
        neg = read_wrdata(folder / f"neg{pair}.dat", ["v(out)"], min_stop=plan["t_stop_s"])
        frequencies.append(tones)
        gains.append(pair_gains(plan, pos, neg, tones))

    frequencies = np.concatenate(frequencies)
    gains = np.concatenate(gains)
    if not np.isfinite(gains).all():
        bad = frequencies[~np.isfinite(gains)][0]
        raise MeasurementError(f"the gain at {bad / 1e9:.4f} GHz is not finite")
    order = np.argsort(frequencies)
    return frequencies[order], gains[order], fc


def write_csv(path, frequencies, gains):
    lines = ["frequency_hz,gain_db,phase_deg"]
    for frequency, gain in zip(frequencies, gains):
        lines.append(f"{frequency:.6g},{db(gain):.4f},{np.degrees(np.angle(gain)):.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set")
        frequencies, gains, fc = measure(folder)
        write_csv(Path(folder) / "sweep.csv", frequencies, gains)
    except (MeasurementError, OSError) as error:
        print(f"post_sweep: {error}", file=sys.stderr)
        return 1
    print(f"fc_ghz = {fc / 1e9:.6g}")
    for index, (frequency, gain) in enumerate(zip(frequencies, gains), start=1):
        print(f"f{index}_ghz = {frequency / 1e9:.6g}")
        print(f"gain{index}_db = {db(gain):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
