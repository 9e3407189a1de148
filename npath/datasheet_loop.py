"""The datasheet's sections on the locked filter, npath_locked, each beside the figures it reads."""

import json
import re
from pathlib import Path

import numpy as np

from npath import fll, locked_loop, reach
from npath.measure import MeasurementError
from npath.sheet import (CORNERS, RUNS, axes, bench_figures, filter_power, heading, model_logs, need, netlist_kinds,
                         netlist_text, number, paragraph, save, shared, small, spoken, table, worst)

CHANNEL1 = 91
LOCK_TOLERANCE_PCT = 0.3
MAIN = f"``{RUNS['main'][1]}``"


def bench_run(records, bench, corner="tt", run="main"):
    """What a bench of a sign-off run simulated, in words, from its netlists."""
    return netlist_text(netlist_kinds(records.main(bench, corner, "cells.spice", run)))


def cycles_us(cycles):
    return cycles / fll.REF_HZ * 1e6


# Ports and timing

WINDOW_CYCLES = {window: window + fll.WINDOW_OVERHEAD for window in (fll.SEARCH_WINDOW, fll.TRACK_WINDOW)}
SHORTEST_LOCK = fll.START_CYCLES + fll.SEARCH_BITS * WINDOW_CYCLES[fll.SEARCH_WINDOW] + \
    fll.LOCK_WINDOWS * WINDOW_CYCLES[fll.TRACK_WINDOW]
LOCKED_UPDATE = (1 + fll.REST_WINDOWS) * WINDOW_CYCLES[fll.TRACK_WINDOW]


def locked_ports(records):
    search, track = fll.SEARCH_WINDOW, fll.TRACK_WINDOW
    lines = heading("Locked filter", "-")
    lines += [
        *paragraph(
            "``npath_locked`` is the filter with a frequency-locked loop on its tune pin. A 6-bit tune DAC",
            "(``npath_tunedac``) drives ``tune`` from a string of rppd resistors, a prescaler",
            f"(``npath_prescaler``) divides the ring by {fll.PRESCALE}, and the loop logic (``npath_fll``) counts the",
            "divided ring over a window of reference cycles and steps the code until the ring sits at N times",
            f"{fll.REF_HZ / 1e6:.1f} MHz. Every channel centre of IEEE 802.15.4 HRP UWB is such a multiple, and",
            f"N = {CHANNEL1} gives {CHANNEL1 * fll.REF_HZ / 1e6:.1f} MHz, channel 1. A higher code is a higher tune",
            f"and a slower ring. After reset the code is {fll.RESET_CODE}, near the filter's mid tune.",
        ),
        table(["Port", "Direction", "Description"], [
            ["in", "input", "RF input at 0 V DC, from a 50 ohm source"],
            ["out", "output", "filtered output at 0 V DC, into the next stage (a cap_cmim of 100 fF at tt "
                             "in every figure)"],
            ["en", "input", "enable, high to run; low stops the ring, holds every switch open and "
                            "turns the DAC's string off"],
            ["ref", "input", f"reference clock, {fll.REF_HZ / 1e6:.1f} MHz CMOS square wave"],
            ["rst_n", "input", f"asynchronous reset of the loop logic, active low; the code returns to "
                               f"{fll.RESET_CODE}"],
            ["lock_en", "input", "high: the loop measures and steers the code; low: the code holds"],
            ["target[7:0]", "input", f"N, static while the loop runs; the loop sets fc = N x "
                                     f"{fll.REF_HZ / 1e6:.1f} MHz"],
            ["locked", "output", f"the last {fll.LOCK_WINDOWS} counted windows fell inside the dead band"],
            ["slow", "output", "the code is at 0 and the ring is still too slow: N is above the tuning range"],
            ["fast", "output", f"the code is at {fll.TOP_CODE} and the ring is still too fast: N is below "
                               "the tuning range"],
            ["vdd, vss", "supply", "1.08 to 1.32 V"],
        ]),
        "",
        *paragraph(
            "The loop runs while ``en`` and ``lock_en`` are both high. Its timing, in reference cycles:",
        ),
        table(["Item", "Timing"], [
            ["ref", "may keep running while ``en`` or ``lock_en`` is low, when it clocks only a two-flop "
                    "synchroniser and a clock gate"],
            ["rst_n", "asynchronous; while it is low ``locked``, ``slow`` and ``fast`` are low and the ring's "
                      "clock tap is shut"],
            ["en and lock_en high", f"the loop's clock starts {fll.START_CYCLES} cycles later, through the "
                                    "synchroniser"],
            ["target", "static while both are high; it is compared with the count at each read"],
            ["search window", f"{search} cycles ({cycles_us(search):.2f} us) of count, "
                              f"{WINDOW_CYCLES[search]} cycles from start to read, {fll.SEARCH_BITS} of them"],
            ["tracking window", f"{track} cycles ({cycles_us(track):.2f} us) of count, "
                                f"{WINDOW_CYCLES[track]} cycles from start to read"],
            ["rests", f"once locked, {fll.REST_WINDOWS} windows of {WINDOW_CYCLES[track]} cycles with the clock "
                      f"tap shut after each counted window, so a read every {LOCKED_UPDATE} cycles "
                      f"({cycles_us(LOCKED_UPDATE):.1f} us)"],
            ["code, locked, slow, fast", "change only at a counted window's read, on a rising edge of ref, and "
                                         "hold while ``en`` or ``lock_en`` is low"],
            ["en or lock_en low in a window", "the window is thrown away however short the low is, and the "
                                              "code holds"],
            ["en or lock_en low in a rest", "the rests end, so the next window counts"],
            ["shortest lock", f"{SHORTEST_LOCK} cycles ({cycles_us(SHORTEST_LOCK):.1f} us) from both high: "
                              f"the search and {fll.LOCK_WINDOWS} tracking windows in the band"],
        ]),
        "",
        *paragraph(
            f"The count of a ring exactly at N f_ref over a tracking window is {track} N / {fll.PRESCALE}, and the",
            "code steps once a window while the count is outside a dead band of N/16 + 1 counts either side.",
        ),
    ]
    return lines


