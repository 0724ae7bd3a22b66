import json
from types import SimpleNamespace

import pytest

from aresize import loop_plot
from aresize.blocks import folded_cascode
from aresize.views import datasheet
from conftest import ROOT
from test_loop_plot import RUNS, run_folder

SPEC = {"name": "phase_margin", "figure": "loop.pm_deg", "min": 60, "unit": "deg"}
SIGNED = [("tt", 66.3125, "deg"), ("ff_hot_ll", 63.456, "deg"), ("ss_hot_hh", 68.3145, "deg")]
LEF_SIZE = folded_cascode._lef_size(ROOT / folded_cascode.LEF)
DESIGN = ROOT / "designs" / "folded_cascode.toml"


@pytest.fixture
def plot(tmp_path):
    runs = [loop_plot.read_run(run_folder(tmp_path, corner), "folded_cascode") for corner in RUNS]
    return loop_plot.draw("folded_cascode", runs, tmp_path / "loop.png", "python3 -m aresize.loop_plot folded_cascode")


def judged(values, block=folded_cascode, path=None):
    place, value = datasheet.worst(SPEC, values)
    entries = [{"spec": SPEC, "place": place, "value": value}]
    return datasheet.loop_lines(block, entries, {"phase_margin": values}, path)


# LOOP PLOT AGAINST THE SIGN-OFF RUN
@pytest.mark.parametrize("values", [SIGNED, SIGNED[::-1]], ids=["in order", "reversed"])
def test_plot_at_tt_and_the_least_margin_in_either_order(plot, values):
    text = " ".join(judged(values, path=plot))
    assert "(loop.png)" in text
    assert "at tt and at ff_hot_ll, the corner of least phase margin, on the extracted netlist" in text
    assert "margins of 66.31 and 63.46 degrees" in text


@pytest.mark.parametrize("values", [SIGNED + [("ss_cold", 62.0, "deg")], [("ss_cold", 62.0, "deg")] + SIGNED])
def test_plot_away_from_the_least_margin_fails(plot, values):
    with pytest.raises(datasheet.DatasheetError, match="asks for tt and ss_cold"):
        judged(values, path=plot)


@pytest.mark.parametrize("share, passes", [(0.5e-4, True), (1.5e-4, False)])
def test_margin_beside_the_sign_off_within_its_tolerance(plot, share, passes):
    values = [SIGNED[0], ("ff_hot_ll", 63.456 * (1 + share), "deg"), SIGNED[2]]
    if passes:
        judged(values, path=plot)
    else:
        with pytest.raises(datasheet.DatasheetError, match="draw it again from the current design"):
            judged(values, path=plot)


def test_plot_on_another_netlist_fails(plot):
    block = SimpleNamespace(CELLS=("folded_cascode",), LOOP_NETLIST="schematic", LOOP_PLOT=plot)
    with pytest.raises(datasheet.DatasheetError, match="signed off on the schematic one"):
        judged(SIGNED, block)


def test_plot_of_another_cell_fails(plot):
    block = SimpleNamespace(CELLS=("miller",), LOOP_NETLIST="extracted", LOOP_PLOT=plot)
    with pytest.raises(datasheet.DatasheetError, match="plots folded_cascode, not miller"):
        judged(SIGNED, block)


def test_missing_plot_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="loop.png not found"):
        judged(SIGNED, path=tmp_path / "loop.png")


def test_table_without_a_margin_row_fails(plot):
    entries = [{"spec": {"name": "dc_gain", "figure": "loop.gain_db", "min": 70}, "place": "tt", "value": 99.0}]
    with pytest.raises(datasheet.DatasheetError, match="no row of folded_cascode holds loop.pm_deg"):
        datasheet.loop_lines(folded_cascode, entries, {"dc_gain": [("tt", 99.0, "dB")]}, plot)


# LAYOUT SECTION
def report(area, wiring=515.24):
    return {"figures": {"folded_cascode.area_um2": area, "folded_cascode.wiring_fF": wiring}}


