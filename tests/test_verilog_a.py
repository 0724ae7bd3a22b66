import re

import pytest

from aresize.blocks import follower
from aresize.views import verilog_a
from conftest import ROOT


# AGAINST THE TRANSISTORS
def test_model_tracks_the_transistors_at_tt(tmp_path):
    source = tmp_path / "follower.va"
    source.write_text(follower.model_text(ROOT / "designs" / "follower.toml"))
    result = follower.compare_model(source, ROOT / "cells" / "follower.spice", ROOT / "designs" / "follower.toml",
                                    tmp_path)

    assert {figure: met for figure, (_, _, met) in result.items()} == dict.fromkeys(follower.MODEL_TOLERANCES, True)
    transistors, model, _ = result["gain"]
    assert 0.99 < transistors < 1.0 and 0.99 < model < 1.0


def test_committed_model_is_the_generated_one():
    # The header names the design path as given, so compare from the second line on
    written = follower.model_text(ROOT / "designs" / "follower.toml")
    assert (ROOT / "cells" / "follower.va").read_text().splitlines()[1:] == written.splitlines()[1:]


# TOLERANCES
@pytest.mark.parametrize("figure", ["gain", "bw_mhz", "idd_ua"])
def test_relative_tolerance_just_past_in_both_directions(figure):
    limit = follower.MODEL_TOLERANCES[figure][1]
    for sign in (1, -1):
        assert verilog_a.within(follower.MODEL_TOLERANCES, figure, 10 * (1 + sign * limit * 0.99), 10)
        assert not verilog_a.within(follower.MODEL_TOLERANCES, figure, 10 * (1 + sign * limit * 1.01), 10)


def test_shift_tolerance_just_past_in_both_directions():
    for sign in (1, -1):
        assert verilog_a.within(follower.MODEL_TOLERANCES, "shift_mv", 768 + sign * 4.99, 768)
        assert not verilog_a.within(follower.MODEL_TOLERANCES, "shift_mv", 768 + sign * 5.01, 768)


# BAD INPUT
def test_missing_design_fails(tmp_path):
    with pytest.raises(verilog_a.ModelError, match="not found"):
        follower.model_text(tmp_path / "absent.toml")


def test_design_without_the_point_fails(tmp_path):
    path = tmp_path / "follower.toml"
    path.write_text('cell = "follower"\n[[predicted]]\ncorner = "ss_cold"\nvdd = 3.0\n')
    with pytest.raises(verilog_a.ModelError, match="no predicted figures at tt, 3 V"):
        follower.model_text(path)


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "follower.toml"
    path.write_text("cell = \n[[predicted\n")
    with pytest.raises(verilog_a.ModelError, match="not a readable design file"):
        follower.model_text(path)


def test_pole_below_the_load_alone_fails(tmp_path):
    # 27 kOhm into 1 pF alone gives 5.9 MHz, so 8 MHz would need a negative output capacitance
    text = (ROOT / "designs" / "follower.toml").read_text()
    start = text.index('[[predicted]]\ncorner = "tt"\nvdd = 3\n')
    tt = text[start:text.index("\n\n", start)]
    path = tmp_path / "follower.toml"
    path.write_text(text.replace(tt, re.sub(r"rout_kohm = .*\nbw_mhz = .*", "rout_kohm = 27.0\nbw_mhz = 8.0", tt)))
    with pytest.raises(verilog_a.ModelError, match="no room"):
        follower.model_text(path)


def test_broken_source_fails_to_compile(tmp_path):
    source = tmp_path / "broken.va"
    source.write_text("module broken(a); inout a; electrical a; analog begin I(a) <+ ; end endmodule\n")
    with pytest.raises(verilog_a.ModelError, match="openvaf failed"):
        verilog_a.compile_model(source, tmp_path / "broken.osdi")
