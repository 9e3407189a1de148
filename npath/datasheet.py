"""Datasheet: doc/datasheet.rst and its plots, from the runs that 'make datasheet' makes."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from npath import mismatch, model
from npath.measure import MeasurementError, printed_figures
from npath.model_bench import terms_from_record

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# Runs behind the datasheet, each with the command that makes it
RUNS = {
    "main": ("build/signoff/npath", "signoff run signoff/npath.toml"),
    "sweep": ("build/signoff/sweep_tt/spec/sweep/tt", "make sweep CORNER=tt"),
    "bandwidth": ("build/signoff/bandwidth_tt/spec/bandwidth/tt", "make bandwidth CORNER=tt"),
    "power": ("build/signoff/power_tt/spec/power/tt", "make power CORNER=tt"),
    "output_node": ("build/signoff/output_node_tt/spec/output_node/tt", "make output-node CORNER=tt"),
    "model_mismatch": ("build/model_mismatch.json", "make model-mismatch"),
}


# Reading the runs

def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{where}: missing {', '.join(missing)}")
    return figures


def read_values(path):
    """signoff's spec/values.csv: row, where, value, unit, netlist."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise MeasurementError(f"{path}: not a values table")
    return rows


def read_rows(root):
    """The specification's rows and the project's, with their limits, in file order."""
    rows = []
    for name in ("signoff/npath.limits.toml", "signoff/npath.toml"):
        with open(Path(root) / name, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def corner_terms(main):
    terms = {}
    for corner in CORNERS:
        path = Path(main) / "spec" / "model" / corner / "terms.json"
        try:
            terms[corner] = terms_from_record(json.loads(path.read_text()))
        except OSError:
            raise MeasurementError(f"{path}: no model terms; run {RUNS['main'][1]}") from None
    return terms


def read_mismatch(path):
    """The model's figures over its mismatch samples, as npath.mismatch wrote them."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError:
        raise MeasurementError(f"{path}: no mismatch record; run {RUNS['model_mismatch'][1]}") from None
    except json.JSONDecodeError:
        raise MeasurementError(f"{path}: not a mismatch record") from None
    try:
        count = len(record["samples"])
        for name in mismatch.FIGURES:
            entry = record["statistics"][name]
            if not all(np.isfinite(entry[key]) for key in ("mean", "spread", "std", "worst")):
                raise MeasurementError(f"{path}: {name} is not finite")
            if not all(np.isfinite(sample[name]) for sample in record["samples"]):
                raise MeasurementError(f"{path}: a sample's {name} is not finite")
    except (KeyError, TypeError):
        raise MeasurementError(f"{path}: not a mismatch record") from None
    if count < 2:
        raise MeasurementError(f"{path}: {count} samples")
    return record


def loss_samples(values, row="insertion_loss_mismatch"):
    """The filter bench's loss in each mismatch sample at tt, from the sign-off run's values."""
    samples = []
    for value in values:
        match = re.fullmatch(r"tt sample (\d+)", value["where"])
        if value["row"] != row or not match:
            continue
        try:
            samples.append({"sample": int(match.group(1)), "loss_db": float(value["value"])})
        except ValueError:
            raise MeasurementError(f"{row}: {value['where']} has no value") from None
    if len(samples) < 2:
        raise MeasurementError(f"{row}: {len(samples)} samples at tt; run {RUNS['main'][1]}")
    return sorted(samples, key=lambda sample: sample["sample"])


def mismatch_table(record, losses):
    """Mean, spread, deviation and worst of the model's mismatch samples and of the transistors' loss."""
    model_run = f"model bench, ``{RUNS['model_mismatch'][1]}``"
    rows = [
        ("model centre gain", record["statistics"]["gain_db"], record["samples"], model_run),
        ("model rejection", record["statistics"]["reject_db"], record["samples"], model_run),
        ("path mismatch, gain", record["statistics"]["budget_mismatch_gain_db"], record["samples"], model_run),
        ("path mismatch, rejection", record["statistics"]["budget_mismatch_reject_db"], record["samples"], model_run),
        ("insertion loss, extracted core", mismatch.statistics(losses, "loss_db", worst=max), losses,
         f"filter bench, ``{RUNS['main'][1]}``"),
    ]
    lines = [[label, len(samples), f"{entry['mean']:+.3f}", f"{entry['spread']:.3f}", f"{entry['std']:.3f}",
              f"{entry['worst']:+.3f}", run] for label, entry, samples, run in rows]
    return table(["Figure (dB)", "Samples", "Mean", "Spread", "Std. dev.", "Worst", "Run"], lines)


def read_sweep(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    try:
        return np.array([[float(r["frequency_hz"]), float(r["gain_db"])] for r in rows])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: not a sweep table") from None


# Plots

def plot_response(terms, sweep, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freqs = np.arange(1e9, 10e9 + 1, 10e6)
    gains = {corner: model.gain_db(model.transfer(model.periodic_system(t), freqs)) for corner, t in terms.items()}
    stack = np.array(list(gains.values()))
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axis.fill_between(freqs / 1e9, stack.min(axis=0), stack.max(axis=0), color="0.85", label="model, five corners")
    axis.plot(freqs / 1e9, gains["tt"], color="C0", label="model, tt")
    axis.plot(sweep[:, 0] / 1e9, sweep[:, 1], "o", color="C3", markersize=4, label="extracted core, tt")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-45, 8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_group_delay(terms, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    system = model.periodic_system(terms)
    offsets = np.arange(-0.6e9, 0.6e9 + 1, 2e6)
    values = model.transfer(system, terms.fc + offsets)
    delay = -np.gradient(np.unwrap(np.angle(values)), 2 * np.pi * offsets) * 1e12
    band = model.band(system)
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    axis.plot(offsets / 1e9, delay, color="C0", label="group delay")
    for edge in (band["bw_lo_ghz"], band["bw_hi_ghz"]):
        axis.axvline(edge, color="0.5", linestyle="--")
    twin = axis.twinx()
    twin.plot(offsets / 1e9, model.gain_db(values), color="C1", label="gain")
    axis.set_xlabel("offset from fc (GHz)")
    axis.set_ylabel("group delay (ps)")
    twin.set_ylabel("gain (dB)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_tuning(terms, tuning, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    volts = np.linspace(0.7, 1.2, 51)
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        t = terms[corner]
        axis.plot(volts, np.polyval(model.tuning_law(t), volts) / 1e9, color=f"C{index}", label=f"{corner}, model")
        axis.plot(t.tune_v, np.array(t.tune_hz) / 1e9, "o", color=f"C{index}", markersize=3)
        if corner in tuning:
            axis.plot([0.7, 0.95, 1.2], tuning[corner], "x", color=f"C{index}", markersize=6)
    axis.set_xlabel("tune (V)")
    axis.set_ylabel("ring frequency (GHz)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def uwb_pulse(sigma):
    """Fifth derivative of a Gaussian, peak 50 mV at the filter's input (100 mV open-circuit)."""
    def source(time):
        x = (time - 1.0e-9) / sigma
        shape = -(x ** 5 - 10 * x ** 3 + 15 * x) * np.exp(-x ** 2 / 2)
        return shape
    grid = np.linspace(-6 * sigma, 6 * sigma, 2001) + 1.0e-9
    scale = 0.1 / np.abs(source(grid)).max()
    return lambda time: scale * source(time)


def pulse_band(sigma, drop_db=3):
    """Band of the fifth-derivative Gaussian's spectrum, f^5 exp(-2 pi^2 sigma^2 f^2), drop_db under its peak."""
    freqs = np.linspace(1e6, 20e9, 200000)
    spectrum = 10 * np.log10(freqs ** 10 * np.exp(-4 * np.pi ** 2 * sigma ** 2 * freqs ** 2))
    above = freqs[spectrum >= spectrum.max() - drop_db]
    return above.min(), above.max()


def pulse_sigma(low=3.1e9, high=4.8e9):
    """The Gaussian's width whose -3 dB band is centred, geometrically, in low..high.

    The band's edges scale as 1 / sigma and their ratio is fixed (1.70), so
    a band centred on 3.1 to 4.8 GHz (a ratio of 1.55) covers it."""
    # the peak of f^5 exp(-2 pi^2 sigma^2 f^2) is at sqrt(5) / (2 pi sigma)
    centre = math.sqrt(low * high)
    sigma = math.sqrt(5) / (2 * math.pi * centre)
    lower, upper = pulse_band(sigma)
    return sigma * math.sqrt(lower * upper) / centre


def plot_pulse(terms, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sigma = pulse_sigma()
    source = uwb_pulse(sigma)
    system = model.periodic_system(terms)
    periods = int(math.ceil(6e-9 * terms.fc))
    times, out = model.simulate(system, source, periods)
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    axis.plot(times * 1e9, source(times) / 2 * 1e3, color="0.6", label="half the source's open-circuit voltage")
    axis.plot(times * 1e9, out * 1e3, color="C0", label="output, model at tt")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("mV")
    axis.set_xlim(0, 6)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    lower, upper = pulse_band(sigma)
    wide_lower, wide_upper = pulse_band(sigma, 10)
    return {"sigma_ps": sigma * 1e12, "band_lo_ghz": lower / 1e9, "band_hi_ghz": upper / 1e9,
            "wide_lo_ghz": wide_lower / 1e9, "wide_hi_ghz": wide_upper / 1e9,
            "peak_in_mv": 50.0, "peak_out_mv": float(np.abs(out).max() * 1e3)}


# Text

def table(header, rows):
    """A simple reStructuredText table."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in cells[1:]:
        lines.append(" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def number(value, digits=3):
    if value is None or not np.isfinite(value):
        return "-"
    return f"{value:.{digits}g}"


def small(value):
    """A power that rounds to nothing in a table, as a bound."""
    return "under 0.01" if abs(value) < 0.01 else f"{value:.2f}"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return "reported"


def margin(row, value):
    if "min" in row and "max" in row:
        return min(value - row["min"], row["max"] - value)
    if "min" in row:
        return value - row["min"]
    if "max" in row:
        return row["max"] - value
    return None


SOURCES = {
    "model": "model fitted to the extracted leaves",
    "agreement": "model and extracted core",
    "prescaler": "extracted ring, pulse generator and prescaler",
    "tunedac": "DAC schematic into the extracted ring",
    "locked": "extracted core with its prescaler, DAC schematic, logic cells in Icarus",
    "locked_sleep": "extracted core with its prescaler; DAC and logic cells as schematics",
    "fll_rtl": "RTL in Icarus",
    "fll_flow": "logic routed by the stock flow",
}

# The loop model's rows also take the DAC's schematic levels.
LOOP_MODEL = "loop model on the extracted clock path and the DAC schematic"


def source_of(row, netlist):
    bench = row["figure"].split(".")[0]
    if row["figure"].startswith("model.lock"):
        return LOOP_MODEL
    if bench in SOURCES:
        return SOURCES[bench]
    return {"configured": "extracted core", "extracted": "extracted core", "schematic": "schematic"}.get(netlist, netlist)


def spec_table(rows, values):
    by_row = {}
    for value in values:
        by_row.setdefault(value["row"], []).append(value)
    lines = []
    for row in rows:
        found = by_row.get(row["name"], [])
        if not found:
            lines.append([row["name"], limit_text(row), "", "", row.get("unit", ""), "", "not run", ""])
            continue
        for value in found:
            figure = float(value["value"]) if value["value"] not in ("", None) else float("nan")
            slack = margin(row, figure)
            met = slack is None or slack >= 0
            if row.get("stretch"):
                status = "reported" if slack is None else ("stretch, met" if met else "stretch, unmet")
            else:
                status = "met" if met else "missed"
            lines.append([row["name"], limit_text(row), value["where"], number(figure, 4), row.get("unit", ""),
                          number(slack, 3) if slack is not None else "", status, source_of(row, value["netlist"])])
    return table(["Row", "Limit", "Where", "Value", "Unit", "Margin", "Status", "Source"], lines)


def write(root, out):
    root, out = Path(root), Path(out)
    main = root / RUNS["main"][0]
    values = read_values(main / "spec" / "values.csv")
    rows = read_rows(root)
    terms = corner_terms(main)
    model_logs = {c: printed_figures(main / "spec" / "model" / c / "command.log") for c in CORNERS}
    agreement_logs = {c: printed_figures(main / "spec" / "agreement" / c / "command.log") for c in CORNERS}
    tuning = {}
    for corner in CORNERS:
        figures = printed_figures(main / "spec" / "tuning" / corner / "run.log")
        need(figures, ("fc_low_ghz", "fc_ghz", "fc_high_ghz"), f"tuning at {corner}")
        tuning[corner] = [figures["fc_low_ghz"], figures["fc_ghz"], figures["fc_high_ghz"]]
    sweep = read_sweep(root / RUNS["sweep"][0] / "sweep.csv")
    bandwidth = need(printed_figures(root / RUNS["bandwidth"][0] / "post.log"),
                     ("gain_db", "bw_ghz", "gd_centre_ps", "gd_variation_ps"), "bandwidth run")
    power = need(printed_figures(root / RUNS["power"][0] / "run.log"),
                 ("ring_mw", "pulses_mw", "drivers_mw", "powerdown_mw", "tune_mw", "total_mw"), "power run")
    node = need(printed_figures(root / RUNS["output_node"][0] / "command.log"),
                ("drop_model_db", "drop_circuit_db", "drop_error_db"), "output-node run")
    pending = (root / "signoff" / "pending").read_text().strip().splitlines()
    model_mismatch = read_mismatch(root / RUNS["model_mismatch"][0])
    losses = loss_samples(values)

    out.mkdir(parents=True, exist_ok=True)
    plot_response(terms, sweep, out / "response.png")
    plot_group_delay(terms["tt"], out / "group_delay.png")
    plot_tuning(terms, tuning, out / "tuning.png")
    pulse = plot_pulse(terms["tt"], out / "uwb_pulse.png")

    tt = terms["tt"]
    system = model.periodic_system(tt)
    base, budget = model.error_budget(tt)
    harmonic_gains = model.gain_db(model.transfer(system, [max(l, 0.01) * tt.fc for l in range(6)]))
    weights = model.harmonic_weights(tt, harmonics=range(6))
    conversions = model.harmonic_responses(system, [tt.fc], harmonics=range(-5, 6))[:, 0]

    text = render(locals())
    (out / "datasheet.rst").write_text(text)


def render(context):
    c = context
    tt_model = c["model_logs"]["tt"]
    lines = []
    add = lines.append

    add(".. This file is generated by 'make datasheet' (python3 -m npath.datasheet). Do not edit it by hand.")
    add("")
    add("akimbo-npath datasheet")
    add("======================")
    add("")
    add("akimbo-npath is a five-path switched-capacitor band-pass filter for the low band of an")
    add("impulse-radio UWB receiver, on IHP SG13G2 with 1.2 V sg13_lv devices. Five paths, each an")
    add("input NMOS switch, an R1-C1-R2-C2 ladder of rppd and cap_cmim and an output NMOS switch,")
    add("share the input and the output. A five-stage ring oscillator, one stage a NAND for enable,")
    add("makes the five phases, and static pulse gates and inverter drivers turn them into switch")
    add("pulses. The centre frequency is the ring's frequency, and it is tuned through the n-well of")
    add("the ring's PMOS devices. There is no inductor, no external clock and no trim, so every figure")
    add("below is untrimmed. The filter passes signal within a few nanoseconds of enable.")
    add("")
    add(f"At the typical corner the drawn and extracted core runs at {c['tuning']['tt'][1]:.3f} GHz and")
    add(f"tunes from {c['tuning']['tt'][0]:.3f} GHz to {c['tuning']['tt'][2]:.3f} GHz over 0.7 to 1.2 V of tune.")
    add("")
    add("Ports")
    add("-----")
    add("")
    add(table(["Port", "Direction", "Description"], [
        ["in", "input", "RF input at 0 V DC, from a 50 ohm source"],
        ["out", "output", "filtered output at 0 V DC, into the next stage (100 fF in every figure)"],
        ["en", "input", "enable, high to run; low stops the ring and holds every switch open"],
        ["tune", "input", "ring PMOS n-well, 0.7 to 1.2 V, through 1 kohm in every figure"],
        ["vdd, vss", "supply", "1.08 to 1.32 V"],
    ]))
    add("")
    add("The switches' gates swing from 0 V to vdd, so ``in`` and ``out`` must sit at 0 V DC. A DC")
    add("level of a few hundred millivolts at ``in`` takes most of the gate overdrive away and the")
    add("on-resistance up with it. The path capacitors hold the input's DC level, so enabling the")
    add("filter gives no DC step. Every figure assumes a 50 ohm source at 0 V DC, a 100 fF load")
    add("(a cap_cmim) at ``out``, ``en`` from a kit buffer (sg13g2_buf_2) and ``tune`` at 0.95 V")
    add("through 1 kohm unless a bench sweeps it. Gain is relative to half the source's open-circuit")
    add("voltage, so a gain above 0 dB is possible because the input is not matched.")
    add("")
    add("Corners")
    add("-------")
    add("")
    add(table(["Corner", "Process", "VDD", "Temperature", "Passives"], [
        ["tt", "tt", "1.20 V", "27 C", "typical"], ["ss_cold", "ss", "1.08 V", "-40 C", "wcs"],
        ["ss_hot", "ss", "1.08 V", "85 C", "wcs"], ["ff_cold", "ff", "1.32 V", "-40 C", "bcs"],
        ["ff_hot", "ff", "1.32 V", "85 C", "bcs"]]))
    add("")
    add("Specification")
    add("-------------")
    add("")
    add(f"Every row at every corner, from ``{RUNS['main'][1]}`` (the sign-off run that CI makes), with")
    add("the margin to its limit. The whole-circuit rows run on the core as drawn in Magic and")
    add("extracted (capacitance only). The model's rows run the sampled five-path model fitted at")
    add("each corner to block simulations of the extracted leaves. A stretch row is reported and")
    add("gates nothing. Mismatch rows give every sample.")
    add("")
    add(spec_table(c["rows"], c["values"]))
    add("")
    add("Response")
    add("--------")
    add("")
    add(".. image:: response.png")
    add("")
    add("The response from 1 to 10 GHz at tt (model, line), the envelope of the model over the five")
    add(f"corners (grey, each at its own ring frequency), and the extracted core's transistor response at tt")
    add(f"(points, ``{RUNS['sweep'][1]}``, 21 tones in three sign pairs, fitted jointly). A single-ended")
    add("five-path filter also passes DC and every clock harmonic, weighted by the pulse's Fourier series.")
    add("")
    add(table(["Corner", "fc (GHz)", "Gain (dB)", "Rej. fc-1.5 (dB)", "Rej. fc+1.5 (dB)", "-3 dB band (GHz)",
               "GD variation (ps)", "NF estimate (dB)"],
              [[corner, f"{f['fc_ghz']:.3f}", f"{f['gain_db']:.2f}", f"{f['reject_lo_db']:.1f}",
                f"{f['reject_hi_db']:.1f}", f"{f['bw_ghz']:.3f}", f"{f['gd_variation_ps']:.0f}", f"{f['nf_db']:.1f}"]
               for corner, f in c["model_logs"].items()]))
    add("")
    add(f"The model's figures at each corner (``{RUNS['main'][1]}``, model bench). The transistor run")
    add(f"``{RUNS['bandwidth'][1]}`` (nine tones about fc, extracted core) gives a -3 dB band of")
    add(f"{c['bandwidth']['bw_ghz']:.2f} GHz and a group delay of {c['bandwidth']['gd_centre_ps']:.0f} ps at the centre,")
    add(f"varying by {c['bandwidth']['gd_variation_ps']:.0f} ps across the band, against {tt_model['bw_ghz']:.2f} GHz,")
    add(f"{tt_model['gd_centre_ps']:.0f} ps and {tt_model['gd_variation_ps']:.0f} ps from the model at tt.")
    add("")
    add(".. image:: group_delay.png")
    add("")
    add("Group delay (blue) and gain (orange) across fc +- 0.6 GHz at tt, model (the tt terms of")
    add(f"``{RUNS['main'][1]}``). The dashed lines are the -3 dB band's edges. The transistor figure")
    add("above takes the delay between neighbouring tones inside the band, so it reaches less far")
    add("towards the edges than the model's.")
    add("")
    add("Agreement with the transistors")
    add("------------------------------")
    add("")
    add("The agreement bench runs the model and, on the extracted core at the same corner, a tone at")
    add("the ring's own frequency in sine, minus sine and cosine. A real tone exactly at fc also reaches")
    add("the output through its image at -fc and the second clock harmonic, whose share depends on the")
    add("tone's phase against the clock. The three runs separate the two, so the centre gain compared")
    add("here is that of the tone alone, as in the model. The sine run alone is what the filter bench's")
    add("tone sees.")
    add("")
    add(table(["Corner", "fc model (GHz)", "fc core (GHz)", "Gain model (dB)", "Gain core (dB)", "Sine alone (dB)",
               "Difference (dB)"],
              [[corner, f"{f['fc_model_ghz']:.3f}", f"{f['fc_circuit_ghz']:.3f}", f"{f['gain_model_db']:.2f}",
                f"{f['gain_circuit_db']:.2f}", f"{f['gain_circuit_sine_db']:.2f}", f"{f['delta_db']:.2f}"]
               for corner, f in c["agreement_logs"].items()]))
    add("")
    add("The model's ring frequency comes from the ring, pulse generator, drivers and bank simulated as")
    add("extracted leaves, with the wiring between them taken from the core's extraction as capacitance")
    add("to ground.")
    add("")
    node = c["node"]
    add(f"Output node. ``{RUNS['output_node'][1]}`` runs the whole extracted circuit and the model with")
    add(f"{node.get('cout_load100_ff', float('nan')):.0f} fF and {node.get('cout_load10_ff', float('nan')):.0f} fF at the output node")
    add(f"(loads of about 100 fF and 10 fF with the switches' junctions and wiring). The centre gain rises")
    add(f"by {node['drop_circuit_db']:.2f} dB on the transistors and by {node['drop_model_db']:.2f} dB in the model")
    add(f"with the smaller load, a difference of {node['drop_error_db']:.2f} dB (0.3 dB allowed).")
    add("")
    add("Tuning")
    add("------")
    add("")
    add(".. image:: tuning.png")
    add("")
    add("Ring frequency against tune at every corner. Lines and dots are the model's tuning law, a")
    add("quadratic through the clock path's block runs at 0.7, 0.95 and 1.2 V. Crosses are the extracted")
    add(f"core's tuning bench (``{RUNS['main'][1]}``).")
    add("")
    add("UWB pulse")
    add("---------")
    add("")
    add(".. image:: uwb_pulse.png")
    pulse = c["pulse"]
    add("")
    add(f"A fifth-derivative Gaussian pulse (sigma {pulse['sigma_ps']:.1f} ps, -3 dB band")
    add(f"{pulse['band_lo_ghz']:.2f} to {pulse['band_hi_ghz']:.2f} GHz, which covers 3.1 to 4.8 GHz, -10 dB band")
    add(f"{pulse['wide_lo_ghz']:.2f} to {pulse['wide_hi_ghz']:.2f} GHz, 100 mV peak open-circuit) through the")
    add(f"model at tt (the tt terms of ``{RUNS['main'][1]}``), simulated in time with the clock")
    add(f"running. The output peaks at {pulse['peak_out_mv']:.1f} mV")
    add("against 50 mV of half the source voltage. The filter passes the part of the pulse's spectrum")
    add("within its band about fc and rings for about the inverse of that band.")
    add("")
    add("Harmonic responses")
    add("------------------")
    add("")
    add(f"The gain at each clock harmonic l fc at tt (model, the tt terms of ``{RUNS['main'][1]}``),")
    add("also against the passband at DC, and the")
    add("Fourier weight of the fitted input switching function, ``|c_l / c_0|^2``, which would set the")
    add("ratio with ideal switches and a narrow band. The DC passband loses nothing, because no current")
    add("flows at DC, and it is the reason the rejection at fc - 1.5 GHz falls at a slow clock. The row")
    add("for l = 0 is taken at a hundredth of fc.")
    add("")
    add(table(["l", "Frequency (GHz)", "Gain (dB)", "Against DC (dB)", "Weight (dB)"],
              [[l, f"{l * c['tt'].fc / 1e9:.2f}", f"{c['harmonic_gains'][l]:.2f}",
                f"{c['harmonic_gains'][l] - c['harmonic_gains'][0]:.2f}",
                f"{10 * np.log10(c['weights'][l]):.2f}"] for l in range(6)]))
    add("")
    add("Conversion from a tone at fc to (1 + n) fc at the output (model, tt), against half the source")
    add("voltage. A negative frequency is the mirror term, which a real signal sees at the positive one.")
    add("With matched paths only n a multiple of five would remain. The spread of the pulses and the")
    add("spacing error leave the rest.")
    add("")
    add(table(["n", "Output (GHz)", "Conversion (dB)"],
              [[n, f"{(1 + n) * c['tt'].fc / 1e9:.2f}", f"{20 * np.log10(max(abs(v), 1e-30) * 2):.1f}"]
               for n, v in zip(range(-5, 6), c["conversions"]) if n != 0]))
    add("")
    add("Fitted terms")
    add("------------")
    add("")
    add(f"Each term is fitted at each corner (``{RUNS['main'][1]}``) from the block runs of the model bench on the extracted")
    add("leaves: gate sweeps and ac runs of the bank, and the clock path (ring, pulse generator, drivers")
    add("and the bank's gates) at three tune voltages.")
    add("")
    add(table(["Corner", "Ron in (ohm)", "Ron out (ohm)", "R1 (ohm)", "R2 (ohm)", "C1 (pF)", "C2 (pF)", "C_out (fF)",
               "Width (ps)", "Rise (ps)", "Fall (ps)", "Peak (V)", "Skew (ps)"],
              [[corner, f"{f['ron_in_ohm']:.1f}", f"{f['ron_out_ohm']:.0f}", f"{f['r1_ohm']:.1f}", f"{f['r2_ohm']:.0f}",
                f"{f['c1_pf']:.3f}", f"{f['c2_pf']:.3f}", f"{f['cout_ff']:.0f}", f"{f['width_ps']:.0f}",
                f"{f['rise_ps']:.0f}", f"{f['fall_ps']:.0f}", f"{f['peak_v']:.2f}", f"{f['skew_ps']:.1f}"]
               for corner, f in c["model_logs"].items()]))
    add("")
    add("The on-resistances are at the pulse's peak. Width is at half the peak, and the edges are the")
    add("20 to 80% times scaled to the full swing. Skew is the largest departure of the pulse spacing from")
    add("a fifth of the period.")
    add("")
    add("Error budget")
    add("------------")
    add("")
    add("What each fitted term costs at tt: the model's centre gain and rejection with the term as fitted,")
    add("less the same with that term made ideal and every other term kept (model, from the tt terms of")
    add(f"``{RUNS['main'][1]}``). A negative entry is a loss that the term causes.")
    add("")
    ideal = {
        "switch law": "each switch fixed at its on-resistance at the peak above threshold",
        "pulse width": "every pulse a fifth of the period at half its peak",
        "edges": "rectangular pulses of the same half-peak width",
        "skew": "pulses exactly a fifth of the period apart",
        "pulse spread": "every pulse the average pulse",
        "path mismatch": "every path the average path",
        "output node": "1 fF at the output node",
    }
    add(table(["Term", "Made ideal as", "Gain (dB)", "Rejection (dB)"],
              [[name, ideal[name], f"{entry['gain_db']:+.2f}", f"{entry['reject_db']:+.2f}"]
               for name, entry in c["budget"].items()]))
    add("")
    budget = c["budget"]
    worst_gain = min(budget, key=lambda name: budget[name]["gain_db"])
    worst_reject = min(budget, key=lambda name: budget[name]["reject_db"])
    add(f"With every term as fitted the model gives {c['base']['gain_db']:.2f} dB of centre gain and")
    add(f"{c['base']['reject_db']:.1f} dB of rejection at tt. The largest loss of centre gain comes from the")
    add(f"{worst_gain} ({budget[worst_gain]['gain_db']:+.2f} dB) and the largest loss of rejection from the")
    add(f"{worst_reject} ({budget[worst_reject]['reject_db']:+.2f} dB). A positive entry is a term that helps")
    add("as fitted: the switches' soft turn-on and the pulses' edges shorten the time in which two")
    add("neighbouring switches conduct together, so a rectangular pulse of the same width, or a switch at")
    add("full conductance over its whole window, overlaps its neighbour more.")
    add("")
    add("Mismatch")
    add("~~~~~~~~")
    add("")
    record = c["model_mismatch"]
    add("The drawn layout has no mismatch, so the path-mismatch entry above is close to zero. The")
    add(f"model bench runs again on {len(record['samples'])} fixed-seed mismatch samples of the block runs at tt")
    add(f"(``{RUNS['model_mismatch'][1]}``), and each path and pulse of a sample is fitted on its own, so")
    add("every sample gives the model a real path mismatch. The table gives the model's centre gain and")
    add("rejection over those samples and the path-mismatch entry of each sample's error budget, next")
    add("to the transistors' own mismatch run, the filter bench's insertion loss on the extracted core")
    add(f"in {len(c['losses'])} samples at tt (``{RUNS['main'][1]}``). The spread is the largest sample less")
    add("the smallest, and the standard deviation is taken over n - 1. The worst sample is the lowest")
    add("gain, rejection or entry, and the highest loss.")
    add("")
    add(mismatch_table(record, c["losses"]))
    add("")
    largest = max(abs(sample[name]) for sample in record["samples"]
                  for name in ("budget_mismatch_gain_db", "budget_mismatch_reject_db"))
    add(f"The path-mismatch entry stays within {largest:.3f} dB in every sample, against a spread of")
    add(f"{record['statistics']['gain_db']['spread']:.2f} dB in the model's centre gain over the same samples.")
    add("The average path keeps the first path's switch laws, so a sample's entry also carries the")
    add("first path's switch draw against those of the other four. Both runs draw sample n with seed n,")
    add("but on different netlists, so sample n of the model is not the circuit of the filter bench's")
    add("sample n. The model's samples are these:")
    add("")
    add(table(["Sample", "Gain (dB)", "Rejection (dB)", "Path mismatch, gain (dB)", "Path mismatch, rejection (dB)"],
              [[sample["sample"], f"{sample['gain_db']:.3f}", f"{sample['reject_db']:.2f}",
                f"{sample['budget_mismatch_gain_db']:+.3f}", f"{sample['budget_mismatch_reject_db']:+.3f}"]
               for sample in record["samples"]]))
    add("")
    add("Noise")
    add("-----")
    add("")
    add("ngspice has no periodic noise analysis, so the noise figure is an estimate. The model bench")
    add("runs .noise on one path of the extracted bank with its gate held at the fitted pulse peak, so")
    add("that its switches sit at their fitted on-resistance, and takes the noise factor of that path")
    add("at 10 MHz. It then adds the source noise that the clock harmonics fold onto fc in the model.")
    add("")
    add(table(["Corner", "Path (dB)", "Folding (dB)", "NF estimate (dB)"],
              [[corner, f"{f['nf_path_db']:.1f}", f"{f['nf_folding_db']:.2f}", f"{f['nf_db']:.1f}"]
               for corner, f in c["model_logs"].items()]))
    add("")
    add("The held path's noise is that of every resistor in series with the signal (source, both")
    add("switches, R1 and R2), because at baseband no current flows into the load.")
    add("")
    add("Power")
    add("-----")
    add("")
    power = c["power"]
    add(table(["Block", "Power at tt (mW)"], [
        ["ring", f"{power['ring_mw']:.2f}"], ["pulse generator", f"{power['pulses_mw']:.2f}"],
        ["drivers", f"{power['drivers_mw']:.2f}"], ["power-down", small(power["powerdown_mw"])],
        ["tune pin", small(power["tune_mw"])], ["total", f"{power['total_mw']:.2f}"]]))
    add("")
    add(f"From ``{RUNS['power'][1]}`` (the extracted core with each block on its own supply pin).")
    add("")
    add("Layout")
    add("------")
    add("")
    add(".. image:: core_layout.png")
    add("")
    add("The core as drawn by ``make layout`` (one Magic script), written by ``make plots``.")
    add("")
    add("Open items")
    add("----------")
    add("")
    add("These stand in the pending list, each with its best figure and its reason:")
    add("")
    for line in c["pending"]:
        key, _, reason = line.partition("  ")
        add(f"- ``{key.strip()}``: {reason.strip()}")
    add("")
    add("There is no synthesised logic in this circuit, so there is no OpenROAD flow. It comes with the")
    add("frequency-locked loop that will set the tune pin from a reference.")
    add("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    try:
        write(arguments.root, arguments.out)
    except (MeasurementError, model.ModelError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
