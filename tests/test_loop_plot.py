import json
import shutil

import matplotlib.pyplot as plt
import pytest
from PIL import Image
from PIL.PngImagePlugin import PngInfo

from aresize import loop_plot
from aresize.blocks import folded_cascode, miller
from conftest import CASES, ROOT

RUNS = {"tt": ("tt, 3.3 V, 27 C", 66.3125, 856.915), "ff_hot_ll": ("ff, 3 V, 85 C, res low, cap low", 63.456, 839.334)}
PNG_LIMIT = 100_000                 # bytes, for a committed plot


def run_folder(root, corner, cell="folded_cascode", extracted=True):
    """A run folder of the loop bench as signoff leaves it, with the committed sweep of that corner."""
    conditions, margin, unity = RUNS[corner]
    folder = root / "spec" / "loop" / corner
    folder.mkdir(parents=True)
    shutil.copy(CASES / f"loop_sweep_{corner}.txt", folder / loop_plot.SWEEP_FILE)
    (folder / "run.sp").write_text(f"* run at {conditions}\n.end\n")
    (folder / "run.log").write_text(f"gain_db = 97.5765\nugb_khz = {unity}\npm_deg = {margin}\n")
    title = f"{cell}, extracted by Magic" if extracted else cell
    (folder / "cells.spice").write_text(f"* The cells of bench loop\n* {title}\n")
    return folder


# SWEEP
def test_committed_sweep_reads_as_frequency_gain_and_phase():
    frequency, gain, phase = loop_plot.read_sweep(CASES / "loop_sweep_ff_hot_ll.txt")
    assert len(frequency) == len(gain) == len(phase) == 21
    assert (frequency[0], frequency[-1]) == (pytest.approx(0.01), pytest.approx(1e8))
    assert gain[0] == pytest.approx(97.5765, abs=1e-4)
    assert phase[0] == pytest.approx(-0.049139, abs=1e-6)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(loop_plot.LoopPlotError, match="loop_sweep.txt not found"):
        loop_plot.read_sweep(tmp_path / "loop_sweep.txt")


@pytest.mark.parametrize("text, message", [
    (" 1e-2 97.5 \n 1e-1 97.4 \n", "expected the header"),
    ("", "expected the header"),
    (" frequency loop_db loop_phase\n 1e-2 97.5 -0.05\n 1e-1 n/a -0.5\n", "not a table"),
    (" frequency loop_db loop_phase\n 1e-2 97.5\n 1e-1 97.4\n", "not a sweep"),
    (" frequency loop_db loop_phase\n 1e-2 97.5 -0.05\n", "holds 1 points"),
    (" frequency loop_db loop_phase\n 1e-2 97.5 -0.05\n 1e-1 nan -0.5\n", "not a sweep"),
    (" frequency loop_db loop_phase\n 1e-1 97.5 -0.05\n 1e-2 97.4 -0.5\n", "not positive and rising"),
    (" frequency loop_db loop_phase\n 0 97.5 -0.05\n 1e-2 97.4 -0.5\n", "not positive and rising"),
])
def test_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "loop_sweep.txt"
    path.write_text(text)
    with pytest.raises(loop_plot.LoopPlotError, match=message):
        loop_plot.read_sweep(path)


