import pytest

from aresize.views import verilog_a
from conftest import ROOT


# AGAINST THE TRANSISTORS
def test_model_tracks_the_transistors_at_tt(tmp_path):
    source = verilog_a.write(ROOT / "designs" / "follower.toml", tmp_path / "follower.va")
    result = verilog_a.compare(source, ROOT / "cells" / "follower.spice", "follower", tmp_path)

    assert {figure: met for figure, (_, _, met) in result.items()} == dict.fromkeys(verilog_a.TOLERANCES, True)
    transistors, model, _ = result["gain"]
    assert 0.99 < transistors < 1.0 and 0.99 < model < 1.0


def test_committed_model_is_the_generated_one():
    # The header names the design path as given, so compare from the second line on
    written = verilog_a.model_text(ROOT / "designs" / "follower.toml")
    assert (ROOT / "cells" / "follower.va").read_text().splitlines()[1:] == written.splitlines()[1:]


# TOLERANCES
@pytest.mark.parametrize("figure", ["gain", "bw_mhz", "idd_ua"])
def test_relative_tolerance_just_past_in_both_directions(figure):
    limit = verilog_a.TOLERANCES[figure][1]
    for sign in (1, -1):
        assert verilog_a.within(figure, 10 * (1 + sign * limit * 0.99), 10)
        assert not verilog_a.within(figure, 10 * (1 + sign * limit * 1.01), 10)


def test_shift_tolerance_just_past_in_both_directions():
    for sign in (1, -1):
        assert verilog_a.within("shift_mv", 768 + sign * 4.99, 768)
        assert not verilog_a.within("shift_mv", 768 + sign * 5.01, 768)


# BAD INPUT
def test_missing_design_fails(tmp_path):
    with pytest.raises(verilog_a.ModelError, match="not found"):
        verilog_a.model_text(tmp_path / "absent.toml")


def test_design_without_the_point_fails(tmp_path):
    path = tmp_path / "follower.toml"
    path.write_text('cell = "follower"\n[[predicted]]\ncorner = "ss_cold"\nvdd = 3.0\n')
    with pytest.raises(verilog_a.ModelError, match="no predicted figures at tt, 3 V"):
        verilog_a.model_text(path)


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "follower.toml"
    path.write_text("cell = \n[[predicted\n")
    with pytest.raises(verilog_a.ModelError, match="not a readable design file"):
        verilog_a.model_text(path)


def test_pole_below_the_load_alone_fails(tmp_path):
    # 27 kOhm into 1 pF alone gives 5.9 MHz, so 8 MHz would need a negative output capacitance
    path = tmp_path / "follower.toml"
    path.write_text('cell = "follower"\n[[predicted]]\ncorner = "tt"\nvdd = 3.0\nshift_mv = 768.0\ngain = 0.9965\n'
                    'rout_kohm = 27.0\nbw_mhz = 8.0\nidd_ua = 3.02\nvbn = 0.82\n')
    with pytest.raises(verilog_a.ModelError, match="no room"):
        verilog_a.model_text(path)


def test_broken_source_fails_to_compile(tmp_path):
    source = tmp_path / "broken.va"
    source.write_text("module broken(a); inout a; electrical a; analog begin I(a) <+ ; end endmodule\n")
    with pytest.raises(verilog_a.ModelError, match="openvaf failed"):
        verilog_a.compile_model(source, tmp_path / "broken.osdi")
