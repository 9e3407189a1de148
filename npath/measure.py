"""Measurements on the filter's transient records."""

import math
import re
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A record or waveform that cannot give the figure asked for."""


def db(x):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(x))


# Records

def read_wrdata(path, columns, min_stop=None, scale="time", complex_values=False):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into name -> array.

    An ac analysis writes each vector as two columns under one name, its real
    and imaginary parts, which complex_values joins."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None

    lines = text.rstrip().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    width = 2 if complex_values else 1
    expected = [scale] + [name for name in columns for _ in range(width)]
    header = lines[0].split()
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        raise MeasurementError(
            f"{path}: header is {' '.join(header)!r}, expected {' '.join(expected)!r}")
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")

    rows = [line.split() for line in lines[1:]]
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(expected):
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} fields, expected {len(expected)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, fields in enumerate(rows, start=2):
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasurementError(
                        f"{path}: line {number} has an unparsable number {field!r}") from None
        raise

    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        number = int(np.flatnonzero(~finite)[0]) + 2
        raise MeasurementError(f"{path}: line {number} holds a NaN or infinite value")

    time = data[:, 0]
    steps = np.diff(time)
    if (steps <= 0).any():
        number = int(np.flatnonzero(steps <= 0)[0]) + 3
        raise MeasurementError(f"{path}: {scale} does not increase at line {number}")

    if min_stop is not None and time[-1] < min_stop * (1 - 1e-9):
        raise MeasurementError(
            f"{path}: record stops at {time[-1]:.6g} s, before the required {min_stop:.6g} s")

    record = {scale: time}
    for index, name in enumerate(columns):
        column = 1 + width * index
        record[name] = data[:, column] + 1j * data[:, column + 1] if complex_values else data[:, column]
    return record


def _grid(start, stop, step):
    if not step > 0:
        raise MeasurementError(f"resampling step must be positive, got {step}")
    count = int(math.floor((stop - start) / step + 1e-9)) + 1
    if count < 2:
        raise MeasurementError(f"span {stop - start:.6g} s is shorter than one step {step:.6g} s")
    return start + step * np.arange(count)


def uniform(time, values, step):
    """Linear resampling onto a uniform grid from the first to the last time."""
    time = np.asarray(time, dtype=float)
    grid = _grid(time[0], time[-1], step)
    return grid, np.interp(grid, time, np.asarray(values, dtype=float))


def half_difference(a, b, step=None):
    """(a - b) / 2 on a uniform grid over the span both (time, values) records cover."""
    time_a, values_a = (np.asarray(x, dtype=float) for x in a)
    time_b, values_b = (np.asarray(x, dtype=float) for x in b)
    if step is None:
        step = min((time_a[-1] - time_a[0]) / (time_a.size - 1),
                   (time_b[-1] - time_b[0]) / (time_b.size - 1))
    start = max(time_a[0], time_b[0])
    stop = min(time_a[-1], time_b[-1])
    if stop <= start:
        raise MeasurementError("the two records do not overlap in time")
    grid = _grid(start, stop, step)
    difference = np.interp(grid, time_a, values_a) - np.interp(grid, time_b, values_b)
    return grid, difference / 2


# Tone fitting

def _distinct(freqs, min_separation):
    # A frequency within min_separation of an earlier one (0 Hz, the DC term,
    # counts as the first) cannot be told apart from it over this record, so it
    # is left out of the fit and reported with the earlier one's phasor.
    kept = []
    slot = []
    for frequency in freqs:
        frequency = float(frequency)
        if abs(frequency) < min_separation:
            slot.append(-1)
            continue
        for index, earlier in enumerate(kept):
            if abs(frequency - earlier) < min_separation:
                slot.append(index)
                break
        else:
            slot.append(len(kept))
            kept.append(frequency)
    return np.array(kept), np.array(slot, dtype=int)


def _model(time, freqs, min_separation):
    length = time[-1] - time[0]
    if not length > 0:
        raise MeasurementError("record has no length")
    if min_separation is None:
        min_separation = 1 / (2 * length)
    kept, slot = _distinct(freqs, min_separation)
    if kept.size and length < 1 / np.abs(kept).min():
        raise MeasurementError(
            f"record of {length:.6g} s is shorter than one period of {np.abs(kept).min():.6g} Hz")

    angle = 2 * np.pi * np.outer(time, kept)
    design = np.empty((time.size, 1 + 2 * kept.size))
    design[:, 0] = 1.0
    design[:, 1::2] = np.cos(angle)
    design[:, 2::2] = np.sin(angle)

    singular = np.linalg.svd(design, compute_uv=False)
    if singular[-1] <= 1e-10 * singular[0]:
        raise MeasurementError(
            f"tone fit is rank-deficient for {kept.size} frequencies over {time.size} samples")
    return design, kept, slot


def _phasors(coefficients, slot):
    # c cos(wt) + s sin(wt) = Re((c - js) exp(jwt))
    dc = coefficients[0]
    tones = coefficients[1::2] - 1j * coefficients[2::2]
    return np.array([dc + 0j if index < 0 else tones[index] for index in slot])


def fit_tones(time, signal, freqs, min_separation=None):
    """Joint least-squares phasors A (component = Re(A exp(j 2 pi f t))) and residual rms."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    design, kept, slot = _model(time, freqs, min_separation)
    coefficients = np.linalg.lstsq(design, signal, rcond=None)[0]
    residual = signal - design @ coefficients
    return _phasors(coefficients, slot), float(np.sqrt(np.mean(residual ** 2)))


