import pytest

from aresize import sizing
from aresize.blocks import follower
from conftest import ROOT

LIMITS = ROOT / "signoff" / "follower.limits.toml"


def row(name):
    return next(found for found in sizing.binding_rows(LIMITS, follower.MARGINS)[0] if found.name == name)


# LOCKED LIMITS
def test_binding_rows_of_the_locked_table():
    rows, corners = sizing.binding_rows(LIMITS, follower.MARGINS)
    assert [found.name for found in rows] == ["supply_current", "gain", "rout", "bandwidth", "incremental_gain",
                                              "shift_sigma"]
    assert row("rout").supplies == (3.0, 3.6) and row("incremental_gain").supplies == (3.0,)
    assert row("shift_sigma").samples == 40
    assert corners[0] == ("tt", 3.3) and len(corners) == 11


def test_unknown_binding_figure_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "noise"\nfigure = "noise.vn_uv"\nmax = 3\n')
    with pytest.raises(sizing.SizingError, match="noise.vn_uv, which the sizer cannot predict"):
        sizing.binding_rows(path, follower.MARGINS)


def test_stretch_rows_are_left_out(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "noise"\nfigure = "noise.vn_uv"\nmax = 3\nstretch = true\n')
    assert sizing.binding_rows(path, follower.MARGINS)[0] == []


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
@pytest.mark.parametrize("reference, sink, expected", [(1, 2, "BRB"), (2, 4, "BRBBRB"), (1, 4, "BBRBB"),
                                                        (2, 2, "BRRB")])
def test_pattern_shares_the_centroid(reference, sink, expected):
    pattern = sizing.pattern(reference, sink)
    assert pattern == expected
    centre = {letter: sum(index for index, found in enumerate(pattern) if found == letter) / pattern.count(letter)
              for letter in "RB"}
    assert centre["R"] == centre["B"]


def test_symmetric_orders_of_two_and_four():
    assert sorted(sizing.symmetric_orders(2, 4)) == ["BBRRBB", "BRBBRB", "RBBBBR"]
    assert [sizing.moment_spread(order) for order in ("BBRRBB", "BRBBRB", "RBBBBR")] == \
        [pytest.approx(4.0), pytest.approx(1.0), pytest.approx(5.0)]


@pytest.mark.parametrize("orders", [["BBRRBB", "BRBBRB"], ["BRBBRB", "BBRRBB"]])
def test_least_spread_in_either_order(orders):
    assert sizing.least_spread(orders) == "BRBBRB"


def test_least_spread_of_nothing_fails():
    with pytest.raises(sizing.SizingError):
        sizing.least_spread([])


@pytest.mark.parametrize("reference, sink", [(1, 3), (1, 1), (3, 3)])
def test_odd_reference_and_sink_units_fail(reference, sink):
    with pytest.raises(sizing.SizingError, match="no mirror-symmetric order"):
        sizing.pattern(reference, sink)


# CHOICE AMONG CANDIDATES
def stub_judge(passing):
    """A judge that passes the named M1 finger counts, with a miss of 5% on rout for the rest."""
    def judge(design):
        fingers = design.devices["m1"].count
        slack = 0.1 if fingers in passing else -0.05 * fingers
        return slack, {"rout": (30.0 + fingers, "fs_hot vdd=3.6", slack)}
    return judge


def candidate(fingers):
    return follower.candidate_design("follower", 1.0, fingers, 2.0, 2, 2, 4.0, "isolated", "out")


@pytest.mark.parametrize("order", [1, -1])
def test_smaller_of_two_passing_candidates_wins_in_either_order(order):
    options = [candidate(4), candidate(7)][::order]
    chosen, verdicts, tried = sizing.choose(options, stub_judge({4, 7}))
    assert chosen.devices["m1"].count == 4 and tried == 1
    assert sizing.area(chosen) < sizing.area(candidate(7))


@pytest.mark.parametrize("order", [1, -1])
def test_no_passing_candidate_fails_naming_the_closest(order):
    options = [candidate(4), candidate(7)][::order]
    with pytest.raises(sizing.SizingError, match="no candidate of 2 .*the closest, m1 4 x 4/1 um.*misses rout "
                                                 "with 34 at fs_hot vdd=3.6"):
        sizing.choose(options, stub_judge(set()))


# M1 2 x 4/0.5 um, Mr 1 and Mb 2 units of 4/8 um: 100 um^2 of devices, 164 with a 4/8 um dummy at each end.
# M1 10 x 4/1 um, Mr 2 and Mb 6 units of 4/2 um: 104 um^2 of devices, 120 with a 4/2 um dummy at each end.
@pytest.mark.parametrize("order", [1, -1])
def test_the_measure_orders_the_candidates_in_either_order(order):
    small = follower.candidate_design("follower", 0.5, 2, 8.0, 1, 2, 4.0, "isolated", "out")
    large = follower.candidate_design("follower", 1.0, 10, 2.0, 2, 3, 4.0, "isolated", "out")
    options = [small, large][::order]
    assert (sizing.area(small), follower.gate_area(small)) == (pytest.approx(100), pytest.approx(164))
    assert (sizing.area(large), follower.gate_area(large)) == (pytest.approx(104), pytest.approx(120))
    assert sizing.choose(options, lambda design: (0.1, {}))[0] is small
    assert sizing.choose(options, lambda design: (0.1, {}), measure=follower.gate_area)[0] is large


def test_the_committed_gate_area_counts_the_dummies():
    chosen = follower.candidate_design("follower", 1.0, 5, 2.0, 2, 2, 4.0, "isolated", "out")
    assert (sizing.area(chosen), follower.gate_area(chosen)) == (pytest.approx(68), pytest.approx(84))
    assert "gate_area_um2 = 84 " in (ROOT / "designs" / "follower.toml").read_text()


def test_candidate_outside_the_tables_is_passed_over():
    def judge(design):
        if design.devices["m1"].count == 4:
            raise sizing.tables.TableError("outside the table")
        return 0.1, {}
    chosen, _, tried = sizing.choose([candidate(4), candidate(7)], judge)
    assert chosen.devices["m1"].count == 7 and tried == 2


# LIMITS FILE
def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="not found"):
        sizing.binding_rows(tmp_path / "absent.toml", follower.MARGINS)


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "rout\nfigure = \n')
    with pytest.raises(sizing.SizingError, match="not a readable limits file"):
        sizing.binding_rows(path, follower.MARGINS)


