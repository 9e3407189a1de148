"""Closed loop on transistors: the locked filter with its RTL in d_cosim, against the loop model."""

from dataclasses import replace
import os
import re
import subprocess
import sys
from pathlib import Path

from npath import fll
from npath.blocks import ROOT, run_deck, signoff_environment, wire_loads, write_deck
from npath.fit import TUNE_V, fit_clock
from npath.measure import MeasurementError
from npath.model_bench import CLOCK_RECORDS, corner_value, dac_law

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
    """(time_ns, valid, count, code) of every window the RTL read; the code is
    the one that the window ran at, since the log is written at the read's
    clock edge, before the code moves."""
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
        code_misses += code != state.code
        rows.append((time_ns, code, state.code, count, predicted))
        if valid:
            count_error = max(count_error, abs(count - predicted))
            state = fll.step(replace(state, code=code), count, TARGET)
    return rows, code_misses, count_error, state


def main():
    try:
        # --compare FOLDER VDD reads a finished run again
        if sys.argv[1:2] == ["--compare"]:
            folder, vdd = Path(sys.argv[2]), float(sys.argv[3])
        else:
            folder, header, netlist = signoff_environment()
            vdd = corner_value("SIGNOFF_VDD")
            run_deck(write_deck("model_clock", folder, header, netlist, loads=wire_loads(netlist)), CLOCK_RECORDS)
            run_deck(write_deck("model_dac", folder, header, netlist), ["dac_levels.dat"])
            compile_rtl(folder)
            run_deck(write_deck("locked_loop", folder, header, netlist), ["loop_reads.txt"])

        # the model's law at this corner, from the block runs' records
        _, tune_hz, _ = fit_clock(folder, vdd)
        _, law = dac_law(folder, TUNE_V, tune_hz)
        windows = read_windows(folder / "loop_reads.txt")
        rows, code_misses, count_error, after = compare(windows, law)
        alone = fll.lock(law, TARGET, 0.5, max_windows=len(rows),
                         search_window=SEARCH_WINDOW, track_window=TRACK_WINDOW)
    except (MeasurementError, fll.LoopError, IndexError, ValueError) as error:
        print(f"locked_loop: {error}", file=sys.stderr)
        return 1

    # each window: the RTL's code, the model's code from the RTL's counts,
    # the model's code on its own counts, the RTL's count and the model's
    print("locked_loop: read_us  code  model  model_alone  count  model_count")
    for (time_ns, code, model_code, count, predicted), window in zip(rows, alone.windows):
        print(f"locked_loop: {time_ns / 1e3:7.3f}  {code:4d}  {model_code:5d}  {window.before.code:11d}  "
              f"{count:5d}  {predicted:11d}")
    print(f"loop_windows = {len(rows)}")
    print(f"loop_code_misses = {code_misses}")
    print(f"loop_count_error = {count_error}")
    print(f"loop_code_after = {after.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
