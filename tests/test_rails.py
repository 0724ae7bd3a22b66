import pytest

from aresize import rails, spice
from conftest import ROOT


def operating_point(tmp_path, level):
    """Raw file of an .op whose node n sits at the given voltage, with vdd at 3.0 V."""
    deck = "\n".join(["rail check case", "Vdd vdd 0 3.0", f"Vn n 0 {level}", "Rn n m 1k", "Rm m 0 1meg", ".op",
                      ".end"]) + "\n"
    return spice.run(deck, tmp_path, "case")


# EACH RAIL, JUST INSIDE AND JUST PAST
@pytest.mark.parametrize("level, code", [(3.15, 1), (3.05, 0), (-0.15, 1), (-0.05, 0)])
def test_node_past_either_rail_voids_the_run(tmp_path, capsys, level, code):
    raw = operating_point(tmp_path, level)
    assert rails.main([str(raw)]) == code
    output = capsys.readouterr()
    if code:
        assert "n = " in output.err and "150 mV outside" in output.err and "void" in output.err
    else:
        assert "nodes within 100 mV" in output.out


def test_the_bench_folder_is_the_default(tmp_path, monkeypatch):
    operating_point(tmp_path, 1.0).rename(tmp_path / "loop_op.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rails.main([]) == 0


# WORST FIRST
@pytest.mark.parametrize("order", [1, -1])
def test_worst_node_comes_first_in_either_order(order):
    pairs = [("vdd", 3.0), ("a", 3.2), ("b", -0.35), ("c", 1.0)][::order]
    found = rails.outside(dict(pairs))
    assert [node for node, _, _ in found] == ["b", "a"]
    assert found[0][2] == pytest.approx(0.35)


# BAD INPUT
def test_missing_raw_file_fails(tmp_path, capsys):
    assert rails.main([str(tmp_path / "absent.raw")]) == 2
    assert "not found" in capsys.readouterr().err


@pytest.mark.parametrize("cut, message", [(-4, "not a readable raw file"), (200, "holds no node voltage")])
def test_truncated_raw_file_fails(tmp_path, capsys, cut, message):
    raw = operating_point(tmp_path, 1.0)
    raw.write_bytes(raw.read_bytes()[:cut])
    assert rails.main([str(raw)]) == 2
    assert message in capsys.readouterr().err


def test_garbled_raw_file_fails(tmp_path, capsys):
    raw = tmp_path / "loop_op.raw"
    raw.write_text("Title: not a raw file\nNo. Variables: two\n")
    assert rails.main([str(raw)]) == 2
    error = capsys.readouterr().err
    assert "not a readable raw file" in error or "holds no node voltage" in error


def test_raw_file_without_the_supply_fails(tmp_path, capsys):
    raw = operating_point(tmp_path, 1.0)
    assert rails.main([str(raw), "--supply", "vddx"]) == 2
    assert "no node 'vddx'" in capsys.readouterr().err


def test_a_sweep_is_no_operating_point(tmp_path, capsys):
    deck = "sweep\nVdd vdd 0 3.0\nVn n 0 1\nRn n 0 1k\n.dc Vn 0 1 0.5\n.end\n"
    raw = spice.run(deck, tmp_path, "sweep")
    assert rails.main([str(raw)]) == 2
    assert "not one operating point" in capsys.readouterr().err


# THE LOOP BENCH WRITES WHAT THE CHECK READS
def test_loop_bench_writes_its_operating_point():
    deck = (ROOT / "benches" / "miller" / "loop.sp").read_text()
    assert "\nop\nwrite loop_op.raw\n" in deck
