import re

import pytest

from aresize import design, netlist
from aresize.layout import arrays, channel
from aresize.layout import rules as r
from conftest import CASES, ROOT

CASE = CASES / "arrays_two_rows.toml"
PATTERN = 'pattern = "ABBA/TSSSS"'
NMOS_DUMMY = "vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5"
PMOS_DUMMY = "vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5"


def transistor(name, model, source, body, well):
    return (f'\n[device.{name}]\nmodel = "sky130_fd_pr__{model}_g5v0d10v5"\nfinger_w = 2\nl = 1\nfingers = 1\n'
            f'drain = "a"\ngate = "b"\nsource = "{source}"\nbody = "{body}"\nwell = "{well}"\n')


def variant(tmp_path, changes=(), extra=""):
    text = CASE.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "arrays.toml"
    path.write_text(text + extra)
    return path


def refused(path, array, message):
    with pytest.raises(design.DesignError, match=re.escape(f"[array.{array}]: {message}")):
        design.load(path)


# LOADER
def test_the_case_loads_with_its_arrays_in_file_order():
    loaded = design.load(CASE)
    assert list(loaded.arrays) == ["n", "p"]
    assert loaded.arrays["n"].rows == ("ABBA", "TSSSS")
    assert loaded.arrays["n"].letters == {"A": "ma", "B": "mb", "S": "ms", "T": "mt"}
    assert loaded.arrays["p"].rows == ("PP",)


PATTERN_FAULTS = {
    "letter naming no device": ([(PATTERN, 'pattern = "ABBAX/TSSSS"')], "", "n",
                                "pattern letter 'X' names no device"),
    "letter naming a missing device": ([('T = "mt"', 'T = "mz"')], "", "n", "letter 'T' names no device 'mz'"),
    "letter naming a capacitor": ([('T = "mt"', 'T = "c"')], "", "n",
                                  "letter 'T' names [device.c], which is not a transistor"),
    "device in two arrays": ([('P = "mp"', 'P = "mp"\nQ = "ma"')], "", "p",
                             "[device.ma] is placed in [array.n] already"),
    "device under two letters": ([('T = "mt"', 'T = "mt"\nU = "mt"')], "", "n",
                                 "[device.mt] is placed in [array.n] already"),
    "two kinds on one body": ([], transistor("mo", "pfet", "vdd", "out", "nwell")
                              + '\n[array.mix]\npattern = "IO"\nI = "mi"\nO = "mo"\n', "mix",
                              "every unit of an array shares one kind and one body net, not ['nmos', 'pmos'] on "
                              "['out']"),
    "one kind on two bodies": ([], transistor("mj", "nfet", "vss", "vss", "substrate")
                               + '\n[array.mix]\npattern = "IJ"\nI = "mi"\nJ = "mj"\n', "mix",
                               "every unit of an array shares one kind and one body net, not ['nmos'] on "
                               "['out', 'vss']"),
    "empty middle row": ([(PATTERN, 'pattern = "ABBA//TSSSS"')], "", "n", "pattern 'ABBA//TSSSS' has an empty row"),
    "empty last row": ([(PATTERN, 'pattern = "ABBA/TSSSS/"')], "", "n", "pattern 'ABBA/TSSSS/' has an empty row"),
    "empty first row": ([(PATTERN, 'pattern = "/ABBA/TSSSS"')], "", "n", "pattern '/ABBA/TSSSS' has an empty row"),
    "dummy named like an instance": ([], transistor("n_dummy", "nfet", "vss", "vss", "substrate"), "n",
                                     "dummy n_dummy_1 clashes with a device's instance"),
    "instance named like a dummy but for case": ([], transistor("N_Dummy", "nfet", "vss", "vss", "substrate"),
                                                 "n", "dummy n_dummy_1 clashes with a device's instance"),
    "dummy named like an instance but for case": ([("[array.n]", "[array.N]")],
                                                  transistor("n_dummy", "nfet", "vss", "vss", "substrate"), "N",
                                                  "dummy N_dummy_1 clashes with a device's instance"),
    "unknown key": ([('T = "mt"', 'T = "mt"\nspacing = 2')], "", "n", "unknown key 'spacing'"),
    "letter that is not a name": ([('T = "mt"', "T = 3")], "", "n", "unknown key 'T'"),
    "row break as a letter": ([('T = "mt"', 'T = "mt"\n"/" = "mt"')], "", "n", "unknown key '/'"),
    "no pattern": ([(PATTERN + "\n", "")], "", "n", "'pattern' must be a non-empty string"),
    "empty pattern": ([(PATTERN, 'pattern = ""')], "", "n", "'pattern' must be a non-empty string"),
    "pattern that is not text": ([(PATTERN, "pattern = 3")], "", "n", "'pattern' must be a non-empty string"),
}


