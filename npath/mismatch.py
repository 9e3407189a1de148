"""Path mismatch in the model: its figures over the mismatch samples of the block runs."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from npath.measure import MeasurementError, printed_figures

FIGURES = ("gain_db", "reject_db", "budget_mismatch_gain_db", "budget_mismatch_reject_db")
SAMPLES = 10
RUN = "make model-mismatch"
SAMPLE_FOLDER = re.compile(r"^tt_sample_(\d+)$")


def read_sample(log):
    """The figures that one sample's model bench printed."""
    return printed_figures(log, FIGURES)


def read_samples(runs, count=SAMPLES):
    """Samples 1 to count of the model bench at tt, from signoff's folder of its runs."""
    runs = Path(runs)
    if not runs.is_dir():
        raise MeasurementError(f"{runs}: no such folder; run {RUN}")
    numbers = {}
    for folder in runs.iterdir():
        match = SAMPLE_FOLDER.match(folder.name)
        if match:
            numbers[int(match.group(1))] = folder
    if sorted(numbers) != list(range(1, count + 1)):
        raise MeasurementError(f"{runs}: samples {sorted(numbers)}, expected 1 to {count}; run {RUN}")
    return [{"sample": n, **read_sample(numbers[n] / "command.log")} for n in range(1, count + 1)]


def statistics(samples, name, worst=min):
    """Mean, spread (max - min), standard deviation (n - 1) and the worst sample of one figure.

    The lowest is the worst for every figure of the model bench here: the
    least gain, the least rejection, and the largest loss that the paths'
    mismatch causes. A loss takes worst=max."""
    x = [sample[name] for sample in samples]
    n = len(x)
    if n < 2:
        raise MeasurementError(f"{name}: {n} samples, at least 2 needed")
    mean = sum(x) / n
    worst = worst(samples, key=lambda sample: sample[name])
    return {
        "mean": mean,
        "spread": max(x) - min(x),
        "std": math.sqrt(sum((value - mean) ** 2 for value in x) / (n - 1)),
        "worst": worst[name],
        "worst_sample": worst["sample"],
    }


def record(samples):
    return {
        "run": RUN,
        "corner": "tt",
        "source": "model fitted to mismatch samples of the extracted leaves' block runs",
        "samples": samples,
        "statistics": {name: statistics(samples, name) for name in FIGURES},
    }


def text(summary):
    lines = [f"{'sample':>6}  " + "  ".join(f"{name:>26}" for name in FIGURES)]
    for sample in summary["samples"]:
        lines.append(f"{sample['sample']:6d}  " + "  ".join(f"{sample[name]:26.4f}" for name in FIGURES))
    for key in ("mean", "spread", "std", "worst"):
        lines.append(f"{key:>6}  " + "  ".join(f"{summary['statistics'][name][key]:26.4f}" for name in FIGURES))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=Path, help="signoff's folder of the model bench's runs at tt")
    parser.add_argument("--out", type=Path, required=True, help="JSON record")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args()
    try:
        summary = record(read_samples(args.runs, args.samples))
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(json.dumps(summary, indent=1) + "\n")
    except (OSError, MeasurementError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print(text(summary), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
