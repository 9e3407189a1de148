import os

# numpy's BLAS reads its thread count once, when loaded, and otherwise spins on every core
os.environ.setdefault("OMP_NUM_THREADS", "1")

import json
import re

import numpy as np
import pytest

from npath import datasheet
from npath.measure import MeasurementError

# Printed figures

LOG = """Circuit: * model: figures at the corner
No. of Data Rows : 114
gain_db = -1.25
  reject_db=19.5
fc_ghz = 3.412e+00
span_pct = +17
vdd = {vdd}
note = the model's estimate
"""


def test_printed_figures(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    assert datasheet.printed_figures(path) == {"gain_db": -1.25, "reject_db": 19.5, "fc_ghz": 3.412, "span_pct": 17.0}


def test_printed_figures_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="command.log: cannot read"):
        datasheet.printed_figures(tmp_path / "command.log")


def test_printed_figures_none(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("Circuit: * model\nvdd = {vdd}\n")
    with pytest.raises(MeasurementError, match="command.log: no figures"):
        datasheet.printed_figures(path)


def test_printed_figures_number_like_line(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG + "release = 4.2.1\n")
    try:
        figures = datasheet.printed_figures(path)
    except MeasurementError:
        return
    assert "release" not in figures and figures["gain_db"] == -1.25


# Values table

VALUES = """row,where,value,unit,netlist
insertion_loss,tt,6.5,dB,extracted
insertion_loss,ss_cold,8.4,dB,extracted
"""


def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    rows = datasheet.read_values(path)
    assert [row["where"] for row in rows] == ["tt", "ss_cold"]
    assert rows[1] == {"row": "insertion_loss", "where": "ss_cold", "value": "8.4", "unit": "dB", "netlist": "extracted"}


@pytest.mark.parametrize("header", ["row,where,value,units,netlist", "row,where,value,unit", "row;where;value;unit;netlist"])
def test_read_values_garbled_header(tmp_path, header):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("row,where,value,unit,netlist", header))
    with pytest.raises(MeasurementError, match="values.csv: not a values table"):
        datasheet.read_values(path)


def test_read_values_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="values.csv: cannot read"):
        datasheet.read_values(tmp_path / "values.csv")


# Limits and margins

LOWER = {"name": "tuning_span", "figure": "tuning.span_pct", "min": 6, "unit": "%"}
UPPER = {"name": "insertion_loss", "figure": "filter.loss_db", "max": 8, "unit": "dB"}
BOTH = {"name": "centre", "figure": "tuning.fc_ghz", "min": 3.3, "max": 3.7, "unit": "GHz"}
REPORTED = {"name": "power", "figure": "power.total_mw", "unit": "mW"}


def test_limit_text():
    assert datasheet.limit_text(LOWER) == "at least 6"
    assert datasheet.limit_text(UPPER) == "at most 8"
    assert datasheet.limit_text(BOTH) == "3.3 to 3.7"
    assert datasheet.limit_text(REPORTED) == "reported"


@pytest.mark.parametrize("row, value, expected", [
    (LOWER, 7.5, 1.5),
    (LOWER, 4.0, -2.0),
    (UPPER, 5.0, 3.0),
    (UPPER, 9.0, -1.0),
    # a two-sided row's margin is to the nearer side
    (BOTH, 3.35, 0.05),
    (BOTH, 3.68, 0.02),
    (BOTH, 3.2, -0.1),
    (BOTH, 3.8, -0.1),
])
def test_margin(row, value, expected):
    assert datasheet.margin(row, value) == pytest.approx(expected, abs=1e-12)


def test_margin_reported_row():
    assert datasheet.margin(REPORTED, 12.0) is None


# Specification table

def parse_table(text):
    """Rows of a reStructuredText simple table as dicts, cut at the columns of its rules."""
    lines = text.splitlines()
    spans = [match.span() for match in re.finditer(r"=+", lines[0])]
    spans[-1] = (spans[-1][0], None)

    def cut(line):
        return [line[start:end].strip() for start, end in spans]

    header = cut(lines[1])
    return [dict(zip(header, cut(line))) for line in lines[3:-1]]