@pytest.mark.parametrize("share, passes", [(0.5e-4, True), (1.5e-4, False)])
def test_lef_size_against_the_measured_area(monkeypatch, share, passes):
    monkeypatch.chdir(ROOT)
    area = LEF_SIZE[0] * LEF_SIZE[1] * (1 + share)
    if passes:
        text = " ".join(folded_cascode.datasheet_layout(report(area)))
        assert f"{LEF_SIZE[0]:g} x {LEF_SIZE[1]:g} um" in text and "misses the stretch row area" in text
        assert "gates take 800 um^2 and Cout 400 um^2" in text and "515.2 fF" in text
    else:
        with pytest.raises(folded_cascode.FoldedCascodeError, match="rerun 'aresize views folded_cascode'"):
            folded_cascode.datasheet_layout(report(area))


def test_area_under_the_limit_meets_the_row(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "area"\nfigure = "folded_cascode.area_um2"\nmax = 5000\nstretch = true\n')
    text = " ".join(folded_cascode.datasheet_layout(report(LEF_SIZE[0] * LEF_SIZE[1]), limits_path=limits))
    assert "meets the stretch row area" in text


def test_missing_lef_fails(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    with pytest.raises(folded_cascode.FoldedCascodeError, match="not found"):
        folded_cascode.datasheet_layout(report(4291.35), lef_path=tmp_path / "folded_cascode.lef")


def test_lef_without_a_size_fails(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "folded_cascode.lef"
    path.write_text("VERSION 5.8 ;\nMACRO folded_cascode\nEND folded_cascode\n")
    with pytest.raises(folded_cascode.FoldedCascodeError, match="no SIZE statement"):
        folded_cascode.datasheet_layout(report(4291.35), lef_path=path)


def test_report_without_the_area_fails(monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(folded_cascode.FoldedCascodeError, match="gives no folded_cascode.area_um2"):
        folded_cascode.datasheet_layout({"figures": {"folded_cascode.wiring_fF": 515.2}})


# WHOLE DATASHEET
def sign_off_run(tmp_path):
    """A run folder whose every row of signoff/folded_cascode.toml meets its limit, phase margin as plotted."""
    limits = datasheet._limits(ROOT / folded_cascode.ROWS)
    values, table = ["row,where,value,unit,netlist"], []
    for spec in limits["spec"]:
        places = SIGNED if spec["name"] == "phase_margin" else [("tt", spec.get("min", spec.get("max")), "")]
        for place, value, _ in places:
            values.append(f"{spec['name']},{place},{value},{spec['unit']},layout")
        worst = min(value for _, value, _ in places) if "min" in spec else max(value for _, value, _ in places)
        table.append(f"| {spec.get('about', spec['name'])} | limit | {worst} | {spec['unit']} | tt | 0 | 0 | met |")
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"version": "test", "verdict": "PASS",
                                                    **report(LEF_SIZE[0] * LEF_SIZE[1])}))
    (folder / "spec" / "values.csv").write_text("\n".join(values) + "\n")
    (folder / "spec" / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                                              "|---|---|---|---|---|---|---|---|\n" + "\n".join(table) + "\n")
    return folder


def test_datasheet_holds_ports_layout_and_loop_plot(tmp_path, monkeypatch, plot):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(folded_cascode, "LOOP_PLOT", plot)
    text = datasheet.text(folded_cascode, folded_cascode.ROWS, sign_off_run(tmp_path), DESIGN,
                          folded_cascode.PREDICTIONS)
    headings = [line for line in text.splitlines() if line.startswith("## ")]
    assert headings == ["## Ports", "## Specification", "## Stretch rows", "## Layout", "## Loop gain",
                        "## Revision notes", "## Predictions"]
    assert "with wire resistance (the rc extraction)" in text and "at every corner of the specification" in text
    assert "| bp | input | 1 uA reference current out of the PMOS bias diode Mref |" in text
    assert "| phase_margin | phase margin at the unity-gain frequency | at least 60 | 63.46 | deg | ff_hot_ll |" in text
    assert "![Loop gain and phase of the folded_cascode at tt and ff_hot_ll](loop.png)" in text
