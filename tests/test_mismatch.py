import json
import math

import pytest

from npath import mismatch, model_bench
from npath.measure import MeasurementError

LOG = """model: fitted at tt
gain_db = {gain}
reject_db = {reject}
budget_mismatch_gain_db = {budget_gain}
budget_mismatch_reject_db = {budget_reject}
model: nf_db is an estimate
"""

# mean 5, squares about the mean sum to 32, so the n - 1 deviation is sqrt(32 / 7)
KNOWN = [2, 4, 4, 4, 5, 5, 7, 9]


def write_runs(folder, gains, rejects=None):
    for index, gain in enumerate(gains):
        run = folder / f"tt_sample_{index + 1}"
        run.mkdir(parents=True)
        reject = rejects[index] if rejects else 16.0
        (run / "command.log").write_text(LOG.format(gain=gain, reject=reject, budget_gain=-0.01 * gain,
                                                    budget_reject=-0.1 * reject))
    return folder


def test_read_sample_from_model_bench(tmp_path, capsys):
    figures = {"fc_ghz": 3.55, "gain_db": -1.2779, "reject_db": 16.247,
               "budget_mismatch_gain_db": -0.0123, "budget_mismatch_reject_db": -0.456}
    model_bench.print_figures(figures)
    log = tmp_path / "command.log"
    log.write_text(capsys.readouterr().out)
    assert mismatch.read_sample(log) == {"gain_db": -1.2779, "reject_db": 16.247,
                                         "budget_mismatch_gain_db": -0.0123, "budget_mismatch_reject_db": -0.456}


def test_known_statistics(tmp_path):
    samples = mismatch.read_samples(write_runs(tmp_path, KNOWN), len(KNOWN))
    assert [s["sample"] for s in samples] == list(range(1, 9))
    summary = mismatch.record(samples)
    gain = summary["statistics"]["gain_db"]
    assert gain["mean"] == pytest.approx(5.0)
    assert gain["spread"] == pytest.approx(7.0)
    assert gain["std"] == pytest.approx(math.sqrt(32 / 7))
    assert gain["worst"] == 2 and gain["worst_sample"] == 1

    # the budget entries are -0.01 times the gains, so their worst is the largest gain
    budget = summary["statistics"]["budget_mismatch_gain_db"]
    assert budget["mean"] == pytest.approx(-0.05)
    assert budget["spread"] == pytest.approx(0.07)
    assert budget["worst"] == pytest.approx(-0.09) and budget["worst_sample"] == 8
    assert json.loads(json.dumps(summary)) == summary


@pytest.mark.parametrize("gains, worst_sample", [([-1.0, -3.0], 2), ([-3.0, -1.0], 1)])
def test_worst_in_both_orders(tmp_path, gains, worst_sample):
    summary = mismatch.record(mismatch.read_samples(write_runs(tmp_path, gains), 2))
    gain = summary["statistics"]["gain_db"]
    assert gain["worst"] == -3.0 and gain["worst_sample"] == worst_sample
    assert gain["spread"] == pytest.approx(2.0)


@pytest.mark.parametrize("rejects, worst_sample", [([12.0, 18.0], 1), ([18.0, 12.0], 2)])
def test_worst_rejection_in_both_orders(tmp_path, rejects, worst_sample):
    summary = mismatch.record(mismatch.read_samples(write_runs(tmp_path, [-1.0, -1.0], rejects), 2))
    reject = summary["statistics"]["reject_db"]
    assert reject["worst"] == 12.0 and reject["worst_sample"] == worst_sample
    assert reject["spread"] == pytest.approx(6.0)


@pytest.mark.parametrize("losses, worst_sample", [([1.0, 2.5], 2), ([2.5, 1.0], 1)])
def test_worst_loss_is_highest_in_both_orders(losses, worst_sample):
    samples = [{"sample": n + 1, "loss_db": loss} for n, loss in enumerate(losses)]
    loss = mismatch.statistics(samples, "loss_db", worst=max)
    assert loss["worst"] == 2.5 and loss["worst_sample"] == worst_sample


def test_main_writes_record(tmp_path, capsys):
    runs = write_runs(tmp_path / "runs", KNOWN[:2])
    out = tmp_path / "build" / "model_mismatch.json"
    argv = ["mismatch", str(runs), "--out", str(out), "--samples", "2"]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr("sys.argv", argv)
        assert mismatch.main() == 0
    summary = json.loads(out.read_text())
    assert summary["run"] == "make model-mismatch"
    assert summary["statistics"]["gain_db"]["mean"] == pytest.approx(3.0)
    assert "spread" in capsys.readouterr().out


# Missing and garbled runs

def test_missing_sample(tmp_path):
    runs = write_runs(tmp_path, KNOWN[:3])
    with pytest.raises(MeasurementError, match=r"samples \[1, 2, 3\], expected 1 to 10"):
        mismatch.read_samples(runs)


def test_missing_folder(tmp_path):
    with pytest.raises(MeasurementError, match="no such folder"):
        mismatch.read_samples(tmp_path / "runs")


def test_missing_log(tmp_path):
    runs = write_runs(tmp_path, KNOWN[:2])
    (runs / "tt_sample_2" / "command.log").unlink()
    with pytest.raises(MeasurementError, match="command.log: cannot read"):
        mismatch.read_samples(runs, 2)


def test_missing_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("gain_db = -1.2\nreject_db = 16\nbudget_mismatch_gain_db = -0.01\n")
    with pytest.raises(MeasurementError, match="no budget_mismatch_reject_db"):
        mismatch.read_sample(log)


@pytest.mark.parametrize("value", ["-1.2.3", "nan", "inf", "-1,2"])
def test_garbled_figure(tmp_path, value):
    log = tmp_path / "command.log"
    log.write_text(LOG.format(gain=value, reject=16, budget_gain=0, budget_reject=0))
    with pytest.raises(MeasurementError, match="gain_db is not"):
        mismatch.read_sample(log)


def test_figure_printed_twice(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG.format(gain=-1, reject=16, budget_gain=0, budget_reject=0) + "gain_db = -2\n")
    with pytest.raises(MeasurementError, match="gain_db printed twice"):
        mismatch.read_sample(log)


def test_one_sample_has_no_spread(tmp_path):
    with pytest.raises(MeasurementError, match="at least 2"):
        mismatch.statistics([{"sample": 1, "gain_db": -1.0}], "gain_db")