def radio_use(records):
    lines = heading("Using the loop in a radio", "~")
    lines += [
        *paragraph(
            "A radio calibrates once after power-up. It releases ``rst_n``, sets ``target``, raises ``en`` and",
            "``lock_en`` and waits for ``locked``, which takes the lock time given below, and then lowers",
            "``lock_en``. The code holds from then on, so each wake-up gets the calibrated centre at once",
            "with the filter's own enable time. The loop can also be left running while the radio listens.",
            "It then keeps the centre on the reference as the temperature drifts, but only windows in which",
            "``en`` stayed high count, because a sleep, however short, throws the window in progress away.",
            "A radio that listens in stretches shorter than a tracking window",
            f"({cycles_us(WINDOW_CYCLES[fll.TRACK_WINDOW]):.1f} us) never updates the code, and should",
            "calibrate again from time to time instead.",
        ),
        *paragraph(
            "If ``slow`` or ``fast`` rises, N lies outside the tuning range of this die at this supply and",
            "temperature. The code stays at its end, the nearest the filter can get, and the flag clears",
            "once the count comes back inside the band.",
        ),
    ]
    return lines


# Lock at the corners

def read_law(path):
    """Ring frequency at each code from the model bench's record: the DAC's
    levels through the tuning law at the corner."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError:
        raise MeasurementError(f"{path}: no model record; run {RUNS['main'][1]}") from None
    except json.JSONDecodeError:
        raise MeasurementError(f"{path}: not a model record") from None
    try:
        return fll.ring_law(record["tune_v"], record["tune_hz"], record["dac_levels"])
    except (KeyError, TypeError, ValueError):
        raise MeasurementError(f"{path}: no tuning law or DAC levels") from None


@shared
def corner_laws(records):
    return {corner: read_law(records.main("model", corner, "terms.json")) for corner in CORNERS}


LOCK_FIGURES = ("law_code0_mhz", "law_code63_mhz", "fll_n", "fll_code", "fll_flag", "lock_error_pct", "lock_us",
                "fll91_code", "fll91_flag", "lock91_error_pct", "lock91_us")


def lock_figures(records):
    logs = model_logs(records)
    for corner, figures in logs.items():
        need(figures, LOCK_FIGURES, f"model bench at {corner}")
    return logs


def lock_trace(lock):
    """Time in us and code at the start of each window and at the last read,
    for a step plot."""
    times = [window.start_s * 1e6 for window in lock.windows]
    codes = [window.before.code for window in lock.windows]
    last = lock.windows[-1]
    times.append(lock.settle_s * 1e6 if np.isfinite(lock.settle_s) else
                 (last.start_s + (last.before.window + fll.WINDOW_OVERHEAD) / fll.REF_HZ) * 1e6)
    codes.append(last.after.code)
    return np.array(times), np.array(codes)


def plot_lock(law, loop_record, path):
    lock = fll.worst_lock(law, CHANNEL1)
    times, codes = lock_trace(lock)
    target_mhz = CHANNEL1 * fll.REF_HZ / 1e6
    figure, panels = axes(4.6 if loop_record else 2.8, rows=2 if loop_record else 1)
    upper = panels[0] if loop_record else panels
    upper.step(times, law[codes] / 1e6, where="post", color="C0", label="ring frequency")
    upper.axhspan(target_mhz * (1 - LOCK_TOLERANCE_PCT / 100), target_mhz * (1 + LOCK_TOLERANCE_PCT / 100),
                  color="C2", alpha=0.3, label=f"N = {CHANNEL1}, +-{LOCK_TOLERANCE_PCT}%")
    upper.set_ylabel("ring (MHz)")
    upper.set_xlabel("time from lock_en (us)")
    upper.grid(alpha=0.3)
    twin = upper.twinx()
    twin.step(times, codes, where="post", color="C1", linestyle="--", label="code")
    twin.set_ylabel("code")
    twin.set_ylim(-2, 66)
    upper.legend(fontsize=7, loc="upper right")
    twin.legend(fontsize=7, loc="lower right")
    if loop_record:
        lower = panels[1]
        reads = np.array([window["read_us"] for window in loop_record])
        lower.step(reads, [window["model_code"] for window in loop_record], where="pre", color="C1",
                   label="loop model, same counts")
        lower.plot(reads, [window["code"] for window in loop_record], "o", color="C3", markersize=5,
                   label="transistors")
        lower.set_xlabel("read, from the start of the run with short windows (us)")
        lower.set_ylabel("code of the window")
        lower.grid(alpha=0.3)
        lower.legend(fontsize=7)
    save(figure, path)
    return lock


def loop_record(records):
    """The closed loop's run, its netlists in words and its windows on
    transistors, or no windows where that run has left no record."""
    path = records.path("locked_loop")
    if not path.exists():
        return None, None
    source, windows = locked_loop.read_record(path)
    match = re.search(r"from (make locked-loop CORNER=\w+) in \S+, on (.+); do not edit\.$", source)
    if not match:
        raise MeasurementError(f"{path}: its first line names no run")
    return match.groups(), windows


def lock_row(corner, figures, law):
    targets = fll.lock_range(law)
    span = reach.targets({"lock_n_min": min(targets, default=0), "lock_n_max": max(targets, default=0),
                          "lock_n_count": len(targets)})
    flag = int(figures["fll_flag"])
    middle = f"{figures['lock_error_pct']:+.2f}" if flag == 0 else f"{reach.FLAGS.get(flag, flag)}"
    return [corner, f"{figures['law_code0_mhz']:.1f}", f"{figures['law_code63_mhz']:.1f}", span,
            f"{int(figures['fll_n'])}", f"{int(figures['fll_code'])}", middle, f"{figures['lock_us']:.1f}",
            reach.channel1(figures), f"{figures['lock91_us']:.1f}"]


def lock_section(records):
    figures = lock_figures(records)
    laws = corner_laws(records)
    run, windows = loop_record(records)
    records.out.mkdir(parents=True, exist_ok=True)
    lock = plot_lock(laws["tt"], windows, records.out / "lock_tt.png")
    worst_corner, worst_error = worst(figures, "lock_error_pct", key=abs)
    slowest_corner, slowest = worst(figures, "lock_us")
    locking = [corner for corner in CORNERS if int(figures[corner]["fll91_flag"]) == 0]

    if windows:
        transistors = (
            f"The lower plot is the closed loop on transistors, ``{run[0]}`` ({run[1]}, the RTL in "
            f"d_cosim), with windows shortened to {locked_loop.SEARCH_WINDOW} and {locked_loop.TRACK_WINDOW} "
            "reference cycles. Its points are the codes that the RTL read, and the line is the loop model "
            "stepped on the same counts.")
    else:
        transistors = (f"The closed loop on transistors (``{RUNS['locked_loop'][1]}``) has left no record, "
                       "so no transistor points are shown.")

    lines = heading("Lock", "~")
    lines += [
        ".. image:: lock_tt.png",
        "",
        *paragraph(
            f"A lock to N = {CHANNEL1} from ``lock_en`` at tt in the loop model, on the ring's frequency at",
            f"each code from the model bench's block runs of {MAIN} ({bench_run(records, 'model')}),",
            "at the phase of the count that leaves the largest error. The binary search sets one bit a",
            f"window, and the loop then tracks until {fll.LOCK_WINDOWS} windows in a row fall in the band. It",
            f"settles at code {lock.state.code}, {lock.error_pct:+.2f}% from the target,",
            f"{lock.settle_s * 1e6:.1f} us after ``lock_en``.",
            transistors,
        ),
        table(["Corner", "Code 0 (MHz)", "Code 63 (MHz)", "N that lock", "Middle N", "Code", "Error (%)", "Lock (us)",
               f"N = {CHANNEL1}", "Lock (us)"],
              [lock_row(corner, figures[corner], laws[corner]) for corner in CORNERS]),
        "",
        *paragraph(
            f"The loop model at each corner ({MAIN}, model bench), for the N nearest the middle of the",
            f"corner's range and for N = {CHANNEL1}. The ring's range at each code comes from the clock",
            "path's block runs through the DAC's levels, and the N that lock are every N that reaches",
            "``locked`` at each of four phases of the count. Each error is the worst of those phases, and a",
            "lock time runs from ``lock_en`` to the read that raises ``locked``, ``slow`` or ``fast``. The",
            f"largest error in the middle of the range is {worst_error:+.2f}% ({worst_corner}), and the",
            f"longest lock there takes {slowest:.1f} us ({slowest_corner}). Channel 1 locks at",
            f"{spoken(locking) if locking else 'no corner'}.",
        ),
    ]
    return lines


# Tuning law and reach

def plot_laws(laws, path):
    target_mhz = CHANNEL1 * fll.REF_HZ / 1e6
    figure, axis = axes(3.2)
    codes = np.arange(fll.CODES)
    for index, corner in enumerate(CORNERS):
        axis.plot(codes, laws[corner] / 1e6, color=f"C{index}", label=corner)
    axis.axhspan(target_mhz * (1 - LOCK_TOLERANCE_PCT / 100), target_mhz * (1 + LOCK_TOLERANCE_PCT / 100),
                 color="0.3", alpha=0.5, label=f"N = {CHANNEL1}, +-{LOCK_TOLERANCE_PCT}%")
    axis.set_xlabel("code")
    axis.set_ylabel("ring frequency (MHz)")
    axis.set_xlim(0, fll.TOP_CODE)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    save(figure, path)


def reach_rows(points, corners):
    rows = []
    for point in points:
        rows.append(([point["corner"]] if corners else []) + [
            f"{point['temp_c']:.0f}", f"{point['vdd_v']:.2f}", f"{point['law_code0_mhz']:.1f}",
            f"{point['law_code63_mhz']:.1f}", reach.targets(point), reach.channel1(point)])
    return rows


def reach_section(records):
    laws = corner_laws(records)
    record = reach.read_record(records.path("reach"))
    supply = sorted(record["supply"]["points"], key=lambda point: (point["temp_c"], point["vdd_v"]))
    records.out.mkdir(parents=True, exist_ok=True)
    plot_laws(laws, records.out / "law.png")
    columns = ["Temp. (C)", "VDD (V)", "Code 0 (MHz)", "Code 63 (MHz)", "N that lock", f"N = {CHANNEL1}"]

    lines = heading("Tuning law and reach", "~")
    lines += [
        ".. image:: law.png",
        "",
        *paragraph(
            f"The ring's frequency against the code at every corner ({MAIN}, model bench: the clock path's",
            "tuning law taken at the DAC's 64 levels, loop model). The grey band is channel 1 within the",
            f"lock's tolerance of +-{LOCK_TOLERANCE_PCT}%. The law is fitted to block runs of the extracted clock",
            "path, and the model bench holds it to the whole extracted core's ring at three tune points.",
        ),
        *paragraph(
            "The supply moves the ring by more than the whole tune range, so the reach depends on the",
            f"supply as well as the process. ``{RUNS['reach'][1]}`` runs the clock path's and the DAC's",
            "block runs and the loop model alone at tt over supply and temperature",
            f"(``{record['supply']['run']}``):",
        ),
        table(columns, reach_rows(supply, corners=False)),
        "",
        *paragraph(
            "and at the four outer corners, each at its own supply and temperature",
            f"(``{record['corners']['run']}``):",
        ),
        table(["Corner"] + columns, reach_rows(record["corners"]["points"], corners=True)),
        "",
        *paragraph(
            "Where ``slow`` or ``fast`` is set, the figure is how far the ring at its end code sits from the",
            "target.",
        ),
    ]
    return lines


# Tune DAC

DAC_FIGURES = ("code0_v", "code32_v", "code63_v", "code63_drop_mv", "min_step_mv", "max_step_mv", "settle_ns",
               "settle_100mv_ns", "power_uw")


def dac_section(records):
    figures = bench_figures(records, "tunedac", DAC_FIGURES, log="run.log")
    step_corner, step = worst(figures, "min_step_mv", key=lambda value: -value)
    start_corner, start = worst(figures, "settle_ns")
    power_corner, power = worst(figures, "power_uw")
    order = "monotonic at every corner" if step > 0 else f"not monotonic at {step_corner}"

    lines = heading("Tune DAC", "~")
    lines += [
        table(["Corner", "Code 0 (V)", "Code 32 (V)", "Code 63 (V)", "Code 63 drop (uV)", "Smallest step (mV)",
               "Largest step (mV)", "Start (ns)", "To 100 mV (ns)", "Power (uW)"],
              [[corner, f"{f['code0_v']:.4f}", f"{f['code32_v']:.4f}", f"{f['code63_v']:.7f}",
                f"{f['code63_drop_mv'] * 1e3:.2f}", f"{f['min_step_mv']:.2f}", f"{f['max_step_mv']:.2f}",
                f"{f['settle_ns']:.2f}", f"{f['settle_100mv_ns']:.2f}", f"{f['power_uw']:.0f}"]
               for corner, f in figures.items()]),
        "",
        *paragraph(
            f"The tunedac bench of {MAIN} ({bench_run(records, 'tunedac')}): every code into the",
            "ring's stopped tune node with its well current, and the start at code 32 into the running ring.",
            f"The DAC is {order}, with its smallest step {step:.2f} mV at {step_corner}. The levels are",
            "fractions of vdd, so they follow the corner's supply. The start is the time from ``en`` until",
            f"``tune`` stays within half a step of its level, at most {start:.2f} ns ({start_corner}), and the",
            f"string draws at most {power:.0f} uW ({power_corner}) while ``en`` is high.",
        ),
    ]
    return lines


# Prescaler

PRESCALER_FIGURES = ("ratio_error", "ring_ghz", "ckdiv_mhz", "power_uw", "idle_ua")


def prescaler_section(records):
    figures = bench_figures(records, "prescaler", PRESCALER_FIGURES, log="run.log")
    wrong = [corner for corner, f in figures.items() if f["ratio_error"] != 0]
    power_corner, power = worst(figures, "power_uw")
    idle_corner, idle = worst(figures, "idle_ua")
    division = (f"exactly {fll.PRESCALE} at every corner" if not wrong
                else f"off at {spoken(wrong)}")

    lines = heading("Prescaler", "~")
    lines += [
        table(["Corner", "Ring (GHz)", "ckdiv (MHz)", "Cycles off", "Power (uW)", "ck held (nA)"],
              [[corner, f"{f['ring_ghz']:.3f}", f"{f['ckdiv_mhz']:.1f}", f"{f['ratio_error']:.0f}",
                f"{f['power_uw']:.0f}", f"{f['idle_ua'] * 1e3:.1f}"] for corner, f in figures.items()]),
        "",
        *paragraph(
            f"The prescaler bench of {MAIN} ({bench_run(records, 'prescaler')}), with the ring",
            "at 0.7 V of tune, its fastest. Cycles off is the count of ``ck`` over 64 ``ckdiv`` periods less",
            f"{fll.PRESCALE} for each. The division is {division}. The prescaler draws at most {power:.0f} uW",
            f"while dividing ({power_corner}) and {idle * 1e3:.1f} nA with ``ck`` held ({idle_corner}).",
        ),
    ]
    return lines


# Loop logic

LOGIC_FIGURES = ("violations", "slack_slow_ns", "slack_fast_ns", "setup_slow_ns", "hold_slow_ns", "setup_fast_ns",
                 "hold_fast_ns", "area_um2", "ckdiv_mean_period_ns", "logic_power_uw")


@shared
def logic_figures(records):
    return bench_figures(records, "fll_flow", LOGIC_FIGURES, corners=["tt"])["tt"]


def logic_section(records):
    logic = logic_figures(records)
    lines = heading("Loop logic", "~")
    lines += [
        table(["Figure", "Value"], [
            ["routing violations", f"{logic['violations']:.0f}"],
            ["setup and hold slack, slow library, 5% derate", f"{logic['setup_slow_ns']:.3f} ns, "
                                                               f"{logic['hold_slow_ns']:.3f} ns"],
            ["setup and hold slack, fast library, 5% derate", f"{logic['setup_fast_ns']:.3f} ns, "
                                                               f"{logic['hold_fast_ns']:.3f} ns"],
            ["area", f"{logic['area_um2']:.0f} um2"],
            ["power while locked, estimate", f"{logic['logic_power_uw']:.0f} uW"],
        ]),
        "",
        *paragraph(
            f"The fll_flow bench of {MAIN}, on the logic as routed by the kit's stock OpenROAD flow",
            "(``make logic``). Its slack is that of the routed netlist with its extracted wiring, at the slow",
            "(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries. The power is an estimate, OpenROAD's",
            "``report_power`` on the typical library with the activity of an Icarus run of the routed",
            "netlist from the lock on, so it holds counted windows and rests in their proportion, with",
            f"``ckdiv`` at its mean rate over that run ({1e3 / logic['ckdiv_mean_period_ns']:.1f} MHz) and the",
            "reference at 38.4 MHz. No simulation here checks it.",
        ),
    ]
    return lines


# Power with the loop

# ck_en rises as a window starts and falls two reference cycles after its gate closes.
CK_EN_AFTER_GATE = 2


def tap_duty(window=fll.TRACK_WINDOW, rests=fll.REST_WINDOWS):
    """Share of the time that the ring's clock tap runs once locked: one
    window in 1 + rests, and in it from the start to just after the gate."""
    return (fll.GATE_OPEN + window + CK_EN_AFTER_GATE) / (window + fll.WINDOW_OVERHEAD) / (1 + rests)


def loop_power(dac_uw, dividing_uw, held_ua, logic_uw, vdd=1.2, duty=None):
    """The loop's blocks in mW once locked: the DAC's string all the time,
    the prescaler dividing for the tap's duty and held otherwise, and the
    logic's own estimate, which already holds the rests."""
    duty = tap_duty() if duty is None else duty
    if not 0 < duty <= 1:
        raise MeasurementError(f"a duty of {duty} is not a share of the time")
    prescaler = duty * dividing_uw + (1 - duty) * held_ua * vdd
    return {"dac_mw": dac_uw / 1e3, "prescaler_mw": prescaler / 1e3, "logic_mw": logic_uw / 1e3,
            "loop_mw": (dac_uw + prescaler + logic_uw) / 1e3}


