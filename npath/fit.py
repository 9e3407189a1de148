"""The model's terms, fitted from the block records of one corner."""

import math
from pathlib import Path

import numpy as np

from npath.measure import MeasurementError, crossings, read_wrdata
from npath.model import PHASES, Path as PathTerms, Pulse, Switch, Terms

BOLTZMANN = 1.380649e-23
R_SOURCE = 50.0


# Records

def _bank_columns(folder, record, k):
    """Extracted nets are x1_a ..., a schematic's x1.a ...; the record's header tells which."""
    path = Path(folder) / record
    try:
        header = path.read_text().split("\n", 1)[0]
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    join = "." if f"x{k}.a" in header else "_"
    return [f"v(xdut.x{k}{join}{node})" for node in "abc"]


def read_path_sweep(folder, k):
    """Gate sweep of path k: vg, node voltages and the path current."""
    record = f"dc{k}.dat"
    a, b, c = _bank_columns(folder, record, k)
    data = read_wrdata(Path(folder) / record, ["v(in)", a, b, c, "v(out)", "i(vsense)"], scale="v-sweep")
    if data["v-sweep"].size < 20:
        raise MeasurementError(f"{record}: {data['v-sweep'].size} sweep points, at least 20 expected")
    return {"vg": data["v-sweep"], "in": data["v(in)"], "a": data[a], "b": data[b], "c": data[c],
            "out": data["v(out)"], "i": np.abs(data["i(vsense)"])}


def read_path_ac(folder, k):
    record = f"ac{k}.dat"
    a, b, c = _bank_columns(folder, record, k)
    data = read_wrdata(Path(folder) / record, ["v(in)", a, b, c, "v(out)"], scale="frequency",
                       complex_values=True)
    return {"f": data["frequency"], "in": data["v(in)"], "a": data[a], "b": data[b], "c": data[c],
            "out": data["v(out)"]}


# Switch law

def fit_switch(vg, g, floor=0.05):
    """g = beta (vg - vt)^alpha by least squares on log g over the points above floor * max(g).

    The threshold is searched on a grid, and alpha and log beta follow by
    linear least squares for each."""
    vg, g = np.asarray(vg, dtype=float), np.asarray(g, dtype=float)
    if not np.isfinite(g).all() or g.max() <= 0:
        raise MeasurementError("switch conductance is not positive and finite")
    used = g > floor * g.max()
    if used.sum() < 8:
        raise MeasurementError(f"only {used.sum()} sweep points conduct, at least 8 needed")
    best = None
    for vt in np.arange(0.0, vg[used].min() - 0.005, 0.005):
        x = np.log(vg[used] - vt)
        y = np.log(g[used])
        alpha, log_beta = np.polyfit(x, y, 1)
        error = float(np.sqrt(np.mean((alpha * x + log_beta - y) ** 2)))
        if best is None or error < best[0]:
            best = (error, Switch(beta=float(math.exp(log_beta)), vt=float(vt), alpha=float(alpha)))
    if best is None:
        raise MeasurementError("no threshold under the first conducting gate voltage")
    error, law = best
    if error > 0.1:
        raise MeasurementError(f"switch law fits only to {100 * error:.0f}% rms")
    return law, error


# Bank

