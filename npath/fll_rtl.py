"""Loop logic bench: the RTL in Icarus against the loop model, case by case and window by window."""

from dataclasses import dataclass, field, replace
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from npath import fll

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "fll"
SOURCES = [ROOT / "benches" / "fll_rtl_tb.sv", ROOT / "rtl" / "npath_fll.sv"]
CELL_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
REF_NS = 1e9 / fll.REF_HZ
SIGNALS = ("rst_n", "en", "lock_en")


class BenchError(RuntimeError):
    """The bench could not run or could not read what it ran."""


@dataclass(frozen=True)
class Case:
    name: str
    n: int
    law_mhz: tuple
    drift_ppm_per_us: float
    events: tuple
    stop_us: float
    expect: dict


def linear_law(code0_mhz, code63_mhz, bow=0.0):
    """Ring frequency at each code, falling from code 0 to code 63, with an
    optional bow (a share of the span added at mid-scale)."""
    span = code0_mhz - code63_mhz
    return tuple(code0_mhz - span * c / fll.TOP_CODE + bow * span * 4 * (c / fll.TOP_CODE) * (1 - c / fll.TOP_CODE)
                 for c in range(fll.CODES))


def read_case(path):
    try:
        data = tomllib.loads(Path(path).read_text())
        law = data["law"]
        events = tuple((float(t), str(s), int(v)) for t, s, v in data["events"])
        case = Case(name=Path(path).stem, n=int(data["n"]),
                    law_mhz=linear_law(float(law["code0_mhz"]), float(law["code63_mhz"]), float(law.get("bow", 0.0))),
                    drift_ppm_per_us=float(data.get("drift_ppm_per_us", 0.0)),
                    events=events, stop_us=float(data["stop_us"]), expect=dict(data["expect"]))
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error!r}") from None
    for time, signal, value in case.events:
        if signal not in SIGNALS or value not in (0, 1) or time < 0:
            raise BenchError(f"{path}: bad event {time, signal, value}")
    if list(case.events) != sorted(case.events, key=lambda event: event[0]):
        raise BenchError(f"{path}: events are not in time order")
    return case


def schedule_text(case):
    """The case as the testbench reads it: ckdiv periods in ns, times in ns."""
    lines = [f"target {case.n}", f"drift {case.drift_ppm_per_us:.9g}"]
    lines += [f"period {c} {fll.PRESCALE * 1e3 / f:.9f}" for c, f in enumerate(case.law_mhz)]
    lines.append(f"stop {case.stop_us * 1e3:.3f}")
    lines += [f"at {t * 1e3:.3f} {s} {v}" for t, s, v in case.events]
    return "\n".join(lines) + "\n"


@dataclass
class Read:
    time_ns: float
    open_ns: float
    close_ns: float
    valid: bool
    count: int
    code_before: int
    code_after: int
    locked: bool
    slow: bool
    fast: bool


@dataclass
class Log:
    reads: list = field(default_factory=list)
    events: list = field(default_factory=list)
    unknown: int = -1
    ended: bool = False


def read_log(text):
    """Parse the testbench log: reset and read lines, then unknown and end."""
    log = Log()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            if fields[0] == "reset" and len(fields) == 2:
                log.events.append(("reset", float(fields[1]), None))
            elif fields[0] == "read" and len(fields) == 11:
                values = [float(v) for v in fields[1:4]] + [int(v) for v in fields[4:]]
                read = Read(*values[:3], bool(values[3]), values[4], values[5], values[6],
                            bool(values[7]), bool(values[8]), bool(values[9]))
                log.events.append(("read", read.time_ns, read))
                log.reads.append(read)
            elif fields[0] == "unknown" and len(fields) == 2:
                log.unknown = int(fields[1])
            elif fields[0] == "end" and len(fields) == 2:
                log.ended = True
            else:
                raise ValueError("unknown line")
        except (IndexError, ValueError) as error:
            raise BenchError(f"log line {number} is garbled ({error}): {line!r}") from None
    if not log.ended or log.unknown < 0:
        raise BenchError("the log has no end: the testbench did not finish")
    return log


def ring_hz(case, code, time_ns):
    return case.law_mhz[code] * 1e6 * (1 + case.drift_ppm_per_us * 1e-6 * time_ns / 1e3)


def count_range(case, read):
    """Counts that the gate can give: the whole ckdiv periods in it, or one
    more, and one count either side for the synchronisers' retiming."""
    middle = (read.open_ns + read.close_ns) / 2
    periods = (read.close_ns - read.open_ns) * 1e-9 * ring_hz(case, read.code_before, middle) / fll.PRESCALE
    return math.floor(periods) - 1, math.floor(periods) + 2


