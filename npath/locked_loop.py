"""Closed loop on transistors: the locked filter with its RTL in d_cosim, against the loop model."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from npath import fll
from npath.blocks import ROOT, run_deck, signoff_environment, write_deck
from npath.measure import MeasurementError
from npath.model_bench import CLOCK_RECORDS, corner_value, loop_law
from npath.blocks import wire_loads
from npath.fit import TUNE_V, fit_clock

# Short windows, so that a transient of the whole circuit holds a few code
# updates: 8 and 16 reference cycles in place of 256 and 512.
SEARCH_WINDOW = 8
TRACK_WINDOW = 16
TARGET = 91
CELL_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
READ = re.compile(r"^read (\S+) ([01]) (\d+) (\d+)$")


def compile_rtl(folder):
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    image = folder / "npath_fll_loop.vvp"
    command = ["iverilog", "-g2012", "-s", "npath_fll_cosim", "-DSHORT_WINDOWS",
               f"-DSEARCH_WINDOW={SEARCH_WINDOW}", f"-DTRACK_WINDOW={TRACK_WINDOW}", "-o", str(image),
               str(ROOT / "benches/npath_fll_cosim.v"), str(ROOT / "rtl/npath_fll.sv")]
    command += [str(cells / name) for name in CELL_MODELS]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed: {result.stderr.strip()[-400:]}")
    return image


def read_windows(path):
    """(time_ns, valid, count, code after the read) of every window the RTL read."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    windows = []
    for line in lines:
        match = READ.match(line.strip())
        if not match:
            raise MeasurementError(f"{path}: garbled line {line!r}")
        windows.append((float(match.group(1)), match.group(2) == "1", int(match.group(3)), int(match.group(4))))
    if not windows:
        raise MeasurementError(f"{path}: no window was read")
    return windows


def compare(windows, law):
    """Each window's code and count against the loop model's for the same law.

    The model steps from the RTL's own count, so one stray count does not
    shift every later window; the count itself is held against the law's."""
    state = fll.State(search_window=SEARCH_WINDOW, track_window=TRACK_WINDOW)
    rows, code_misses, count_error = [], 0, 0
    for time_ns, valid, count, code in windows:
        predicted = fll.window_count(law[state.code], state.window, 0.5)
        before = state.code
        if valid:
            state = fll.step(state, count, TARGET)
            count_error = max(count_error, abs(count - predicted))
        code_misses += code != state.code
        rows.append((time_ns, before, count, predicted, code, state.code))
    return rows, code_misses, count_error


def main():
    try:
        folder, header, netlist = signoff_environment()
        vdd = corner_value("SIGNOFF_VDD")

        # the model's law at this corner, from the block runs
        run_deck(write_deck("model_clock", folder, header, netlist, loads=wire_loads(netlist)), CLOCK_RECORDS)
        _, tune_hz, _ = fit_clock(folder, vdd)
        _, law = loop_law(folder, header, netlist, TUNE_V, tune_hz)

        compile_rtl(folder)
        run_deck(write_deck("locked_loop", folder, header, netlist), ["loop_reads.txt"])
        windows = read_windows(folder / "loop_reads.txt")
        rows, code_misses, count_error = compare(windows, law)
    except (MeasurementError, fll.LoopError) as error:
        print(f"locked_loop: {error}", file=sys.stderr)
        return 1

    print("locked_loop: time_us  code  count  model_count  code_after  model_code_after")
    for time_ns, before, count, predicted, code, model_code in rows:
        print(f"locked_loop: {time_ns / 1e3:7.3f}  {before:4d}  {count:5d}  {predicted:11d}  {code:10d}  {model_code:16d}")
    print(f"loop_windows = {len(rows)}")
    print(f"loop_code_misses = {code_misses}")
    print(f"loop_count_error = {count_error}")
    print(f"loop_final_code = {rows[-1][4]}")
    print(f"model_final_code = {fll.lock(law, TARGET, 0.5, search_window=SEARCH_WINDOW, track_window=TRACK_WINDOW).state.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
