import json
import shutil

import pytest

from aresize import junction
from aresize.blocks import follower, miller
from aresize.views import datasheet
from conftest import CASES, ROOT

CASE = CASES / "datasheet"


def run_folder(tmp_path, values="values.csv", table="table.md"):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"version": "test", "verdict": "PASS"}))
    if values:
        shutil.copy(CASE / values, folder / "spec" / "values.csv")
    if table:
        shutil.copy(CASE / table, folder / "spec" / "table.md")
    return folder


def limits():
    return datasheet._limits(CASE / "limits.toml")


# WORST FIGURE
@pytest.mark.parametrize("values", ["values.csv", "values_reversed.csv"])
def test_worst_of_each_row_in_either_order(tmp_path, values):
    folder = run_folder(tmp_path, values)
    entries = datasheet.rows(limits(), datasheet.read_values(folder / "spec" / "values.csv"),
                             datasheet.read_table(folder / "spec" / "table.md"))
    found = {entry["spec"]["name"]: (entry["place"], entry["value"]) for entry in entries}

    assert found == {"rout": ("fs_hot vdd=3.6", 32.5), "bandwidth": ("fs_hot vdd=3.6", 4.5)}


def test_margins_by_hand(tmp_path):
    folder = run_folder(tmp_path)
    entries = datasheet.rows(limits(), datasheet.read_values(folder / "spec" / "values.csv"),
                             datasheet.read_table(folder / "spec" / "table.md"))
    margins = {entry["spec"]["name"]: entry["margin"] for entry in entries}

    assert margins["rout"] == pytest.approx((40 - 32.5) / 40)
    assert margins["bandwidth"] == pytest.approx((4.5 - 2) / 2)


def test_missed_row_has_a_negative_margin():
    assert datasheet.margin({"max": 40}, 41.0) == pytest.approx(-0.025)
    assert datasheet.margin({"min": 0.95}, 0.79) < 0


# BAD INPUT
def test_missing_values_fail(tmp_path):
    folder = run_folder(tmp_path, values=None)
    with pytest.raises(datasheet.DatasheetError, match="values.csv not found"):
        datasheet.read_values(folder / "spec" / "values.csv")


def test_missing_table_fails(tmp_path):
    folder = run_folder(tmp_path, table=None)
    with pytest.raises(datasheet.DatasheetError, match="table.md not found"):
        datasheet.read_table(folder / "spec" / "table.md")


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\nrout,tt,twenty,kOhm\n", "is not a number"),
    ("name,place\nrout,tt\n", "expected the columns"),
    ("row,where,value,unit\n", "holds no values"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Name | Value |\n|---|---|\n| rout | 3 |\n")
    with pytest.raises(datasheet.DatasheetError, match="not a specification table"):
        datasheet.read_table(path)


def test_table_and_values_that_disagree_fail(tmp_path):
    folder = run_folder(tmp_path)
    table = folder / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 32.5 | kOhm", "| 30.1 | kOhm"))
    with pytest.raises(datasheet.DatasheetError, match="worst 32.5 from values.csv against 30.1"):
        datasheet.rows(limits(), datasheet.read_values(folder / "spec" / "values.csv"), datasheet.read_table(table))


def test_row_without_values_fails(tmp_path):
    folder = run_folder(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if not line.startswith("band")))
    with pytest.raises(datasheet.DatasheetError, match="bandwidth has no values"):
        datasheet.rows(limits(), datasheet.read_values(values), datasheet.read_table(folder / "spec" / "table.md"))


def test_missing_report_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="report.json not found"):
        datasheet.text(follower, CASE / "limits.toml", folder, ROOT / "designs" / "follower.toml")


# JUNCTION RECORD
def junction_record(tmp_path):
    rows = [junction.Row("fs_hot", 3.6, 1.2383, 2.3617, 34.69, 25.28, 4.5607, 4.4197),
            junction.Row("tt", 3.0, 1.2500, 1.7500, 27.31, 17.90, 5.4321, 5.2765)]
    path = tmp_path / "junction.md"
    path.write_text(junction.record_text(rows, 78.44, 35.82, 14.4e-15, "python3 -m aresize.junction", "2026-12-25"))
    return path


def test_junction_line_gives_the_range_and_the_least_bandwidth(tmp_path):
    line = " ".join(follower.datasheet_notes(junction_record(tmp_path)))
    assert "27.3 to 34.7 fF" in line
    assert "4.420 MHz at fs_hot vdd=3.6" in line
    assert "`python3 -m aresize.junction` on 2026-12-25" in line


def test_datasheet_carries_the_junction_line(tmp_path):
    text = datasheet.text(follower, CASE / "limits.toml", run_folder(tmp_path), ROOT / "designs" / "follower.toml",
                          junction_path=junction_record(tmp_path))
    assert "least bandwidth is 4.420 MHz" in text


def test_missing_junction_record_fails_the_datasheet(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="junction.md not found"):
        datasheet.text(follower, CASE / "limits.toml", run_folder(tmp_path), ROOT / "designs" / "follower.toml",
                       junction_path=tmp_path / "junction.md")


def test_garbled_junction_record_fails_the_datasheet(tmp_path):
    path = junction_record(tmp_path)
    path.write_text(path.read_text().replace("| 34.69 |", "| n/a |"))
    with pytest.raises(datasheet.DatasheetError, match="is not a number"):
        datasheet.text(follower, CASE / "limits.toml", run_folder(tmp_path), ROOT / "designs" / "follower.toml",
                       junction_path=path)


# A TABLE OF STRETCH ROWS ONLY
def test_stretch_rows_only_and_an_included_table(tmp_path, monkeypatch):
    monkeypatch.delattr(miller, "LOOP_PLOT")        # judged against its own runs in test_opamp_datasheets.py
    (tmp_path / "locked.toml").write_text('[[spec]]\nname = "phase_margin"\nfigure = "loop.pm_deg"\nmin = 60\n'
                                          'unit = "deg"\nabout = "phase margin"\nstretch = true\n')
    (tmp_path / "config.toml").write_text(f'include = "{(tmp_path / "locked.toml").as_posix()}"\n[[spec]]\n'
                                          'name = "offset_sigma"\nfigure = "offset.offset_mv"\nmax = 4\nunit = "mV"\n'
                                          'about = "offset sigma"\nstretch = true\n')
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"version": "test", "verdict": "OPEN"}))
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nphase_margin,tt,71.6,deg,schematic\n"
                                                "phase_margin,ff_hot_ll,62.4,deg,schematic\n"
                                                "offset_sigma,tt,2.79,mV,schematic\n")
    (folder / "spec" / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| phase margin | at least 60 | 62.4 | deg | ff_hot_ll | 62.4 | 71.6 | met (stretch) |\n"
        "| offset sigma | at most 4 | 2.79 | mV | tt | 2.79 | 2.79 | met (stretch) |\n")

    text = datasheet.text(miller, tmp_path / "config.toml", folder, ROOT / "tests" / "cases" / "miller_start.toml")
    assert "The specification has no binding row" in text
    assert "| phase_margin | phase margin | at least 60 | 62.4 | deg | ff_hot_ll | +4.0% | met |" in text
    assert "| offset_sigma | offset sigma | at most 4 | 2.79 | mV | tt | +30.2% | met |" in text
    assert "4 fingers of 4/2 um each" in text and "1 finger of 4/8 um each side" in text