def judge(case, log):
    """Every difference between the RTL's log and the loop model for the case."""
    misses = []
    state = fll.State()
    discarded = 0
    previous = None
    for kind, _, read in log.events:
        if kind == "reset":
            state = fll.State()
            previous = None
            continue
        where = f"read at {read.time_ns / 1e3:.2f} us"
        if read.code_before != state.code:
            misses.append(f"{where}: code {read.code_before} before the read, model {state.code}")
            state = replace(state, code=read.code_before)
        if read.valid:
            cycles = round((read.close_ns - read.open_ns) / REF_NS)
            if cycles != state.window:
                misses.append(f"{where}: gate of {cycles} reference cycles, model {state.window}")
            low, high = count_range(case, read)
            if not low <= read.count <= high:
                misses.append(f"{where}: count {read.count} outside {low} to {high}")
            # A locked window is a tracking window, so its rests are as long as it is.
            if previous is not None:
                spacing = round((read.open_ns - previous.open_ns) / REF_NS)
                wanted = state.windows_to_next_count * (previous_window + fll.WINDOW_OVERHEAD)
                if spacing != wanted:
                    misses.append(f"{where}: {spacing} reference cycles since the last counted window, model {wanted}")
            previous, previous_window = read, state.window
            state = fll.step(state, read.count, case.n)
        else:
            discarded += 1
            previous = None
        seen = (read.code_after, read.locked, read.slow, read.fast)
        wanted = (state.code, state.locked, state.slow, state.fast)
        if seen != wanted:
            misses.append(f"{where}: code, locked, slow, fast {seen}, model {wanted}")

    expect = case.expect
    if len(log.reads) < expect.get("reads", 1):
        misses.append(f"{len(log.reads)} windows read, at least {expect.get('reads', 1)} expected")
    if log.reads:
        last = log.reads[-1]
        low, high = expect["code"]
        if not low <= last.code_after <= high:
            misses.append(f"final code {last.code_after}, expected {low} to {high}")
        for flag in ("locked", "slow", "fast"):
            if flag in expect and getattr(last, flag) != expect[flag]:
                misses.append(f"final {flag} {getattr(last, flag)}, expected {expect[flag]}")
    if discarded < expect.get("discarded", 0):
        misses.append(f"{discarded} windows thrown away, at least {expect['discarded']} expected")
    if "discarded" not in expect and discarded:
        misses.append(f"{discarded} windows thrown away, none expected")
    return misses


def compile_bench(folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [cells / name for name in CELL_MODELS]
    for path in SOURCES + models:
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    image = folder / "fll_rtl.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "fll_rtl_tb", "-o", str(image)] + [str(p) for p in SOURCES + models],
                            capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed, see {folder / 'iverilog.log'}")
    return image


def run_case(image, folder, case):
    schedule = folder / f"{case.name}.case"
    log_path = folder / f"{case.name}.log"
    schedule.write_text(schedule_text(case))
    result = subprocess.run(["vvp", "-n", str(image), f"+case={schedule}", f"+log={log_path}"],
                            capture_output=True, text=True)
    (folder / f"{case.name}.vvp.log").write_text(result.stdout + result.stderr)
    # vvp reports some run-time errors and still exits 0
    if result.returncode != 0 or "ERROR" in result.stdout + result.stderr or not log_path.is_file():
        raise BenchError(f"{case.name}: vvp failed, see {case.name}.vvp.log")
    return read_log(log_path.read_text())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "fll_rtl"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        paths = sorted(CASES.glob("*.toml"))
        if not paths:
            raise BenchError(f"no cases in {CASES}")
        cases = [read_case(path) for path in paths]
        image = compile_bench(folder)
        failures, unknown, windows = 0, 0, 0
        for case in cases:
            log = run_case(image, folder, case)
            misses = judge(case, log)
            unknown += log.unknown
            windows += len(log.reads)
            if misses:
                failures += 1
                print(f"fll_rtl: case {case.name} missed: " + "; ".join(misses[:3]))
            else:
                print(f"fll_rtl: case {case.name} passed, {len(log.reads)} windows")
    except BenchError as error:
        print(f"fll_rtl: {error}", file=sys.stderr)
        return 1
    print(f"cases = {len(cases)}")
    print(f"windows = {windows}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