@pytest.mark.parametrize("cut, message", [(0, "never crosses 0 dB"), (20, "not a table")])
def test_truncated_committed_sweep_fails(tmp_path, cut, message):
    lines = (CASES / "loop_sweep_tt.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "loop_sweep.txt"
    path.write_text("".join(lines[:11]) + lines[11][:cut])
    with pytest.raises(loop_plot.LoopPlotError, match=message):
        loop_plot.read_sweep(path)


# RUN FOLDERS
def test_run_folder_gives_its_corner_conditions_and_figures(tmp_path):
    run = loop_plot.read_run(run_folder(tmp_path, "ff_hot_ll"), "folded_cascode")
    assert (run["corner"], run["conditions"], run["netlist"]) == ("ff_hot_ll", RUNS["ff_hot_ll"][0], "extracted")
    assert (run["pm_deg"], run["ugb_khz"]) == (63.456, 839.334)


def test_schematic_run_is_told_apart(tmp_path):
    run = loop_plot.read_run(run_folder(tmp_path, "tt", "miller", extracted=False), "miller")
    assert run["netlist"] == "schematic"


def test_run_of_another_cell_fails(tmp_path):
    with pytest.raises(loop_plot.LoopPlotError, match="holds no netlist of folded_cascode"):
        loop_plot.read_run(run_folder(tmp_path, "tt", "miller"), "folded_cascode")


def test_run_without_its_margin_fails(tmp_path):
    folder = run_folder(tmp_path, "tt")
    (folder / "run.log").write_text("gain_db = 99.25\nugb_khz = 856.9\n")
    with pytest.raises(loop_plot.LoopPlotError, match="no value of pm_deg"):
        loop_plot.read_run(folder, "folded_cascode")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(loop_plot.LoopPlotError, match="not a run folder"):
        loop_plot.read_run(tmp_path / "tt", "folded_cascode")


# PLOT AND ITS RECORD
def test_plot_of_two_corners_carries_its_record(tmp_path):
    folders = [run_folder(tmp_path, corner) for corner in RUNS]
    out = tmp_path / "loop.png"
    assert loop_plot.main(["folded_cascode", *map(str, folders), "--out", str(out)]) == 0
    assert 0 < out.stat().st_size < PNG_LIMIT

    record = loop_plot.read_record(out)
    assert record["cell"] == "folded_cascode"
    assert record["command"].startswith("python3 -m aresize.loop_plot folded_cascode ")
    assert [(run["corner"], run["pm_deg"]) for run in record["runs"]] == [("tt", 66.3125), ("ff_hot_ll", 63.456)]


def test_garbled_sweep_writes_no_plot(tmp_path, capsys):
    folders = [run_folder(tmp_path, corner) for corner in RUNS]
    (folders[1] / loop_plot.SWEEP_FILE).write_text(" frequency loop_db loop_phase\n 1e-2 97.5 oops\n")
    out = tmp_path / "loop.png"
    assert loop_plot.main(["folded_cascode", *map(str, folders), "--out", str(out)]) == 2
    assert "not a table" in capsys.readouterr().err
    assert not out.exists()


def test_missing_plot_fails(tmp_path):
    with pytest.raises(loop_plot.LoopPlotError, match="not found"):
        loop_plot.read_record(tmp_path / "loop.png")


def test_plot_without_a_record_fails(tmp_path):
    path = tmp_path / "loop.png"
    figure = plt.figure()
    figure.savefig(path)
    plt.close(figure)
    with pytest.raises(loop_plot.LoopPlotError, match="holds no record"):
        loop_plot.read_record(path)


def test_garbled_plot_fails(tmp_path):
    path = tmp_path / "loop.png"
    path.write_bytes(b"\x89PNG\r\n\x1a\n" + bytes(200))
    with pytest.raises(loop_plot.LoopPlotError, match="not a readable PNG"):
        loop_plot.read_record(path)


def test_garbled_record_fails(tmp_path):
    runs = [loop_plot.read_run(run_folder(tmp_path, corner), "folded_cascode") for corner in RUNS]
    path = loop_plot.draw("folded_cascode", runs, tmp_path / "loop.png", "python3 -m aresize.loop_plot")
    with Image.open(path) as image:
        record = json.loads(image.text[loop_plot.RECORD_KEY])
        record["runs"][1]["pm_deg"] = "63.456"
        chunks = PngInfo()
        chunks.add_text(loop_plot.RECORD_KEY, json.dumps(record))
        image.save(path, pnginfo=chunks)
    with pytest.raises(loop_plot.LoopPlotError, match="record of a run is garbled"):
        loop_plot.read_record(path)


# COMMITTED PLOTS
@pytest.mark.parametrize("block", [folded_cascode, miller], ids=lambda block: block.NAME)
def test_committed_plot_is_small_and_names_its_runs(block):
    path = ROOT / block.LOOP_PLOT
    assert path.is_file(), f"{block.LOOP_PLOT} is missing"
    assert path.stat().st_size < PNG_LIMIT
    record = loop_plot.read_record(path)
    assert record["cell"] == block.NAME
    assert [run["corner"] for run in record["runs"]] == ["tt", "ff_hot_ll"]
    assert {run["netlist"] for run in record["runs"]} == {block.LOOP_NETLIST}
