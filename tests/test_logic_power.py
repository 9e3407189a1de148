import pytest

from npath import logic_power

SCOPE = ("tb", "dut")


def vcd(clock_ns=10, other_ns=40, span_ns=400, timescale="1ps", unknown_at=None):
    """A record of two clocks in tb.dut, and one of the same name a level up."""
    lines = ["$timescale", f"\t{timescale}", "$end", "$scope module tb $end", "$var wire 1 a fast $end",
             "$scope module dut $end", "$var wire 1 ! fast $end", "$var wire 1 \" slow $end",
             "$upscope $end", "$upscope $end", "$enddefinitions $end"]
    changes = {}
    for code, period in (("!", clock_ns), ('"', other_ns), ("a", clock_ns / 2)):
        for step in range(int(round(2 * span_ns / period)) + 1):
            changes.setdefault(step * period / 2, []).append(f"{step % 2}{code}")
    for time in sorted(changes):
        lines.append(f"#{int(round(time * 1000))}")
        lines += changes[time]
    if unknown_at is not None:
        lines += [f"#{unknown_at * 1000}", "x!"]
    return "\n".join(lines) + "\n"


def test_mean_periods_count_two_changes_a_period():
    periods = logic_power.mean_periods(vcd(), SCOPE, ["fast", "slow"])
    assert periods["fast"] == pytest.approx(10)
    assert periods["slow"] == pytest.approx(40)
    # the same record in ns
    text = vcd().replace("\t1ps", "\t1ns")
    assert logic_power.mean_periods(text, SCOPE, ["fast"])["fast"] == pytest.approx(10e3)


def test_mean_periods_refuse_a_record_they_cannot_read():
    with pytest.raises(logic_power.PowerError, match="no other in tb.dut"):
        logic_power.mean_periods(vcd(), SCOPE, ["slow", "other"])
    with pytest.raises(logic_power.PowerError, match="timescale"):
        logic_power.mean_periods(vcd(timescale="3 furlongs"), SCOPE, ["fast"])
    with pytest.raises(logic_power.PowerError, match="unknown"):
        logic_power.mean_periods(vcd(unknown_at=500), SCOPE, ["fast"])
    with pytest.raises(logic_power.PowerError, match="no time"):
        logic_power.mean_periods(vcd().split("#")[0], SCOPE, ["fast"])
    with pytest.raises(logic_power.PowerError, match="does not run"):
        logic_power.mean_periods(vcd(other_ns=2000), SCOPE, ["slow"])


REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.35e-04   2.88e-06   2.68e-08   1.38e-04  65.7%
Total                  1.77e-04   3.27e-05   8.85e-08   2.10e-04 100.0%
"""


def test_total_power_reads_the_total_column():
    assert logic_power.total_power_w(REPORT) == pytest.approx(2.10e-4)
    with pytest.raises(logic_power.PowerError, match="no Total"):
        logic_power.total_power_w(REPORT.replace("Total  ", "Sum  "))