def locked_power_section(records):
    blocks = filter_power(records)
    dac = bench_figures(records, "tunedac", ("power_uw",), corners=["tt"], log="run.log")["tt"]
    prescaler = bench_figures(records, "prescaler", ("power_uw", "idle_ua"), corners=["tt"], log="run.log")["tt"]
    locked = bench_figures(records, "locked", ("power_mw",), corners=["tt"])["tt"]
    logic = logic_figures(records)
    duty = tap_duty()
    loop = loop_power(dac["power_uw"], prescaler["power_uw"], prescaler["idle_ua"], logic["logic_power_uw"],
                      duty=duty)
    total = blocks["total_mw"] + loop["loop_mw"]

    lines = heading("Power with the loop", "~")
    lines += [
        table(["Block", "Power at tt (mW)", "Run"], [
            ["ring", f"{blocks['ring_mw']:.2f}", f"``{RUNS['power'][1]}``, extracted core"],
            ["pulse generator", f"{blocks['pulses_mw']:.2f}", "same"],
            ["drivers", f"{blocks['drivers_mw']:.2f}", "same"],
            ["power-down", small(blocks["powerdown_mw"]), "same"],
            ["tune pin", small(blocks["tune_mw"]), "same"],
            ["tune DAC", f"{loop['dac_mw']:.2f}", f"tunedac bench, {bench_run(records, 'tunedac')}"],
            ["prescaler", f"{loop['prescaler_mw']:.3f}", f"prescaler bench at {100 * duty:.1f}% duty, "
                                                         f"{bench_run(records, 'prescaler')}"],
            ["loop logic", f"{loop['logic_mw']:.2f}", "fll_flow bench, an estimate"],
            ["total", f"{total:.2f}", ""],
        ]),
        "",
        *paragraph(
            "The power of the locked filter at tt once it is locked, block by block, with the loop",
            f"tracking. Once locked, a window is counted in {1 + fll.REST_WINDOWS} and the ring's clock tap is",
            f"shut otherwise, so the prescaler divides for {100 * duty:.1f}% of the time, from each counted",
            "window's start until two reference cycles after its gate. Its power is",
            f"{prescaler['power_uw']:.0f} uW while dividing and its leakage with ``ck`` held otherwise. The DAC's",
            "string draws all the time that ``en`` is high. The logic's figure is the flow's estimate, which",
            f"holds the rests. The loop adds {loop['loop_mw']:.2f} mW to the filter's {blocks['total_mw']:.2f} mW.",
            f"With the code held (``lock_en`` low) the locked bench of {MAIN} measures",
            f"{locked['power_mw']:.2f} mW for the core, the DAC, the still prescaler and the logic's output",
            "buffers.",
        ),
    ]
    return lines


