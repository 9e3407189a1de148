"""Plots of one filter bench run for the documents: python3 -m npath.plots RUN_FOLDER OUT_FOLDER."""

import sys
from pathlib import Path

import numpy as np

from npath.measure import MeasurementError
from npath.post_filter import GATES, output_envelope, read_runs

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SOURCE = "Written by npath/plots.py (make plots) from a filter bench run; do not edit."


def save(figure, path, title):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Title": title, "Software": SOURCE})
    plt.close(figure)


def netlist_source(folder):
    """'extracted' or 'schematic', from the header signoff writes over the core in cells.spice."""
    try:
        text = (Path(folder) / "cells.spice").read_text()
    except OSError as error:
        raise MeasurementError(f"{folder}: cannot read cells.spice ({error.strerror})") from None
    if "* npath_core, extracted" in text:
        return "extracted"
    if ".subckt npath_core " in text:
        return "schematic"
    raise MeasurementError(f"{folder}: cells.spice holds no npath_core")


def gates_plot(run, tones, path, corner, source):
    vdd = tones["vdd"]
    period = 1.0 / tones["fc_hz"]
    start = tones["t_fit_s"]
    shown = (run["time"] >= start) & (run["time"] <= start + 1.5 * period)

    figure, axes = plt.subplots(figsize=(7, 3.2))
    for phase, gate in enumerate(GATES, start=1):
        axes.plot((run["time"][shown] - start) * 1e12, run[gate][shown], label=f"p{phase}")
    axes.axhline(0.25, color="grey", linestyle=":", linewidth=1)
    axes.axhline(0.9 * vdd, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("switch gate (V)")
    axes.set_title(f"Switch gates, {source}, {corner}, fc {tones['fc_hz'] / 1e9:.3f} GHz")
    axes.legend(ncol=5, fontsize=8, loc="upper right")
    save(figure, path, "switch gates")


def settling_plot(pos, neg, tones, path, corner, source):
    time, out, ends, amplitudes = output_envelope(tones, pos, neg)
    gain = 20 * np.log10(np.maximum(2 * amplitudes / tones["amplitude_v"], 1e-6))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    upper.plot(time * 1e9, out * 1e3, linewidth=0.6)
    upper.set_ylabel("half difference (mV)")
    upper.set_title(f"Output after enable at 1 ns, {source}, {corner}")
    lower.plot(ends * 1e9, gain)
    lower.set_ylabel("centre gain (dB)")
    lower.set_xlabel("window end (ns)")
    lower.set_ylim(-20, 5)
    save(figure, path, "settling")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m npath.plots RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    folder, out = Path(argv[1]), Path(argv[2])
    corner = folder.name
    try:
        tones, pos, neg = read_runs(folder)
        source = netlist_source(folder)
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    gates_plot(pos, tones, out / f"gates_{corner}.png", corner, source)
    settling_plot(pos, neg, tones, out / f"settling_{corner}.png", corner, source)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