def test_incomplete_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "rout"\nmax = 40\n')
    with pytest.raises(sizing.SizingError, match="incomplete"):
        sizing.binding_rows(path, follower.MARGINS)


def test_grounded_variant_moves_only_m1():
    chosen = follower.candidate_design("follower", 1.0, 5, 2.0, 2, 2, 4.0, "isolated", "out")
    variant = follower.grounded(chosen)
    assert variant.devices["m1"].nets["body"] == "vss" and variant.devices["m1"].well == "substrate"
    assert {name: variant.devices[name] for name in ("mr", "mb")} == \
           {name: chosen.devices[name] for name in ("mr", "mb")}
    assert variant.arrays == chosen.arrays


# CANDIDATES SPREAD OVER PROCESSES
def spread_options():
    """Follower candidates, among them M1s of equal area (4 x 1 um, 2 x 2 um and 8 x 0.5 um) that tie."""
    return [follower.candidate_design("follower", length, fingers, mirror, 2, 2, 4.0, "isolated", "out")
            for fingers in range(2, 11) for length in (0.5, 1.0, 2.0) for mirror in (2.0, 4.0, 8.0)]


def spread_judge(design):
    """Passes large enough M1s, with equal slack for M1s of equal area, so the first given of a tie wins."""
    m1, mirror = design.devices["m1"], design.devices["mb"]
    slack = (m1.count * m1.length - 6) / 10 + mirror.length / 100
    if m1.count == 9 and m1.length == 0.5:
        raise sizing.tables.TableError("outside the table")
    return slack, {"rout": (m1.count * m1.length, f"{m1.count} x {m1.length:g}", slack)}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("jobs, batch", [(2, 1), (3, 4), (4, 2048)])
def test_spread_choice_equals_the_serial_one(order, jobs, batch):
    options = spread_options()[::order]
    serial = sizing.choose(options, spread_judge)
    spread = sizing.choose(options, spread_judge, jobs=jobs, batch=batch)
    assert spread[0] == serial[0] and spread[1] == serial[1] and spread[2] == serial[2]


@pytest.mark.parametrize("jobs", [1, 3])
def test_spread_with_none_passing_names_the_same_closest(jobs):
    # The closest is the largest M1, 10 x 2 um, with the longest mirror of the three that tie with it
    with pytest.raises(sizing.SizingError, match="the closest, m1 10 x 4/2 um.* x 4/8 um.*misses rout with 20 at 10 x 2"):
        sizing.choose(spread_options(), lambda design: (spread_judge(design)[0] - 10, spread_judge(design)[1]),
                      jobs=jobs, batch=1)


def test_no_process_fails():
    with pytest.raises(sizing.SizingError, match="jobs must be at least 1, got 0"):
        sizing.choose(spread_options(), spread_judge, jobs=0)