def fit_path(folder, k, vdd):
    sweep = read_path_sweep(folder, k)
    current = sweep["i"]
    on = current > 0.5 * current.max()
    if on.sum() < 3:
        raise MeasurementError(f"dc{k}.dat: path {k} never conducts")
    r1 = float(np.median((sweep["a"][on] - sweep["b"][on]) / current[on]))
    r2 = float(np.median((sweep["b"][on] - sweep["c"][on]) / current[on]))
    if not (r1 > 0 and r2 > 0):
        raise MeasurementError(f"dc{k}.dat: R1 {r1:.3g} or R2 {r2:.3g} ohm is not positive")

    with np.errstate(divide="ignore", invalid="ignore"):
        g_in = current / (sweep["in"] - sweep["a"])
        g_out = current / (sweep["c"] - sweep["out"])
    g_in = np.where(np.isfinite(g_in) & (g_in > 0), g_in, 0.0)
    g_out = np.where(np.isfinite(g_out) & (g_out > 0), g_out, 0.0)
    switch_in, error_in = fit_switch(sweep["vg"], g_in)
    switch_out, error_out = fit_switch(sweep["vg"], g_out)

    # C1 and C2 from the current balance at b and at c, path on at vdd
    ac = read_path_ac(folder, k)
    omega = 2 * np.pi * ac["f"][0]
    g_out_on = float(np.interp(vdd, sweep["vg"], g_out))
    i_b = (ac["a"][0] - ac["b"][0]) / r1 - (ac["b"][0] - ac["c"][0]) / r2
    i_c = (ac["b"][0] - ac["c"][0]) / r2 - (ac["c"][0] - ac["out"][0]) * g_out_on
    c1 = float(np.imag(i_b / ac["b"][0]) / omega)
    c2 = float(np.imag(i_c / ac["c"][0]) / omega)
    if not (c1 > 0 and c2 > 0):
        raise MeasurementError(f"ac{k}.dat: C1 {c1:.3g} or C2 {c2:.3g} F is not positive")

    path = PathTerms(r1=r1, c1=c1, r2=r2, c2=c2, switch_in=switch_in, switch_out=switch_out)
    notes = {"law_error_in": error_in, "law_error_out": error_out,
             "ron_in_vdd": 1 / float(np.interp(vdd, sweep["vg"], g_in)), "ron_out_vdd": 1 / g_out_on}
    return path, notes


def fit_nodes(folder):
    """C_in from the source with every switch off, C_out (load included) from a 1 A test current."""
    node_in = read_wrdata(Path(folder) / "nodes_in.dat", ["v(in)"], scale="frequency", complex_values=True)
    node_out = read_wrdata(Path(folder) / "nodes_out.dat", ["v(out)"], scale="frequency", complex_values=True)
    omega = 2 * np.pi * node_in["frequency"][0]
    v_in = node_in["v(in)"][0]
    c_in = float(np.imag((1 - v_in) / R_SOURCE / v_in) / omega)
    omega = 2 * np.pi * node_out["frequency"][0]
    c_out = float(np.imag(1 / node_out["v(out)"][0]) / omega)
    if not (c_in > 0 and c_out > 0):
        raise MeasurementError(f"node capacitances C_in {c_in:.3g} F and C_out {c_out:.3g} F must be positive")
    return c_in, c_out


# Clock

def ring_period(record, vdd, t_from):
    rises = crossings(record["time"], record["v(t1)"], vdd / 2, "rise")
    rises = rises[rises >= t_from]
    if rises.size < 3:
        raise MeasurementError(f"the ring makes {rises.size} rising edges after {t_from * 1e9:g} ns, at least 3 needed")
    return float(np.mean(np.diff(rises)))


def fit_pulse(time, gate, period, t_from):
    """Trapezoid of one gate: peak, half-peak width, 20-80% edges scaled to 0-100%, centre."""
    shapes = []
    peak = float(gate[time >= t_from].max())
    if not peak > 0:
        raise MeasurementError("a gate never rises")
    level = {name: fraction * peak for name, fraction in (("low", 0.2), ("half", 0.5), ("high", 0.8))}
    ups = {name: crossings(time, gate, value, "rise") for name, value in level.items()}
    downs = {name: crossings(time, gate, value, "fall") for name, value in level.items()}
    for start in ups["half"][ups["half"] >= t_from]:
        ends = downs["half"][downs["half"] > start]
        if not ends.size or ends[0] - start > period:
            continue
        end = ends[0]
        low_up = ups["low"][ups["low"] <= start]
        high_up = ups["high"][(ups["high"] >= start) & (ups["high"] <= end)]
        high_down = downs["high"][(downs["high"] >= start) & (downs["high"] <= end)]
        low_down = downs["low"][downs["low"] >= end]
        if not (low_up.size and high_up.size and high_down.size and low_down.size):
            continue
        window = (time >= start) & (time <= end)
        shapes.append({
            "peak": float(gate[window].max()),
            "width": end - start,
            "rise": (high_up[0] - low_up[-1]) / 0.6,
            "fall": (low_down[0] - high_down[-1]) / 0.6,
            "centre": (start + end) / 2,
        })
    if len(shapes) < 2:
        raise MeasurementError(f"{len(shapes)} whole pulses after {t_from * 1e9:g} ns, at least 2 needed")
    last = shapes[-2:]
    centre = last[-1]["centre"] % period
    return Pulse(peak=float(np.mean([s["peak"] for s in last])),
                 width=float(np.mean([s["width"] for s in last])),
                 rise=float(np.mean([s["rise"] for s in last])),
                 fall=float(np.mean([s["fall"] for s in last])),
                 centre=float(centre))


