import re
from collections import defaultdict

import pytest

from aresize import design, netlist
from conftest import CASES, ROOT

INSTANCE = re.compile(r"^X(\w+?)_(\d+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$")


def parse(text):
    widths = defaultdict(float)
    counts = defaultdict(int)
    nets = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match:
            name = match.group(1)
            widths[name] += float(match.group(8))
            counts[name] += 1
            nets[name] = match.group(3, 4, 5, 6)
    return widths, counts, nets


# WRITER AGAINST HAND CALCULATION
def test_total_widths_by_hand():
    text = netlist.subcircuit(design.load(CASES / "mirror_two_to_four.toml"))
    widths, counts, _ = parse(text)

    assert widths == {"m1": pytest.approx(7.5), "mr": pytest.approx(6.0),
                      "mb": pytest.approx(12.0), "mirror_dummy": pytest.approx(6.0)}
    assert counts == {"m1": 3, "mr": 2, "mb": 4, "mirror_dummy": 2}
    assert text.splitlines()[1] == ".subckt mirror_case in out bn vdd vss"


def test_no_multiplier_on_instances():
    for name in ("follower", "follower_gb", "miller"):
        text = netlist.subcircuit(design.load(ROOT / "designs" / f"{name}.toml"))
        assert not re.search(r"\bm\s*=", text)
        assert " nf=" not in text


def test_body_nets():
    _, _, follower = parse(netlist.subcircuit(design.load(ROOT / "designs" / "follower.toml")))
    _, _, grounded = parse(netlist.subcircuit(design.load(ROOT / "designs" / "follower_gb.toml")))

    assert follower["m1"] == ("vdd", "in", "out", "out")
    assert grounded["m1"] == ("vdd", "in", "out", "vss")
    assert follower["mirror_dummy"] == ("vss",) * 4


def test_committed_netlists_match_designs():
    for name in ("follower", "follower_gb", "miller"):
        written = netlist.subcircuit(design.load(ROOT / "designs" / f"{name}.toml"))
        committed = (ROOT / "cells" / f"{name}.spice").read_text()
        # The header names the design path as given, so compare from the second line on
        assert committed.splitlines()[1:] == written.splitlines()[1:]


# PATTERN AGAINST NETLIST
@pytest.mark.parametrize("name", ["follower", "follower_gb"])
def test_pattern_units_equal_netlist_counts(name):
    loaded = design.load(ROOT / "designs" / f"{name}.toml")
    _, counts, _ = parse(netlist.subcircuit(loaded))

    mirror = loaded.arrays["mirror"]
    for letter, device in mirror.letters.items():
        assert "".join(mirror.rows).count(letter) == counts[device]
    assert counts["mirror_dummy"] == 2 * len(mirror.rows)


def test_sink_half_width_fault_gives_one_to_one(patched):
    root = patched("sink_half_width")
    widths, counts, _ = parse(netlist.subcircuit(design.load(root / "designs" / "follower.toml")))

    assert counts["mb"] == counts["mr"]
    assert widths["mb"] == pytest.approx(widths["mr"])
    clean, _, _ = parse(netlist.subcircuit(design.load(ROOT / "designs" / "follower.toml")))
    assert clean["mb"] == pytest.approx(2 * clean["mr"])


# MILLER OP-AMP
def test_miller_passives_by_hand():
    lines = netlist.subcircuit(design.load(CASES / "miller_start.toml")).splitlines()
    assert lines[1] == ".subckt miller inp inn out bp vdd vss"
    assert "Xrz_1 first zero vss sky130_fd_pr__res_xhigh_po_0p69 l=14" in lines
    assert "Xcc_1 zero out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2" in lines


def test_miller_transistors_by_hand():
    text = netlist.subcircuit(design.load(CASES / "miller_start.toml"))
    widths, counts, nets = parse(text)
    assert counts == {"m1": 4, "m2": 4, "m3": 1, "m4": 1, "m5": 1, "m6": 4, "m7": 4, "m8": 2}
    assert widths["m7"] == pytest.approx(2 * widths["m8"]) and widths["m5"] == pytest.approx(widths["m8"] / 2)
    assert nets["m1"] == ("mirror", "inn", "tail", "tail") and nets["m2"] == ("first", "inp", "tail", "tail")
    assert nets["m6"] == ("out", "first", "vss", "vss") and nets["m8"] == ("bp", "bp", "vdd", "vdd")