def envelope(time, signal, freqs, target, window, hop, min_separation=None):
    """Window end times and |phasor| of freqs[target] from a sliding joint fit."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    step = (time[-1] - time[0]) / (time.size - 1)
    if np.abs(np.diff(time) - step).max() > 1e-6 * step:
        raise MeasurementError("envelope needs a uniform time grid, resample with uniform() first")

    width = int(round(window / step)) + 1
    stride = int(round(hop / step))
    if stride < 1:
        raise MeasurementError(f"hop {hop:.6g} s is shorter than the time step {step:.6g} s")
    if width > time.size:
        raise MeasurementError(f"window {window:.6g} s is longer than the record")

    # The grid is uniform, so every window shares one design matrix in local
    # time. Shifting the time origin only rotates each phasor, and |phasor| is
    # all we return, so one pseudo-inverse serves every window.
    local = step * np.arange(width)
    design, kept, slot = _model(local, freqs, min_separation)
    index = slot[target]
    inverse = np.linalg.pinv(design)
    rows = inverse[[0]] if index < 0 else inverse[[1 + 2 * index, 2 + 2 * index]]

    windows = np.lib.stride_tricks.sliding_window_view(signal, width)[::stride]
    amplitudes = np.sqrt(((windows @ rows.T) ** 2).sum(axis=1))
    ends = time[width - 1::stride][:amplitudes.size]
    return ends, amplitudes


def settling_time(end_times, amplitudes, settled, t_enable, tolerance_db=1.0):
    """Time from t_enable to the window end after which the amplitude stays within tolerance."""
    end_times = np.asarray(end_times, dtype=float)
    inside = np.abs(db(amplitudes) - db(settled)) <= tolerance_db
    if not inside[-1]:
        raise MeasurementError(
            f"envelope is still outside {tolerance_db} dB of its settled value at the last window")
    outside = np.flatnonzero(~inside)
    first = outside[-1] + 1 if outside.size else 0
    return float(end_times[first] - t_enable)


# Edges and pulses

def crossings(time, signal, level, direction):
    """Linearly interpolated times at which signal crosses level ("rise" or "fall")."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    below = signal < level
    if direction == "rise":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    elif direction == "fall":
        index = np.flatnonzero(~below[:-1] & below[1:])
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', got {direction!r}")
    before, after = signal[index], signal[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def first_full_pulse_end(time, gate, t_enable, vdd):
    """End (fall below 0.1 vdd) of the gate's first pulse after t_enable to reach 0.9 vdd."""
    rises = crossings(time, gate, 0.9 * vdd, "rise")
    rises = rises[rises > t_enable]
    if not rises.size:
        raise MeasurementError("gate never rises above 0.9 vdd after enable")
    falls = crossings(time, gate, 0.1 * vdd, "fall")
    falls = falls[falls > rises[0]]
    if not falls.size:
        raise MeasurementError("gate rises above 0.9 vdd after enable but never falls below 0.1 vdd")
    return float(falls[0])


def _next_after(times, instant):
    index = np.searchsorted(times, instant, side="right")
    return times[index] if index < times.size else None


def _widest(time, signal, level):
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    widths = [fall - rise for rise in rises if (fall := _next_after(falls, rise)) is not None]
    return max(widths) if widths else None


def gate_shapes(time, gates, vdd, t_from, threshold=0.25):
    """Each gate's peak (V) and widest pulse above threshold and above half swing (ps)."""
    time = np.asarray(time, dtype=float)
    keep = time >= t_from
    shapes = []
    for phase, gate in enumerate(gates, start=1):
        gate = np.asarray(gate, dtype=float)[keep]
        low = _widest(time[keep], gate, threshold)
        half = _widest(time[keep], gate, vdd / 2)
        if low is None:
            raise MeasurementError(f"phase {phase} has no complete pulse above {threshold} V")
        shapes.append({
            "peak_v": float(gate.max()),
            "width_low_ps": low * 1e12,
            "width_half_ps": half * 1e12 if half is not None else 0.0,
        })
    return shapes


def pulse_timing(time, gates, vdd, t_from, threshold=0.25):
    """Width, handover gap, neighbour overlap, spacing error and period of the five gates, in ps."""
    if len(gates) != 5:
        raise MeasurementError(f"pulse timing needs five gates, got {len(gates)}")
    time = np.asarray(time, dtype=float)
    keep = time >= t_from
    time = time[keep]
    gates = [np.asarray(gate, dtype=float)[keep] for gate in gates]

    # Half-swing edges
    half = vdd / 2
    rises = [crossings(time, gate, half, "rise") for gate in gates]
    falls = [crossings(time, gate, half, "fall") for gate in gates]
    if rises[0].size < 2:
        raise MeasurementError("phase 1 has fewer than two rising edges, no period")
    period = (rises[0][-1] - rises[0][0]) / (rises[0].size - 1)

    # Pulse width
    widths = []
    for phase in range(5):
        for rise in rises[phase]:
            fall = _next_after(falls[phase], rise)
            if fall is not None:
                widths.append(fall - rise)
    if not widths:
        raise MeasurementError("no complete gate pulse after the start time")

    # Handovers from phase k to phase k + 1
    gaps = []
    spacing_errors = []
    for phase in range(5):
        following = (phase + 1) % 5
        count = 0
        for rise in rises[following]:
            previous = np.searchsorted(rises[phase], rise, side="right") - 1
            if previous < 0:
                continue
            fall = _next_after(falls[phase], rises[phase][previous])
            if fall is None:
                continue
            gaps.append(rise - fall)
            spacing_errors.append(abs(rise - rises[phase][previous] - period / 5))
            count += 1
        if not count:
            raise MeasurementError(f"no handover from phase {phase + 1} to phase {following + 1}")

    # Neighbour overlap above threshold
    overlap = 0.0
    for phase in range(5):
        both = np.minimum(gates[phase], gates[(phase + 1) % 5])
        starts = crossings(time, both, threshold, "rise")
        ends = crossings(time, both, threshold, "fall")
        if both[0] >= threshold:
            starts = np.concatenate(([time[0]], starts))
        if both[-1] >= threshold:
            ends = np.concatenate((ends, [time[-1]]))
        if starts.size:
            overlap = max(overlap, float((ends - starts).max()))

    return {
        "width_ps": max(widths) * 1e12,
        "gap_ps": min(gaps) * 1e12,
        "overlap_ps": overlap * 1e12,
        "spacing_error_ps": max(spacing_errors) * 1e12,
        "period_ps": period * 1e12,
    }


# Supply

def supply_power_mw(time, i_vdd, vdd, i_tune, vtune, t_from, t_to):
    """Mean power delivered by the VDD and tune sources over [t_from, t_to], in mW."""
    time = np.asarray(time, dtype=float)
    if not (time[0] <= t_from < t_to <= time[-1]):
        raise MeasurementError(
            f"power window {t_from:.6g} to {t_to:.6g} s is outside the record "
            f"{time[0]:.6g} to {time[-1]:.6g} s")

    # ngspice counts current into the positive terminal, so a delivering source reads negative
    power = -(vdd * np.asarray(i_vdd, dtype=float) + vtune * np.asarray(i_tune, dtype=float))

    inner = (time > t_from) & (time < t_to)
    span = np.concatenate(([t_from], time[inner], [t_to]))
    values = np.interp(span, time, power)
    energy = np.sum((values[1:] + values[:-1]) / 2 * np.diff(span))
    return float(energy / (t_to - t_from) * 1e3)


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def printed_figures(path, names=None):
    """The 'name = number' lines of a bench's log, as signoff reads them.

    With names, only those are read, and each must be printed once, as a
    finite number."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if names is None:
            if NUMBER.match(text):
                figures[name] = float(text)
            continue
        if name not in names:
            continue
        if name in figures:
            raise MeasurementError(f"{path}: {name} printed twice")
        try:
            figures[name] = float(text)
        except ValueError:
            raise MeasurementError(f"{path}: {name} is not a number ({text!r})") from None
        if not math.isfinite(figures[name]):
            raise MeasurementError(f"{path}: {name} is not finite")
    if names is None and not figures:
        raise MeasurementError(f"{path}: no figures")
    missing = [name for name in names or () if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return figures
