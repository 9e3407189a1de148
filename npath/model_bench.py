"""Model bench: block simulations at the corner, the fit, and the model's figures."""

import json
import os
import sys
from pathlib import Path

import numpy as np

from npath import fll, model
from npath.blocks import run_deck, signoff_environment, wire_loads, write_deck
from npath.fit import CORE_RECORDS, TUNE_V, core_stop, fit_clock, fit_core, fit_noise, fit_terms
from npath.measure import MeasurementError, read_wrdata

BANK_RECORDS = [f"dc{k}.dat" for k in range(1, 6)] + [f"ac{k}.dat" for k in range(1, 6)] + \
    ["nodes_in.dat", "nodes_out.dat"]
CLOCK_RECORDS = ["clock_low.dat", "clock_high.dat", "clock_mid.dat"]

NOISE_NOTE = ("nf_db is an estimate: .noise of one path with its switches held on at the pulse "
              "peak, times the source noise that the harmonics fold onto fc in the model")


def corner_value(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise MeasurementError(f"{name} is not set to a number") from None


def fitted_system(folder, header, netlist, vdd, load_side=None):
    """The bank's and the clock path's block runs, the fit, and the periodic system.

    Returns the wire loads between the leaves, the terms and the system."""
    params = {"load_side": load_side} if load_side else None
    loads = wire_loads(netlist)
    run_deck(write_deck("model_bank", folder, header, netlist, params, loads=loads), BANK_RECORDS)
    run_deck(write_deck("model_clock", folder, header, netlist, loads=loads), CLOCK_RECORDS)
    terms = fit_terms(folder, vdd)
    return loads, terms, model.periodic_system(terms)


def loop_law(folder, header, netlist, tune_v, tune_hz):
    """Ring frequency at each code: the DAC's block run, then dac_law."""
    run_deck(write_deck("model_dac", folder, header, netlist), ["dac_levels.dat"])
    return dac_law(folder, tune_v, tune_hz)


def law_against_core(folder, header, netlist, vdd, tune_hz):
    """The tuning law against short ring runs of the whole extracted core at
    the same tune points, each run as long as the law's own period asks."""
    stops = {f"stop_{name}": f"{core_stop(hz):.4g}" for name, hz in zip(("low", "mid", "high"), tune_hz)}
    run_deck(write_deck("model_core", folder, header, netlist, stops), list(CORE_RECORDS.values()))
    core_hz = fit_core(folder, vdd)
    offsets, worst = fll.law_offsets_pct(TUNE_V, tune_hz, TUNE_V, core_hz)
    figures = {f"law_offset_{name}_pct": offset for name, offset in zip(("low", "mid", "high"), offsets)}
    figures["law_offset_pct"] = worst
    figures["core_fc_ghz"] = core_hz[1] / 1e9
    return figures


def dac_law(folder, tune_v, tune_hz):
    """Ring frequency at each code from the DAC's levels into the ring in
    folder, taken through the fitted tuning law."""
    record = read_wrdata(Path(folder) / "dac_levels.dat", ["level"], scale="code")
    if not np.array_equal(record["code"], np.arange(fll.CODES)):
        raise MeasurementError("dac_levels.dat does not hold codes 0 to 63 in order")
    levels = record["level"]
    return levels, fll.ring_law(tune_v, tune_hz, levels)


def loop_only(folder, header, netlist, vdd):
    """The loop's figures from the clock path's and the DAC's block runs alone,
    for the reach table."""
    loads = wire_loads(netlist)
    run_deck(write_deck("model_clock", folder, header, netlist, loads=loads), CLOCK_RECORDS)
    _, tune_hz, _ = fit_clock(folder, vdd)
    levels, law = loop_law(folder, header, netlist, TUNE_V, tune_hz)
    return loop_figures(levels, law)


def loop_figures(levels, law):
    """The lock for an N in the middle of the corner's range and for channel 1
    (N = 91), and the range of N that locks."""
    figures = {
        "dac_code0_v": levels[0],
        "dac_code63_v": levels[-1],
        "law_code0_mhz": law[0] / 1e6,
        "law_code63_mhz": law[-1] / 1e6,
    }
    for prefix, n in (("", fll.in_range_target(law)), ("91", 91)):
        result = fll.worst_lock(law, n)
        figures.update({
            f"fll{prefix}_n": n,
            f"fll{prefix}_code": result.state.code,
            f"fll{prefix}_freq_mhz": result.ring_hz / 1e6,
            f"lock{prefix}_error_pct": result.error_pct,
            f"fll{prefix}_flag": result.state.flag,
            f"lock{prefix}_us": result.settle_s * 1e6,
        })

    # the targets that lock here, 0 at both ends when none does
    targets = fll.lock_range(law)
    figures["lock_n_min"] = min(targets, default=0)
    figures["lock_n_max"] = max(targets, default=0)
    figures["lock_n_count"] = len(targets)
    return figures


def summary(terms):
    """The fitted terms as printable figures."""
    paths, pulses = terms.paths, terms.pulses
    period = terms.period
    peak = min(p.peak for p in pulses)
    centres = np.sort([p.centre % period for p in pulses])
    spacing = np.diff(np.append(centres, centres[0] + period))
    figures = {
        "fc_ghz": terms.fc / 1e9,
        "span_pct": model.tuning_span_pct(terms),
        "fc_low_ghz": terms.tune_hz[0] / 1e9,
        "fc_high_ghz": terms.tune_hz[-1] / 1e9,
        "ron_in_ohm": float(np.mean([p.switch_in.resistance(pulse.peak) for p, pulse in zip(paths, pulses)])),
        "ron_out_ohm": float(np.mean([p.switch_out.resistance(pulse.peak) for p, pulse in zip(paths, pulses)])),
        "vt_in_v": float(np.mean([p.switch_in.vt for p in paths])),
        "r1_ohm": float(np.mean([p.r1 for p in paths])),
        "r2_ohm": float(np.mean([p.r2 for p in paths])),
        "c1_pf": float(np.mean([p.c1 for p in paths])) * 1e12,
        "c2_pf": float(np.mean([p.c2 for p in paths])) * 1e12,
        "c2_spread_pct": 100 * float(np.ptp([p.c2 for p in paths]) / np.mean([p.c2 for p in paths])),
        "cin_ff": terms.c_in * 1e15,
        "cout_ff": terms.c_out * 1e15,
        "peak_v": peak,
        "width_ps": float(np.mean([p.width for p in pulses])) * 1e12,
        "width_pct": 100 * float(np.mean([p.width for p in pulses])) / period,
        "rise_ps": float(np.mean([p.rise for p in pulses])) * 1e12,
        "fall_ps": float(np.mean([p.fall for p in pulses])) * 1e12,
        "skew_ps": float(np.max(np.abs(spacing - period / model.PHASES))) * 1e12,
    }
    return figures


def terms_record(terms):
    """The terms as JSON, for the datasheet."""
    return {
        "fc": terms.fc, "c_in": terms.c_in, "c_out": terms.c_out, "r_source": terms.r_source,
        "tune_v": list(terms.tune_v), "tune_hz": list(terms.tune_hz),
        "paths": [{"r1": p.r1, "c1": p.c1, "r2": p.r2, "c2": p.c2,
                   "switch_in": vars(p.switch_in), "switch_out": vars(p.switch_out)} for p in terms.paths],
        "pulses": [vars(p) for p in terms.pulses],
    }


def terms_from_record(record):
    paths = tuple(model.Path(r1=p["r1"], c1=p["c1"], r2=p["r2"], c2=p["c2"],
                             switch_in=model.Switch(**p["switch_in"]), switch_out=model.Switch(**p["switch_out"]))
                  for p in record["paths"])
    pulses = tuple(model.Pulse(**p) for p in record["pulses"])
    return model.Terms(fc=record["fc"], paths=paths, pulses=pulses, c_in=record["c_in"], c_out=record["c_out"],
                       r_source=record["r_source"], tune_v=tuple(record["tune_v"]),
                       tune_hz=tuple(record["tune_hz"])).check()


def model_figures(folder, header, netlist, vdd, temp):
    """Every figure of the model bench at one corner, and the terms behind them."""
    loads, terms, system = fitted_system(folder, header, netlist, vdd)

    figures = summary(terms)
    figures["wire_ff"] = sum(loads.values()) * 1e15
    figures.update(model.centre_figures(system))
    # A band too wide to find leaves the other figures standing.
    try:
        figures.update(model.band(system))
    except model.ModelError as error:
        print(f"model: bw_ghz and gd_variation_ps not measured: {error}", file=sys.stderr)
    figures.update(model.image(system))

    _, budget = model.error_budget(terms)
    figures["budget_mismatch_gain_db"] = budget["path mismatch"]["gain_db"]
    figures["budget_mismatch_reject_db"] = budget["path mismatch"]["reject_db"]

    hold = float(np.mean([p.peak for p in terms.pulses]))
    run_deck(write_deck("model_noise", folder, header, netlist, {"hold": f"{hold:.4f}"}, loads=loads), ["noise.dat"])
    path_factor = fit_noise(folder, temp)
    folding = model.noise_folding(system)
    figures["nf_path_db"] = 10 * np.log10(path_factor)
    figures["nf_folding_db"] = 10 * np.log10(folding)
    figures["nf_db"] = 10 * np.log10(path_factor * folding)

    levels, law = loop_law(folder, header, netlist, terms.tune_v, terms.tune_hz)
    figures.update(loop_figures(levels, law))
    figures.update(law_against_core(folder, header, netlist, vdd, terms.tune_hz))

    record = terms_record(terms)
    record["dac_levels"] = list(levels)
    (folder / "terms.json").write_text(json.dumps(record, indent=1))
    return figures, terms


def print_figures(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite ({value})")
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


def main():
    try:
        folder, header, netlist = signoff_environment()
        if "--loop" in sys.argv[1:]:
            vdd, temp = corner_value("SIGNOFF_VDD"), corner_value("SIGNOFF_TEMP")
            print_figures({"vdd_v": vdd, "temp_c": temp, **loop_only(folder, header, netlist, vdd)})
            return 0
        figures, _ = model_figures(folder, header, netlist, corner_value("SIGNOFF_VDD"), corner_value("SIGNOFF_TEMP"))
        print_figures(figures)
    except (MeasurementError, model.ModelError, fll.LoopError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"model: {NOISE_NOTE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