def value(row, where, figure, netlist="extracted"):
    return {"row": row, "where": where, "value": figure, "unit": "", "netlist": netlist}


STRETCH = {"name": "reject_stretch", "figure": "filter.reject_db", "min": 30, "unit": "dB", "stretch": True}


def test_spec_table_status():
    values = [
        value("insertion_loss", "tt", "6.5"),
        value("insertion_loss", "ss_cold", "8.4"),
        value("tuning_span", "tt", "17.1", "schematic"),
        value("tuning_span", "ss_hot", "5.5"),
        value("centre", "tt", "3.68"),
        value("centre", "ff_hot", "3.8"),
        value("reject_stretch", "tt", "19"),
        value("reject_stretch", "ff_cold", "31"),
    ]
    table = parse_table(datasheet.spec_table([UPPER, LOWER, BOTH, STRETCH], values))
    found = {(line["Row"], line["Where"]): line for line in table}
    assert len(table) == len(values)

    assert found["insertion_loss", "tt"]["Status"] == "met"
    assert found["insertion_loss", "tt"]["Margin"] == "1.5"
    assert found["insertion_loss", "ss_cold"]["Status"] == "missed"
    assert found["insertion_loss", "ss_cold"]["Margin"] == "-0.4"
    assert found["tuning_span", "tt"]["Status"] == "met"
    assert found["tuning_span", "ss_hot"]["Status"] == "missed"
    assert found["centre", "tt"]["Status"] == "met"
    assert found["centre", "tt"]["Margin"] == "0.02"
    assert found["centre", "ff_hot"]["Status"] == "missed"
    assert found["reject_stretch", "tt"]["Status"] == "stretch, unmet"
    assert found["reject_stretch", "ff_cold"]["Status"] == "stretch, met"

    assert found["insertion_loss", "tt"]["Limit"] == "at most 8"
    assert found["insertion_loss", "tt"]["Source"] == "extracted core"
    assert found["tuning_span", "tt"]["Source"] == "schematic"


def test_spec_table_not_run():
    text = datasheet.spec_table([UPPER, LOWER], [value("insertion_loss", "tt", "6.5")])
    lines = [line for line in text.splitlines() if line.startswith("tuning_span")]
    assert len(lines) == 1 and "not run" in lines[0]
    assert "met" in next(line for line in text.splitlines() if line.startswith("insertion_loss"))


# UWB pulse

def band_of_pulse(sigma, step=1e-12, count=2 ** 16):
    """-10 dB band of the sampled pulse's own spectrum."""
    time = np.arange(count) * step
    spectrum = np.abs(np.fft.rfft(datasheet.uwb_pulse(sigma)(time))) ** 2
    freqs = np.fft.rfftfreq(count, step)
    above = freqs[spectrum >= spectrum.max() / 10]
    return above.min(), above.max()


def test_pulse_sigma_centres_band():
    sigma = datasheet.pulse_sigma()
    lower, upper = datasheet.pulse_band(sigma)
    assert np.sqrt(lower * upper) == pytest.approx(np.sqrt(3.1e9 * 4.8e9), rel=0.01)
    assert lower < 3.1e9 and upper > 4.8e9
    lower, upper = datasheet.pulse_band(sigma, 10)

    # the pulse's own spectrum has the same band
    measured = band_of_pulse(sigma)
    assert measured[0] == pytest.approx(lower, rel=0.01)
    assert measured[1] == pytest.approx(upper, rel=0.01)


