import pytest

from aresize import sizing
from conftest import ROOT

LIMITS = ROOT / "signoff" / "follower.limits.toml"


def row(name):
    return next(found for found in sizing.binding_rows(LIMITS)[0] if found.name == name)


# LOCKED LIMITS
def test_binding_rows_of_the_locked_table():
    rows, corners = sizing.binding_rows(LIMITS)
    assert [found.name for found in rows] == ["supply_current", "gain", "rout", "bandwidth", "incremental_gain",
                                              "shift_sigma"]
    assert row("rout").supplies == (3.0, 3.6) and row("incremental_gain").supplies == (3.0,)
    assert row("shift_sigma").samples == 40
    assert corners[0] == ("tt", 3.3) and len(corners) == 11


def test_unknown_binding_figure_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "noise"\nfigure = "noise.vn_uv"\nmax = 3\n')
    with pytest.raises(sizing.SizingError, match="noise.vn_uv, which the sizer cannot predict"):
        sizing.binding_rows(path)


def test_stretch_rows_are_left_out(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "noise"\nfigure = "noise.vn_uv"\nmax = 3\nstretch = true\n')
    assert sizing.binding_rows(path)[0] == []


# MARGINS
def test_max_row_just_past_its_target():
    rout = row("rout")
    assert sizing.target(rout) == pytest.approx(40 * 0.85)
    assert sizing.slack(rout, 33.99) > 0 > sizing.slack(rout, 34.01)


def test_min_row_just_past_its_target():
    bandwidth = row("bandwidth")
    assert sizing.target(bandwidth) == pytest.approx(2.5)
    assert sizing.slack(bandwidth, 2.501) > 0 > sizing.slack(bandwidth, 2.499)


def test_gain_row_is_held_on_its_loss():
    gain = row("gain")
    aim = 1 - 0.05 * 0.85
    assert sizing.target(gain) == pytest.approx(aim)
    assert sizing.slack(gain, aim + 1e-4) > 0 > sizing.slack(gain, aim - 1e-4)


# WORST POINT
@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_of_a_max_row_in_either_order(order):
    found = [(30.0, "tt"), (33.0, "fs_hot"), (21.0, "sf_cold")][::order]
    assert sizing.worst_point(row("rout"), found) == (33.0, "fs_hot")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_of_a_min_row_in_either_order(order):
    found = [(5.6, "tt"), (4.6, "fs_hot"), (7.0, "sf_cold")][::order]
    assert sizing.worst_point(row("bandwidth"), found) == (4.6, "fs_hot")


def test_worst_point_of_nothing_fails():
    with pytest.raises(sizing.SizingError):
        sizing.worst_point(row("rout"), [])


# MIRROR PATTERN
@pytest.mark.parametrize("reference, sink, expected", [(1, 2, "DBRBD"), (2, 4, "DBBRRBBD"), (1, 4, "DBBRBBD")])
def test_pattern_shares_the_centroid(reference, sink, expected):
    pattern = sizing.pattern(reference, sink)
    assert pattern == expected
    centre = {letter: sum(index for index, found in enumerate(pattern) if found == letter) / pattern.count(letter)
              for letter in "RB"}
    assert centre["R"] == centre["B"]


def test_odd_sink_units_fail():
    with pytest.raises(sizing.SizingError, match="cannot be split evenly"):
        sizing.pattern(1, 3)


def test_grounded_variant_moves_only_m1():
    chosen = sizing.candidate_design("follower", 1.0, 5, 2.0, 2, 2, 4.0, "isolated", "out")
    variant = sizing.grounded(chosen)
    assert variant.devices["m1"].nets["body"] == "vss" and variant.devices["m1"].well == "substrate"
    assert {name: variant.devices[name] for name in ("mr", "mb", "dummy")} == \
           {name: chosen.devices[name] for name in ("mr", "mb", "dummy")}
