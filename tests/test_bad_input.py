import os
import shutil
from pathlib import Path

import pytest

from aresize import design, sizing
from aresize.blocks import miller
from aresize.cli import main
from conftest import ROOT


def copy_designs(tmp_path):
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    return tmp_path / "designs"


def rewrite(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))
    return path


def one_line_error(capsys):
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("aresize: "), captured.err
    return lines[0]


def files_under(folder):
    return sorted(path for path in folder.rglob("*") if path.is_file())


# SUPPLY AND CORNER OF THE RELATIONS
@pytest.mark.parametrize("vdd", ["0", "nan", "-3.3", "inf", "3.61"])
def test_relations_refuse_a_supply_that_the_tables_lack(capsys, monkeypatch, vdd):
    monkeypatch.chdir(ROOT)
    assert main(["relations", "miller", "--corner", "tt", "--vdd", vdd]) == 2
    assert f"--vdd {float(vdd):g} is not a supply that the tables hold" in one_line_error(capsys)
    assert capsys.readouterr().out == ""


def test_relations_below_the_operating_point_name_the_supply(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["relations", "miller", "--corner", "tt", "--vdd", "1"]) == 2
    assert "no operating point at vdd = 1 V at tt: " in one_line_error(capsys)


def test_relations_at_a_supply_just_inside_the_tables_run(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["relations", "miller", "--corner", "tt", "--vdd", "3.6"]) == 0
    assert "at tt, vdd = 3.6 V" in capsys.readouterr().out


def fu_khz(text):
    line = next(line for line in text.splitlines() if line.startswith("fu = "))
    return float(line.split()[-2])


def test_relations_take_a_crossing_corner_with_its_passives(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["relations", "miller", "--corner", "ss_cold_hh"]) == 0
    crossing = capsys.readouterr().out
    assert main(["relations", "miller", "--corner", "ss_cold"]) == 0
    plain = capsys.readouterr().out
    assert "at ss_cold_hh, vdd = 3 V" in crossing

    # The high capacitor corner lowers fu by the ratio of the MIM's capacitances, the first stage being alike
    predicted = miller.Model(ROOT / "build" / "tables", sizing.corner_entries(miller.ROWS), ROOT)
    committed = design.load(ROOT / "designs" / "miller.toml")
    ratio = (predicted.figures(committed, "ss_cold_hh", 3.0)["cc_pf"]
             / predicted.figures(committed, "ss_cold", 3.0)["cc_pf"])
    assert ratio > 1.05
    assert fu_khz(plain) / fu_khz(crossing) == pytest.approx(ratio, rel=1e-3)


def test_relations_name_the_crossings_among_the_known_corners(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["relations", "miller", "--corner", "nokit_cold"]) == 2
    message = one_line_error(capsys)
    assert "unknown corner 'nokit_cold'" in message and "ff_hot_ll" in message


# DESIGN FILE KEYS
@pytest.mark.parametrize("old, new, message", [
    ("fingers = 4\ndrain = \"mirror\"", "fingers = 4\nm = 2\ndrain = \"mirror\"",
     r"\[device.m1\]: 'm' is not read; parallel devices are repeated instances"),
    ("fingers = 4\ndrain = \"mirror\"", "fingers = 4\nmult = 2\ndrain = \"mirror\"",
     r"\[device.m1\]: unknown key 'mult'"),
    ('cell = "miller"', 'cell = "miller"\nvariant = "fast"', "unknown key 'variant'"),
    ("w = 14\nl = 14", "w = 14\nl = 14\nunits = 2", r"\[device.cc\]: unknown key 'units'"),
    ('cell = "miller"', 'cell = "sky130_fd_pr__nfet_g5v0d10v5"', "takes the kit's prefix sky130_fd_"),
    ("[device.m2]", "[device.M1]", r"\[device.m1\] and \[device.M1\] differ only in case"),
])
def test_loader_refuses(tmp_path, capsys, old, new, message):
    path = rewrite(copy_designs(tmp_path) / "miller.toml", old, new)
    with pytest.raises(design.DesignError, match=message):
        design.load(path)
    out = tmp_path / "cells"
    assert main(["netlist", "--out", str(out), str(path)]) == 2
    one_line_error(capsys)
    assert not out.exists()


def test_unknown_bench_key_is_refused(tmp_path, capsys, monkeypatch):
    rewrite(copy_designs(tmp_path) / "miller.toml", "cload = 1e-12", "cload = 1e-12\nrload = 1e6")
    shutil.copytree(ROOT / "benches" / "templates", tmp_path / "benches" / "templates")
    monkeypatch.chdir(tmp_path)
    assert main(["benches", "miller", "--out", str(tmp_path / "out")]) == 2
    assert "unknown key 'rload' in [bench]" in one_line_error(capsys)
    assert not (tmp_path / "out").exists()


# THE LOAD THAT [BENCH] NAMES
def test_missing_load_says_that_bench_named_it(tmp_path, capsys, monkeypatch):
    rewrite(copy_designs(tmp_path) / "miller.toml", 'load = "designs/follower.toml"', 'load = "designs/absent.toml"')
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    (tmp_path / "build").symlink_to(ROOT / "build")
    monkeypatch.chdir(tmp_path)
    assert main(["relations", "miller", "--corner", "tt"]) == 2
    assert "[bench] load: designs/absent.toml: design file not found" in one_line_error(capsys)