def test_pulse_sigma_other_band():
    sigma = datasheet.pulse_sigma(6e9, 8e9)
    lower, upper = datasheet.pulse_band(sigma)
    assert np.sqrt(lower * upper) == pytest.approx(np.sqrt(6e9 * 8e9), rel=0.01)
    assert sigma < datasheet.pulse_sigma()


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_uwb_pulse_peak(scale):
    sigma = scale * datasheet.pulse_sigma()
    time = 1e-9 + np.linspace(-6, 6, 120001) * sigma
    pulse = datasheet.uwb_pulse(sigma)(time)
    assert np.abs(pulse).max() == pytest.approx(0.1, rel=1e-3)

    # odd about 1 ns
    assert pulse == pytest.approx(-pulse[::-1], abs=1e-9)


# Mismatch

def mismatch_record(tmp_path):
    from npath import mismatch
    samples = [{"sample": n, "gain_db": -1.0 - 0.1 * n, "reject_db": 16.0 + n,
                "budget_mismatch_gain_db": -0.01 * n, "budget_mismatch_reject_db": -0.1 * n} for n in (1, 2, 3)]
    path = tmp_path / "model_mismatch.json"
    path.write_text(json.dumps(mismatch.record(samples)))
    return path


LOSSES = [
    value("insertion_loss", "tt", "1.2"),
    value("insertion_loss_mismatch", "tt sample 2", "1.5"),
    value("insertion_loss_mismatch", "tt sample 1", "2.5"),
    value("insertion_loss_mismatch", "tt sample 3", "1.0"),
    value("ring_startup_mismatch", "tt sample 1", "0.53"),
]


def test_mismatch_table(tmp_path):
    record = datasheet.read_mismatch(mismatch_record(tmp_path))
    losses = datasheet.loss_samples(LOSSES)
    assert [sample["sample"] for sample in losses] == [1, 2, 3]
    found = {line["Figure (dB)"]: line for line in parse_table(datasheet.mismatch_table(record, losses))}

    gain = found["model centre gain"]
    assert (gain["Samples"], gain["Mean"], gain["Spread"], gain["Std. dev."], gain["Worst"]) == \
        ("3", "-1.200", "0.200", "0.100", "-1.300")
    assert gain["Run"] == "model bench, ``make model-mismatch``"
    assert found["path mismatch, rejection"]["Worst"] == "-0.300"

    # the loss's worst is its highest sample
    loss = found["insertion loss, extracted core"]
    assert (loss["Mean"], loss["Spread"], loss["Worst"]) == ("+1.667", "1.500", "+2.500")
    assert loss["Run"] == "filter bench, ``signoff run signoff/npath.toml``"


def test_mismatch_record_missing(tmp_path):
    with pytest.raises(MeasurementError, match="no mismatch record; run make model-mismatch"):
        datasheet.read_mismatch(tmp_path / "model_mismatch.json")


@pytest.mark.parametrize("text", ["{", '{"samples": []}', '{"samples": [1, 2], "statistics": {}}'])
def test_mismatch_record_garbled(tmp_path, text):
    path = tmp_path / "model_mismatch.json"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="not a mismatch record"):
        datasheet.read_mismatch(path)


def test_loss_samples_missing_or_empty():
    with pytest.raises(MeasurementError, match="0 samples at tt; run signoff run"):
        datasheet.loss_samples(LOSSES[:1])
    with pytest.raises(MeasurementError, match="tt sample 1 has no value"):
        datasheet.loss_samples(LOSSES + [value("insertion_loss_mismatch", "tt sample 1", "")])


def test_loop_rows_name_their_netlists():
    assert datasheet.source_of({"figure": "model.lock_error_pct"}, "configured") == datasheet.LOOP_MODEL
    assert datasheet.source_of({"figure": "model.reject_db"}, "configured") == "model fitted to the extracted leaves"
    assert "extracted DAC" in datasheet.source_of({"figure": "tunedac.code0_v"}, "configured")
    assert "Icarus" in datasheet.source_of({"figure": "locked.settle_ns"}, "configured")
    assert datasheet.source_of({"figure": "filter.loss_db"}, "configured") == "extracted core"
