"""Reach table: the tuning range and the lock to channel 1 over supply and temperature."""

import argparse
import sys
from pathlib import Path

from npath.measure import MeasurementError, printed_figures

FIGURES = ("vdd_v", "temp_c", "law_code0_mhz", "law_code63_mhz", "fll91_code", "fll91_flag", "lock91_error_pct")
FLAGS = {-1: "slow", 0: "locked", 1: "fast"}


def read_run(log):
    """The figures that one reach run printed."""
    return printed_figures(log, FIGURES)


def table(runs):
    """Rows sorted by temperature then supply, as text."""
    if not runs:
        raise MeasurementError("no reach runs")
    lines = ["temp C  vdd V   code 0 MHz  code 63 MHz  N = 91",
             "------  -----   ----------  -----------  ------------------------"]
    for run in sorted(runs, key=lambda r: (r["temp_c"], r["vdd_v"])):
        flag = int(run["fll91_flag"])
        if flag not in FLAGS:
            raise MeasurementError(f"flag {flag} is not -1, 0 or 1")
        state = FLAGS[flag]
        outcome = (f"{state} at code {int(run['fll91_code'])}, {run['lock91_error_pct']:+.2f}%"
                   if flag == 0 else f"{state}, {run['lock91_error_pct']:+.1f}% off")
        lines.append(f"{run['temp_c']:6.0f}  {run['vdd_v']:5.2f}   {run['law_code0_mhz']:10.1f}  "
                     f"{run['law_code63_mhz']:11.1f}  {outcome}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=Path, help="signoff's folder of the reach bench's runs")
    args = parser.parse_args()
    try:
        logs = sorted(args.runs.glob("*/command.log"))
        print(table([read_run(log) for log in logs]), end="")
    except (OSError, MeasurementError) as error:
        print(f"reach: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