@pytest.mark.parametrize("changes, extra, array, message", PATTERN_FAULTS.values(), ids=PATTERN_FAULTS)
def test_a_faulty_array_fails_naming_it(tmp_path, changes, extra, array, message):
    refused(variant(tmp_path, changes, extra), array, message)


def test_an_array_key_that_is_not_a_table_fails(tmp_path):
    text = CASE.read_text().split("[array.n]")[0]
    path = tmp_path / "arrays.toml"
    path.write_text("array = 3\n" + text)
    with pytest.raises(design.DesignError, match=re.escape("'array' must hold [array.NAME] tables")):
        design.load(path)


# ms has 2 fingers of 2 units and mt 1 finger of 2; a letter stands for a finger or a unit
@pytest.mark.parametrize("pattern, letter, held, device, allowed", [
    ("ABBA/T", "S", 0, "ms", "2 or 4"),
    ("ABBA/TS", "S", 1, "ms", "2 or 4"),
    ("ABBA/TSSS", "S", 3, "ms", "2 or 4"),
    ("ABBA/TSSSSS", "S", 5, "ms", "2 or 4"),
    ("ABBA/SSSS", "T", 0, "mt", "1 or 2"),
    ("ABBA/TTTSSSS", "T", 3, "mt", "1 or 2"),
    ("ABA/TSSSS", "B", 1, "mb", "2"),
    ("ABBAB/TSSSS", "B", 3, "mb", "2"),
])
def test_a_count_that_is_neither_fingers_nor_units_fails(tmp_path, pattern, letter, held, device, allowed):
    path = variant(tmp_path, [(PATTERN, f'pattern = "{pattern}"')])
    with pytest.raises(design.DesignError,
                       match=re.escape(f"[array.n]: pattern holds {held} '{letter}' units, [device.{device}] "
                                       f"needs {allowed}") + "$"):
        design.load(path)


@pytest.mark.parametrize("pattern, split", [("ABBA/TSSSS", {"ms"}), ("ABBA/TSS", set()),
                                            ("ABBA/TTSS", {"mt"}), ("ABBA/TTSSSS", {"ms", "mt"})])
def test_a_device_counted_unit_by_unit_is_split(tmp_path, pattern, split):
    loaded = design.load(variant(tmp_path, [(PATTERN, f'pattern = "{pattern}"')]))
    assert set(loaded.arrays["n"].split) == split
    assert len(loaded.arrays["n"].split) == len(split)


def test_arrays_named_alike_but_for_case_fail(tmp_path):
    path = variant(tmp_path, extra='\n[array.N]\npattern = "I"\nI = "mi"\n')
    with pytest.raises(design.DesignError, match=re.escape("[array.N]")):
        design.load(path)


