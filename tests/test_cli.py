import shutil

import pytest

from aresize import benchmark, design, predict, tables
from aresize.blocks import follower
from aresize.cli import main
from aresize.layout import cells
from conftest import CASES, ROOT


def refused(capsys, argv):
    """Exit code and standard error of a command that argparse refuses."""
    with pytest.raises(SystemExit) as stop:
        main(argv)
    return stop.value.code, capsys.readouterr().err


# LIMITS FILE OF THE SIZER
def test_size_with_a_missing_limits_file_fails(capsys, tmp_path):
    assert main(["size", "follower", "--limits", str(tmp_path / "absent.toml"), "--out", str(tmp_path)]) == 2
    assert f"limits file {tmp_path / 'absent.toml'} not found" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.toml"))


def test_size_with_a_garbled_limits_file_fails(capsys, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]\nname = \n")
    assert main(["size", "follower", "--limits", str(limits), "--out", str(tmp_path / "designs")]) == 2
    assert "not a readable limits file" in capsys.readouterr().err
    assert not (tmp_path / "designs").exists()


# WHOLE NUMBERS OF JOBS AND POINTS
@pytest.mark.parametrize("argv", [["tables", "--jobs", "-1"], ["tables", "--jobs", "0"], ["tables", "--jobs", "two"],
                                  ["predict", "follower", "--jobs", "0"], ["bench-tables", "--points", "0"]])
def test_counts_below_one_are_refused(capsys, tmp_path, argv):
    code, error = refused(capsys, argv + ["--out" if argv[0] != "predict" else "--report", str(tmp_path / "out")])
    assert code == 2 and ("is below 1" in error or "is not a whole number" in error)
    assert not (tmp_path / "out").exists()


def test_jobs_below_one_fail_in_the_functions_too(tmp_path):
    with pytest.raises(tables.TableError, match="jobs must be a whole number"):
        tables.build(["tt"], tmp_path, jobs=-1)
    with pytest.raises(predict.PredictError, match="jobs must be a whole number"):
        predict.run(ROOT, corner_names=["tt"], jobs=0)
    with pytest.raises(benchmark.BenchmarkError, match="points must be a whole number"):
        benchmark.compare("tt", 0, tmp_path / "bench")
    assert not (tmp_path / "bench").exists()


# UNKNOWN CORNERS
def test_fit_names_an_unknown_corner(capsys, tmp_path):
    assert main(["fit", "--corners", "zz", "--tables", str(tmp_path), "--report", str(tmp_path / "fit.md")]) == 2
    assert "unknown corner 'zz'" in capsys.readouterr().err


def test_plots_names_an_unknown_corner(capsys, tmp_path):
    assert main(["plots", "--corner", "zz", "--tables", str(tmp_path), "--out", str(tmp_path / "plots")]) == 2
    assert "unknown corner 'zz'" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


# BENCH-TABLES KEEPS WHAT IT DID NOT WRITE
def test_bench_tables_refuses_a_folder_with_a_file_of_its_own(capsys, tmp_path):
    own = tmp_path / "out" / "points" / "notes.txt"
    own.parent.mkdir(parents=True)
    own.write_text("kept")
    assert main(["bench-tables", "--points", "1", "--out", str(tmp_path / "out")]) == 2
    assert "points/notes.txt, which bench-tables did not write" in capsys.readouterr().err
    assert own.read_text() == "kept"


def test_clear_removes_only_what_a_run_wrote(tmp_path):
    written = ["table/run/tt/tables.sp", "table/run/tt/tables.exe.log", "table/nfet_tt.npz",
               "table/pfet_tt.partial.npz", "table/passives_tt.npz", "points/00/point.raw", "points/12/point.log"]
    for name in written:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("")
    benchmark.clear(tmp_path)
    assert tmp_path.exists() and not list(tmp_path.iterdir())


def test_clear_refuses_a_file_and_a_link(tmp_path):
    (tmp_path / "file").write_text("")
    with pytest.raises(benchmark.BenchmarkError, match="is not a folder"):
        benchmark.clear(tmp_path / "file")
    (tmp_path / "folder" / "table").mkdir(parents=True)
    (tmp_path / "folder" / "table" / "nfet_tt.npz").symlink_to(tmp_path / "file")
    with pytest.raises(benchmark.BenchmarkError, match="did not write"):
        benchmark.clear(tmp_path / "folder")
    assert (tmp_path / "file").exists()


# VIEWS ARE WRITTEN ONLY ONCE ALL ARE BUILT
def test_views_leave_the_model_alone_when_a_netlist_is_empty(capsys, tmp_path, monkeypatch):
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    for name in ("follower", "follower_gb"):
        cells.write(design.load(tmp_path / "designs" / f"{name}.toml"), tmp_path / "build" / "gds", follower.draw)
    (tmp_path / "cells" / "follower.spice").write_text("")
    model = (tmp_path / "cells" / "follower.va").read_text()
    (tmp_path / "cells" / "follower.va").write_text(model + "// untouched\n")

    monkeypatch.chdir(tmp_path)
    assert main(["views", "follower", "--lef", str(tmp_path / "lef")]) == 2
    assert "no .subckt follower" in capsys.readouterr().err
    assert (tmp_path / "cells" / "follower.va").read_text() == model + "// untouched\n"
    assert not (tmp_path / "lef").exists()
