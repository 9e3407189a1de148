"""-3 dB band and group delay from the nine-tone bench."""

import os
import sys
from pathlib import Path

import numpy as np

from npath.measure import MeasurementError, db, fit_tones, half_difference, read_wrdata
from npath.post_filter import STEP, fit_frequencies, read_tones

KEYS = ("fc_hz", "amplitude_v", "t_fit_s", "offsets_hz")


def band_edge(offsets, gains_db, peak_db, side):
    """Offset where the gain first falls 3 dB under the peak, going outwards on one side."""
    order = np.argsort(offsets)
    offsets, gains_db = np.asarray(offsets)[order], np.asarray(gains_db)[order]
    top = int(np.argmax(gains_db))
    indices = range(top, offsets.size) if side > 0 else range(top, -1, -1)
    previous = None
    for index in indices:
        if gains_db[index] < peak_db - 3:
            if previous is None:
                break
            x0, x1 = offsets[previous], offsets[index]
            y0, y1 = gains_db[previous], gains_db[index]
            return x0 + (peak_db - 3 - y0) * (x1 - x0) / (y1 - y0)
        previous = index
    raise MeasurementError(f"the gain does not fall 3 dB on the {'upper' if side > 0 else 'lower'} side")


def measure(folder):
    folder = Path(folder)
    tones = read_tones(folder / "tones.txt", KEYS)
    offsets = np.atleast_1d(np.asarray(tones["offsets_hz"], dtype=float))
    if offsets.size < 5:
        raise MeasurementError(f"only {offsets.size} tone offsets, at least five are needed")
    if not np.any(offsets == 0):
        raise MeasurementError("no tone at the centre")
    fc = tones["fc_hz"]
    pos = read_wrdata(folder / "pos.dat", ["v(out)"], min_stop=tones["t_fit_s"] + 10e-9)
    neg = read_wrdata(folder / "neg.dat", ["v(out)"], min_stop=tones["t_fit_s"] + 10e-9)

    time, out = half_difference((pos["time"], pos["v(out)"]), (neg["time"], neg["v(out)"]), STEP)
    settled = time >= tones["t_fit_s"]
    frequencies = fc + offsets
    phasors, _ = fit_tones(time[settled], out[settled], fit_frequencies(fc, frequencies))

    # Each source is sin(2 pi f t), the phasor -j, and the gain is against half
    # the open-circuit voltage.
    gains = 2 * phasors[:offsets.size] / (-1j * tones["amplitude_v"])
    gains_db = db(np.abs(gains))
    peak_db = gains_db.max()
    lower = band_edge(offsets, gains_db, peak_db, -1)
    upper = band_edge(offsets, gains_db, peak_db, +1)

    # Group delay between neighbouring tones inside the band
    order = np.argsort(offsets)
    phase = np.unwrap(np.angle(gains[order]))
    delays = -np.diff(phase) / (2 * np.pi * np.diff(offsets[order]))
    middles = (offsets[order][1:] + offsets[order][:-1]) / 2
    inside = (middles > lower) & (middles < upper)
    if inside.sum() < 2:
        raise MeasurementError("fewer than two tone pairs inside the -3 dB band")
    centre = np.argmin(np.abs(middles))

    figures = {
        "gain_db": gains_db[offsets == 0][0],
        "peak_db": peak_db,
        "bw_lo_ghz": lower / 1e9,
        "bw_hi_ghz": upper / 1e9,
        "bw_ghz": (upper - lower) / 1e9,
        "gd_centre_ps": delays[centre] * 1e12,
        "gd_variation_ps": (delays[inside].max() - delays[inside].min()) * 1e12,
    }
    for offset, gain in zip(offsets[order], gains_db[order]):
        figures[f"gain_{offset / 1e6:+.0f}mhz_db".replace("+", "p").replace("-", "m")] = gain
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite ({value})")
    return {name: float(value) for name, value in figures.items()}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set")
        figures = measure(folder)
    except MeasurementError as error:
        print(f"post_bandwidth: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