def test_sizer_and_predictions_read_the_load_that_bench_names(tmp_path):
    designs = copy_designs(tmp_path)
    (designs / "follower.toml").rename(designs / "buffer_load.toml")
    rewrite(designs / "miller.toml", 'load = "designs/follower.toml"', 'load = "designs/buffer_load.toml"')
    tables = ROOT / "build" / "tables"
    committed = design.load(designs / "miller.toml")

    found = miller.Model(tables, {"tt": ("tt", 27.0, "nominal", "nominal")}, tmp_path).figures(committed, "tt", 3.3)
    context = miller.predict_tables(tables, "tt", tmp_path)
    assert context[3].path == designs / "buffer_load.toml"
    assert miller.predicted(committed, context, None, 3.3)["pm_deg"] == pytest.approx(found["pm_deg"])
    assert all(candidate.bench["load"] == "designs/buffer_load.toml"
               for candidate in miller.candidates(4.0, miller.conditions(tmp_path))[:3])


# OUTPUTS THAT CANNOT BE WRITTEN
@pytest.fixture
def blocked(tmp_path):
    """A file, so that every path under it is unwritable even for root."""
    path = tmp_path / "blocked"
    path.write_text("a file, not a folder\n")
    return path


def test_size_refuses_an_output_file_before_sizing(capsys, monkeypatch, blocked):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sizing, "size", lambda *arguments: pytest.fail("sized before the output was checked"))
    assert main(["size", "miller", "--out", str(blocked)]) == 2
    assert f"cannot write {blocked}/miller.toml: {blocked} is a file, not a folder" in one_line_error(capsys)
    assert blocked.read_text() == "a file, not a folder\n"


@pytest.mark.parametrize("argv", [
    ["netlist", "designs/follower.toml", "designs/miller.toml", "--out", "{blocked}/cells"],
    ["views", "follower", "--cells", "{blocked}/cells", "--lef", "{blocked}/lef", "--gds", "{gds}"],
    ["views", "miller", "--cells", "{blocked}/cells"],
    ["benches", "miller", "--out", "{blocked}/benches"],
    ["layout", "designs/follower.toml", "--out", "{blocked}/gds"],
    ["datasheet", "follower", "--run", "{blocked}"],
])
def test_unwritable_outputs_fail_in_one_line(capsys, monkeypatch, tmp_path, blocked, argv):
    monkeypatch.chdir(ROOT)
    gds = tmp_path / "gds"
    assert main(["layout", "designs/follower.toml", "designs/follower_gb.toml", "--out", str(gds)]) == 0
    before = files_under(tmp_path)
    assert main([word.format(blocked=blocked, gds=gds) for word in argv]) == 2
    assert str(blocked) in one_line_error(capsys)
    assert files_under(tmp_path) == before


def test_predict_refuses_its_report_before_simulating(capsys, monkeypatch, blocked):
    from aresize import predict

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(predict, "run", lambda *arguments, **options: pytest.fail("ran before the report was checked"))
    assert main(["predict", "miller", "--report", f"{blocked}/predictions.md"]) == 2
    assert f"{blocked} is a file, not a folder" in one_line_error(capsys)


def test_netlist_loads_every_design_before_writing(tmp_path, capsys):
    designs = copy_designs(tmp_path)
    rewrite(designs / "follower_gb.toml", 'cell = "follower_gb"', 'cell = "follower_gb"\nm = 2')
    out = tmp_path / "cells"
    argv = ["netlist", "--out", str(out)] + [str(designs / f"{cell}.toml") for cell in ("follower", "follower_gb",
                                                                                          "miller")]
    assert main(argv) == 2
    assert "'m' is not read" in one_line_error(capsys)
    assert not out.exists()



def test_output_check_refuses_a_folder_in_place_of_a_file(tmp_path):
    from aresize import output

    (tmp_path / "taken").mkdir()
    with pytest.raises(output.OutputError, match="it is a folder"):
        output.write({tmp_path / "taken": "text\n"})
    assert output.write({tmp_path / "new" / "file.md": "written\n"}) == [tmp_path / "new" / "file.md"]
    assert (tmp_path / "new" / "file.md").read_text() == "written\n"


# READ-ONLY OUTPUTS
# This machine runs the suite as root, which writes past a folder's mode bits, so the permission test of the
# operating system is replaced here by one that denies writing under a chosen folder
@pytest.mark.parametrize("existing", [False, True])
def test_read_only_folder_fails_before_anything_is_written(tmp_path, monkeypatch, capsys, existing):
    from aresize import output

    locked = tmp_path / "locked"
    locked.mkdir()
    if existing:
        (locked / "miller.sym").write_text("old\n")
    real_access = os.access

    def access(path, mode):
        inside = Path(path) == locked or locked in Path(path).parents
        return False if inside and mode & os.W_OK else real_access(path, mode)

    monkeypatch.setattr(output.os, "access", access)
    monkeypatch.chdir(ROOT)
    assert main(["views", "miller", "--cells", str(locked)]) == 2
    message = one_line_error(capsys)
    assert "read-only" in message and str(locked) in message
    assert [path.read_text() for path in locked.iterdir()] == (["old\n"] if existing else [])