# NETLIST DUMMIES
def test_every_row_gets_two_dummies_sized_like_their_neighbours():
    lines = netlist.subcircuit(design.load(CASE)).splitlines()
    assert lines[-7:-1] == [
        f"Xn_dummy_1 {NMOS_DUMMY} w=2 l=1",
        f"Xn_dummy_2 {NMOS_DUMMY} w=2 l=1",
        f"Xn_dummy_3 {NMOS_DUMMY} w=1.5 l=4",
        f"Xn_dummy_4 {NMOS_DUMMY} w=3 l=2",
        f"Xp_dummy_1 {PMOS_DUMMY} w=2 l=0.5",
        f"Xp_dummy_2 {PMOS_DUMMY} w=2 l=0.5",
    ]
    assert lines[-1] == ".ends arrays_case"
    assert not [line for line in lines[:-7] if "_dummy_" in line]


def test_a_dummy_on_an_isolated_body_takes_that_net(tmp_path):
    path = variant(tmp_path, extra='\n[array.iso]\npattern = "I"\nI = "mi"\n')
    lines = netlist.subcircuit(design.load(path)).splitlines()
    assert lines[-3:-1] == [f"Xiso_dummy_{index} out out out out sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1"
                            for index in (1, 2)]


def test_a_design_without_arrays_writes_no_dummy():
    loaded = design.load(ROOT / "designs" / "miller.toml")
    text = netlist.subcircuit(loaded)
    assert loaded.arrays == {}
    assert "_dummy_" not in text
    assert text.splitlines()[1:] == (ROOT / "cells" / "miller.spice").read_text().splitlines()[1:]


# PLAN
def owners(units):
    return [column.owner for unit in units for column in unit.columns]


def test_units_follow_the_pattern_between_two_dummies():
    loaded = design.load(CASE)
    placed = arrays.plan(loaded, loaded.arrays["n"])
    assert (placed.kind, placed.body) == ("n", "vss")
    assert [[unit.letter for unit in row.units] for row in placed.rows] == [["", *"ABBA", ""], ["", *"TSSSS", ""]]
    first = placed.rows[0].units
    assert [unit.gate.owner for unit in first[1:-1]] == [("ma", 1, "gate"), ("mb", 1, "gate"), ("mb", 2, "gate"),
                                                          ("ma", 2, "gate")]
    for row in placed.rows:
        assert row.units[0].x == 0
        for left, right in zip(row.units, row.units[1:]):
            assert right.x == left.x + left.extent + arrays.UNIT_GAP


def test_dummies_stand_where_the_netlist_puts_them():
    loaded = design.load(CASE)
    for array in loaded.arrays.values():
        placed = arrays.plan(loaded, array)
        ends = [unit for row in placed.rows for unit in (row.units[0], row.units[-1])]
        assert [unit.device for unit in ends] == list(netlist.dummies(loaded, array))
        for unit in ends:
            assert [column.net for column in unit.columns] == [placed.body] * 2
            assert unit.gate.net == placed.body
            assert owners([unit]) == [(), ()]
            assert (unit.width, unit.length) == (r.nm(unit.device.width), r.nm(unit.device.length))


def test_a_split_device_stands_unit_by_unit_down_its_chain():
    loaded = design.load(CASE)
    units = arrays.plan(loaded, loaded.arrays["n"]).units("S")
    assert [[column.net for column in unit.columns] for unit in units] == [
        ["out", "ms_1_1"], ["ms_1_1", "vss"], ["out", "ms_2_1"], ["ms_2_1", "vss"]]
    assert owners(units) == [("ms", 1, "drain"), ("ms", 1, "source"), ("ms", 2, "drain"), ("ms", 2, "source"),
                             ("ms", 3, "drain"), ("ms", 3, "source"), ("ms", 4, "drain"), ("ms", 4, "source")]
    assert [unit.gate.owner for unit in units] == [("ms", number, "gate") for number in (1, 2, 3, 4)]


