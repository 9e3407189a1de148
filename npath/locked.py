"""Locked filter bench: the ring's frequency at code 32, then the sign pair, each an ngspice run of its own."""

import shutil
import sys

from npath.blocks import run_deck, signoff_environment, write_deck
from npath.measure import MeasurementError
from npath.model_bench import corner_value
from npath.post_filter import measure, read_tones

TONE_V = 33.3e-3
OFFSET_HZ = 1.5e9
T_ENABLE_S = 1e-9
T_FIT_S = 8e-9
# The core's nets inside the drawn npath_tuned, extracted flat
GATES = [f"v(xdut.xtuned.xcore_p{phase})" for phase in range(1, 6)]


def main():
    try:
        folder, header, netlist = signoff_environment()

        # ring frequency at code 32, with the DAC settled
        run_deck(write_deck("locked", folder, header, netlist, name="locked_fc"), ["ring.txt"])
        fc = read_tones(folder / "ring.txt", ("fc_hz",))["fc_hz"]

        # the sign pair, with the tone file that the filter's post reads
        for run, polarity in (("pos", 1), ("neg", -1)):
            params = {"tone": f"{TONE_V:g}", "polarity": str(polarity), "fc": f"{fc:.6g}", "offset": f"{OFFSET_HZ:g}"}
            deck = write_deck("locked", folder, header, netlist, params, name=f"locked_{run}")
            run_deck(deck, ["run.dat", "tune.txt"])
            shutil.move(folder / "run.dat", folder / f"{run}.dat")
            shutil.move(folder / "tune.txt", folder / f"tune_{run}.txt")
        tune = read_tones(folder / "tune_pos.txt", ("tune_v",))["tune_v"]
        vdd = corner_value("SIGNOFF_VDD")
        (folder / "tones.txt").write_text(
            f"fc_hz {fc:.6g}\nf_lo_hz {fc - OFFSET_HZ:.6g}\nf_hi_hz {fc + OFFSET_HZ:.6g}\n"
            f"amplitude_v {TONE_V:g}\nt_enable_s {T_ENABLE_S:g}\nt_fit_s {T_FIT_S:g}\nvdd {vdd:g}\n")
        figures, unmeasured = measure(folder, tune_source=False, gates=GATES)
    except MeasurementError as error:
        print(f"locked: {error}", file=sys.stderr)
        return 1

    print(f"fc_ghz = {fc / 1e9:.6g}")
    print(f"tune_v = {tune:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, reason in unmeasured.items():
        print(f"locked: {name} not measured: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