# Power-down

def powerdown_section(records):
    sleep = bench_figures(records, "locked_sleep", ("idd_ua", "tune_low", "ck_en_max"), corners=["ff_hot"],
                          log="run.log", run="top")["ff_hot"]
    lines = heading("Power-down", "~")
    lines += [
        *paragraph(
            "With ``en`` low, ``lock_en`` high and ``ref`` running, the locked filter draws",
            f"{sleep['idd_ua']:.2f} uA from vdd at ff_hot (locked_sleep bench of ``{RUNS['top'][1]}``,",
            f"{bench_run(records, 'locked_sleep', 'ff_hot', 'top')}, the logic's cells among them at transistor",
            "level). The reference then clocks only the synchroniser and the clock gate. ``tune`` stays at",
            f"{sleep['tune_low']:.3f} V or above, because a PMOS holds it at vdd while the DAC's string is off,",
            f"and ``ck_en`` stays under {number(sleep['ck_en_max'] * 1e3, 3)} mV.",
        ),
    ]
    return lines


# Layout of the locked filter

def cell_size_um(gds, cell):
    """Width and height of a cell's bounding box in a GDS file, in um."""
    import klayout.db

    gds = Path(gds)
    if not gds.exists():
        raise MeasurementError(f"{gds}: no layout; run {RUNS['locked_gds'][1]}")
    layout = klayout.db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError:
        raise MeasurementError(f"{gds}: not a GDS file") from None
    found = layout.cell(cell)
    if found is None:
        raise MeasurementError(f"{gds}: no cell {cell}")
    box = found.dbbox()
    if box.empty():
        raise MeasurementError(f"{gds}: {cell} is empty")
    return box.width(), box.height()


def locked_layout_section(records):
    picture = records.out / "locked_layout.png"
    if not picture.exists():
        raise MeasurementError(f"{picture}: no picture of npath_locked; run make plots")
    width, height = cell_size_um(records.path("locked_gds"), "npath_locked")
    lines = heading("Layout of the locked filter", "~")
    lines += [
        ".. image:: locked_layout.png",
        "",
        *paragraph(
            f"``npath_locked`` as drawn, {width:.0f} um by {height:.0f} um: the core, the tune DAC and the",
            "loop logic's routed GDS from the stock flow, written by ``make plots``.",
        ),
    ]
    return lines


SECTIONS = {
    "locked_ports": locked_ports, "radio": radio_use, "lock": lock_section, "reach": reach_section,
    "dac": dac_section, "prescaler": prescaler_section, "logic": logic_section,
    "locked_power": locked_power_section, "powerdown": powerdown_section, "locked_layout": locked_layout_section,
}
