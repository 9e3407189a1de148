"""Loop logic's power while it tracks: the routed netlist in Icarus, then
OpenROAD's report_power on that activity, an estimate from the kit's Liberty."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "fll_activity_tb.sv"
SCOPE = ("fll_activity_tb", "dut")
CLOCKS = {"ref": "ref_clk", "ckdiv": "ckdiv"}

NOTE = ("logic_power_uw is an estimate: report_power on the typical Liberty with the routed "
        "wiring, the activity of an Icarus run of the routed netlist from the lock on, and each "
        "clock at its mean rate over that record")


class PowerError(RuntimeError):
    """The activity or the power report could not be had."""


def mean_periods(vcd_text, scope, ports):
    """Mean period in ns of each named port of the scope over the whole record,
    from its count of value changes: two a period."""
    path, codes, changes = [], {}, {}
    first = last = None
    timescale_ps = None
    lines = iter(vcd_text.splitlines())
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "$timescale":
            text = " ".join(fields[1:]) if len(fields) > 1 else next(lines, "")
            match = re.match(r"\s*(1|10|100)\s*(fs|ps|ns)", text)
            if not match:
                raise PowerError(f"the VCD's timescale {text!r} cannot be read")
            timescale_ps = int(match.group(1)) * {"fs": 1e-3, "ps": 1.0, "ns": 1e3}[match.group(2)]
        elif fields[0] == "$scope":
            path.append(fields[2])
        elif fields[0] == "$upscope":
            path.pop()
        elif fields[0] == "$var" and tuple(path) == tuple(scope) and fields[4] in ports:
            codes[fields[3]] = fields[4]
        elif line.startswith("#"):
            time = int(line[1:])
            first = time if first is None else first
            last = time
        elif line[0] in "01xz" and line[1:] in codes:
            if line[0] in "xz" and first is not None and last != first:
                raise PowerError(f"{codes[line[1:]]} is unknown at {last}")
            changes[codes[line[1:]]] = changes.get(codes[line[1:]], 0) + 1
    if timescale_ps is None:
        raise PowerError("the VCD has no timescale")
    missing = [port for port in ports if port not in codes.values()]
    if missing:
        raise PowerError(f"the VCD has no {', '.join(missing)} in {'.'.join(scope)}")
    if first is None or last <= first:
        raise PowerError("the VCD holds no time")
    span_ns = (last - first) * timescale_ps / 1e3
    periods = {}
    for port in ports:
        # The first change of each port is its initial value.
        toggles = changes.get(port, 0) - 1
        if toggles < 2:
            raise PowerError(f"{port} does not run in the record")
        periods[port] = span_ns / (toggles / 2)
    return periods


def power_script(results, liberty, vcd, periods):
    clocks = "\n".join(f"create_clock -name {name} -period {periods[port]:.4f} [get_ports {port}]"
                       for name, port in CLOCKS.items())
    return f"""read_liberty {liberty}
read_db {results}/6_final.odb
read_spef {results}/6_final.spef
{clocks}
set_propagated_clock [all_clocks]
read_vcd -scope {'/'.join(SCOPE)} {vcd}
report_power
"""


def total_power_w(report):
    match = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", report, re.M)
    if not match:
        raise PowerError("report_power gave no Total line")
    return float(match.group(1))


def run(command, log, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PowerError(f"{command[0]} failed, see {log}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("results", type=Path, help="the flow's results folder, with 6_final.v, .odb and .spef")
    parser.add_argument("--platform", type=Path, required=True)
    parser.add_argument("--cells", type=Path, required=True, help="the kit's standard-cell folder")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    results, cells, out = args.results.resolve(), args.cells.resolve(), args.out.resolve()
    try:
        for tool in ("iverilog", "vvp", "openroad"):
            if shutil.which(tool) is None:
                raise PowerError(f"{tool} is not on PATH")
        out.mkdir(parents=True, exist_ok=True)
        image, vcd = out / "activity.vvp", out / "activity.vcd"
        run(["iverilog", "-g2012", "-s", "fll_activity_tb", "-o", str(image), str(TESTBENCH),
             str(results / "6_final.v"), str(cells / "verilog" / "sg13g2_stdcell.v"),
             str(cells / "verilog" / "sg13g2_udp.v")], out / "iverilog.log", out)
        record = run(["vvp", "-n", str(image), f"+vcd={vcd}"], out / "vvp.log", out)
        if "record " not in record:
            raise PowerError(f"the activity run did not record, see {out / 'vvp.log'}")
        periods = mean_periods(vcd.read_text(), SCOPE, list(CLOCKS.values()))
        script = out / "power.tcl"
        liberty = args.platform.resolve() / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
        script.write_text(power_script(results, liberty, vcd, periods))
        report = run(["openroad", "-exit", "-no_init", str(script)], out / "power.log", out)
        power = total_power_w(report)
    except (OSError, PowerError) as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1
    print(f"ckdiv_mean_period_ns = {periods['ckdiv']:.4f}")
    print(f"logic_power_uw = {power * 1e6:.2f}")
    print(f"logic_power: {NOTE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
