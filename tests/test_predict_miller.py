import shutil

import pytest

from aresize import predict, spice
from aresize.blocks import miller
from aresize.cli import main
from conftest import ROOT


# TOLERANCES
@pytest.mark.parametrize("figure, inside, past", [("gain_db", 1.49, 1.51), ("pm_deg", 4.99, 5.01)])
def test_absolute_tolerance_just_past_in_both_directions(figure, inside, past):
    for sign in (1, -1):
        assert predict.within(miller.TOLERANCES, figure, 80 + sign * inside, 80)
        assert not predict.within(miller.TOLERANCES, figure, 80 + sign * past, 80)


@pytest.mark.parametrize("figure, limit", [("ugb_khz", 0.10), ("idd_ua", 0.03)])
def test_relative_tolerance_just_past_in_both_directions(figure, limit):
    for sign in (1, -1):
        assert predict.within(miller.TOLERANCES, figure, 100 * (1 + sign * (limit - 0.001)), 100)
        assert not predict.within(miller.TOLERANCES, figure, 100 * (1 + sign * (limit + 0.001)), 100)


def test_tolerances_are_the_sizer_s_margins():
    assert miller.TOLERANCES == {"gain_db": ("absolute", 1.5), "ugb_khz": ("relative", 0.10),
                                 "pm_deg": ("absolute", 5.0), "idd_ua": ("relative", 0.03)}
    margins = {figure.split(".")[1]: margin for figure, (_, margin) in miller.MARGINS.items()}
    assert {figure: margins[figure] for figure in miller.TOLERANCES} == \
        {figure: limit for figure, (_, limit) in miller.TOLERANCES.items()}


# THE WORSE OF TWO MISSES
def rows(*misses):
    return [{"cell": "miller", "netlist": "schematic", "corner": corner, "figure": "pm_deg", "predicted": 70 + error,
             "simulated": 70.0, "error": error, "met": abs(error) <= 5} for corner, error in misses]


@pytest.mark.parametrize("order", [1, -1])
def test_report_names_the_worse_of_two_misses_in_either_order(order):
    found = rows(("ss_cold", 6.0), ("fs_hot", -9.0))[::order]
    text = predict.report(miller, found, "aresize predict miller", "2026-12-25", ROOT)
    assert "2 comparisons, 2 misses" in text
    assert "- phase margin (deg): worst -9.00 deg at miller, schematic, fs_hot" in text


# MISSING OR GARBLED RESULTS
def test_missing_figure_fails(tmp_path):
    raw = spice.run("rails\nVdd vdd 0 3.0\nR1 vdd 0 1k\n.op\n.end\n", tmp_path, "loop_op")
    raw.rename(tmp_path / "loop_op.raw")
    (tmp_path / "loop_gain.txt").write_text(" 1e5 20 \n 1e6 6 \n 2e6 -2 \n")
    log = tmp_path / "predict.log"
    with pytest.raises(predict.PredictError, match="no value 'pm_deg'"):
        miller.simulated({"gain_db": 90.0, "ugb_khz": 2000.0, "idd_ua": 3.0}, miller.predict_items(ROOT), log)


def test_run_off_the_rails_is_void(tmp_path):
    raw = spice.run("rails\nVdd vdd 0 3.0\nVx x 0 3.2\nR1 x 0 1k\n.op\n.end\n", tmp_path, "loop_op")
    raw.rename(tmp_path / "loop_op.raw")
    values = {"gain_db": 90.0, "ugb_khz": 2000.0, "pm_deg": 70.0, "idd_ua": 3.0}
    with pytest.raises(predict.PredictError, match="x sits at 3.200 V, outside the rails"):
        miller.simulated(values, miller.predict_items(ROOT), tmp_path / "predict.log")


def test_deck_that_prints_no_figure_exits_2(capsys, monkeypatch, tmp_path):
    for folder in ("designs", "cells", "signoff", "benches"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "tables").symlink_to(ROOT / "build" / "tables")
    deck = tmp_path / "benches" / "miller" / "loop.sp"
    deck.write_text(deck.read_text().replace('echo "pm_deg = $&pm_deg"\n', ""))
    monkeypatch.chdir(tmp_path)
    assert main(["predict", "miller", "--corners", "tt", "--report", str(tmp_path / "report.md")]) == 2
    assert "no value 'pm_deg'" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()