def test_the_folded_cascode_sinks_stand_apart_in_pattern_order():
    loaded = design.load(ROOT / "designs" / "folded_cascode.toml")
    row = arrays.plan(loaded, loaded.arrays["nmos"]).rows[0]
    assert [[column.net for column in unit.columns] for unit in row.units[1:-1]] == [
        ["f1", "m3_1_1"], ["f2", "m4_1_1"], ["m4_1_1", "vss"], ["m3_1_1", "vss"]]
    assert [unit.gate.owner for unit in row.units[1:-1]] == [("m3", 1, "gate"), ("m4", 1, "gate"), ("m4", 2, "gate"),
                                                              ("m3", 2, "gate")]


def test_a_shared_stack_owns_only_its_outer_columns():
    loaded = design.load(CASE)
    (unit,) = arrays.plan(loaded, loaded.arrays["n"]).units("T")
    assert [column.net for column in unit.columns] == ["bn", "mt_1_1", "vss"]
    assert owners([unit]) == [("mt", 1, "drain"), (), ("mt", 2, "source")]
    assert unit.gate.owner == ("mt", 1, "gate")
    assert unit.gates == 2


def test_plan_refuses_units_of_two_kinds():
    loaded = design.load(CASE)
    mixed = design.Array("mix", ("AP",), {"A": "ma", "P": "mp"})
    with pytest.raises(arrays.ArrayError, match=re.escape("[array.mix]")):
        arrays.plan(loaded, mixed)


# GATE STUB PLACEMENT
def pins(*placed):
    return [channel.Pin(net, x, "top", 0) for net, x in placed]


PITCH = channel.PIN_PITCH


def test_a_free_gate_bar_takes_its_middle():
    assert arrays.clear_x("g", 0, 2000, []) == 1000
    assert arrays.clear_x("g", 0, 2000, pins(("g", 1000), ("g", 1200))) == 1000


def test_a_stub_keeps_the_pin_pitch_from_another_net():
    assert arrays.clear_x("g", 0, 2000, pins(("d", 1000 + PITCH))) == 1000
    moved = arrays.clear_x("g", 0, 2000, pins(("d", 1000 + PITCH - r.GRID)))
    assert moved == 1000 - r.GRID
    assert abs(moved - (1000 + PITCH - r.GRID)) >= PITCH


@pytest.mark.parametrize("blocking, expected", [((1000, 1300), 1000 - PITCH), ((1300, 1000), 1000 - PITCH),
                                                ((1000, 700), 1000 + PITCH), ((700, 1000), 1000 + PITCH)])
def test_a_stub_moves_to_the_nearer_clear_side(blocking, expected):
    x = arrays.clear_x("g", 0, 2000, pins(*[("d", value) for value in blocking]))
    assert x == expected
    assert all(abs(x - value) >= PITCH for value in blocking)


def test_a_span_without_room_fails():
    width = 2 * PITCH
    assert arrays.clear_x("g", 0, width, pins(("d", 0), ("s", width))) == PITCH
    with pytest.raises(arrays.ArrayError, match="no room"):
        arrays.clear_x("g", 0, width - r.GRID, pins(("d", 0), ("s", width - r.GRID)))
    with pytest.raises(arrays.ArrayError, match="no room"):
        arrays.clear_x("g", 2000, 0, [])


def test_an_off_grid_span_keeps_the_stub_inside_or_fails():
    try:
        x = arrays.clear_x("g", 3, 1003, pins(("d", 463), ("s", 543)))
    except arrays.ArrayError:
        return
    assert 3 <= x <= 1003


# A STACK'S EDGES
@pytest.mark.parametrize("x", [0, 1000, 2705])
def test_a_stack_spans_its_units_from_where_it_is_placed(x):
    loaded = design.load(CASE)
    width = arrays.plan(loaded, loaded.arrays["n"]).width
    stack = arrays.Stack(arrays.plan(loaded, loaded.arrays["n"]), x)
    assert (stack.left, stack.right) == (x, x + width)
    assert min(unit.x for unit in stack.array.units()) == x
    assert max(unit.x + unit.extent for unit in stack.array.units()) == x + width