CLOCK_START = 2e-9
TUNE_V = (0.7, 0.95, 1.2)


def fit_clock(folder, vdd):
    folder = Path(folder)
    gates = [f"v(p{k})" for k in range(1, PHASES + 1)]
    low = read_wrdata(folder / "clock_low.dat", ["v(t1)"], min_stop=4e-9)
    high = read_wrdata(folder / "clock_high.dat", ["v(t1)"], min_stop=4e-9)
    mid = read_wrdata(folder / "clock_mid.dat", ["v(t1)"] + gates, min_stop=4e-9)
    periods = [ring_period(record, vdd, CLOCK_START) for record in (low, mid, high)]
    period = periods[1]
    pulses = tuple(fit_pulse(mid["time"], mid[gate], period, CLOCK_START) for gate in gates)
    return 1 / period, tuple(1 / p for p in periods), pulses


# The extracted core's ring, against which the tuning law is checked

# The tune node settles through its 1 kOhm after the ring starts, over about
# 0.25 ns, so the core's short runs count periods only after CORE_START.
CORE_START = 1e-9
CORE_PERIODS = 3
CORE_RECORDS = {"low": "core_low.dat", "mid": "core_mid.dat", "high": "core_high.dat"}


def core_stop(frequency):
    """Length of a core run that holds CORE_PERIODS whole periods after CORE_START, and a spare one."""
    if not frequency > 0:
        raise MeasurementError(f"ring frequency {frequency:.4g} Hz is not positive")
    return CORE_START + (CORE_PERIODS + 1.2) / frequency


def core_frequency(record, vdd):
    """Ring frequency from the rises of t1 after CORE_START, over at least CORE_PERIODS periods."""
    rises = crossings(record["time"], record["v(xcore.t1)"], vdd / 2, "rise")
    rises = rises[rises >= CORE_START]
    if rises.size < CORE_PERIODS + 1:
        raise MeasurementError(f"the core's ring makes {rises.size} rising edges after "
                               f"{CORE_START * 1e9:g} ns, at least {CORE_PERIODS + 1} needed")
    return (rises.size - 1) / float(rises[-1] - rises[0])


def fit_core(folder, vdd):
    """The core's ring frequency at each tune point of TUNE_V."""
    records = [read_wrdata(Path(folder) / CORE_RECORDS[name], ["v(xcore.t1)"]) for name in ("low", "mid", "high")]
    return tuple(core_frequency(record, vdd) for record in records)


# Noise

def fit_noise(folder, temp_c):
    """Noise factor of one path held on: input-referred noise against the source's own."""
    data = read_wrdata(Path(folder) / "noise.dat", ["onoise_spectrum", "inoise_spectrum"], scale="frequency")
    source = 4 * BOLTZMANN * (temp_c + 273.15) * R_SOURCE
    factor = float(data["inoise_spectrum"][0] ** 2 / source)
    if not factor >= 1:
        raise MeasurementError(f"noise.dat: noise factor {factor:.3g} under 1")
    return factor


# All terms

def fit_terms(folder, vdd):
    paths = tuple(fit_path(folder, k, vdd)[0] for k in range(1, PHASES + 1))
    c_in, c_out = fit_nodes(folder)
    fc, tune_hz, pulses = fit_clock(folder, vdd)
    terms = Terms(fc=fc, paths=paths, pulses=pulses, c_in=c_in, c_out=c_out,
                  r_source=R_SOURCE, tune_v=TUNE_V, tune_hz=tune_hz)
    return terms.check()
