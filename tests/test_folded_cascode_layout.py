import collections
import itertools
import re

import klayout.db as db
import pytest

from aresize import design, netlist
from aresize.blocks import folded_cascode as fc
from aresize.layout import arrays, cells
from aresize.layout import rules as r
from conftest import ROOT

DESIGN = ROOT / "designs" / "folded_cascode.toml"
PORTS = ("inp", "inn", "out", "bp", "vdd", "vss")


def transistors(loaded):
    return {name for name, device in loaded.devices.items() if device.kind in ("nmos", "pmos")}


# PATTERNS
@pytest.mark.parametrize("count", [2, 4, 6, 8])
def test_a_cross_quad_shares_one_centroid_in_x_and_y(count):
    rows = fc.cross_quad("A", "B", count).split(design.ROW_BREAK)
    assert [len(row) for row in rows] == [count, count]
    for letter in "AB":
        units = sum(row.count(letter) for row in rows)
        across = sum(design.centroids(row).get(letter, 0) * row.count(letter) for row in rows) / units
        up = sum(index * row.count(letter) for index, row in enumerate(rows)) / units
        assert units == count
        assert across == 0
        assert up == (len(rows) - 1) / 2


def test_two_interleaved_units_each_read_abba():
    assert fc.interleaved("A", "B", 2) == "ABBA"
    assert fc.interleaved("K", "L", 1) == "KL"


def test_the_committed_arrays_are_the_floorplans_own():
    loaded = design.load(DESIGN)
    assert {name: ("/".join(array.rows), array.letters) for name, array in loaded.arrays.items()} == fc.arrays(loaded)


CHOICES = list(itertools.product(fc.REFERENCE_UNITS, fc.PAIR_FINGERS, fc.SINK_SERIES, fc.MIRROR_SERIES))


@pytest.mark.parametrize("references, pair, sinks, mirror", CHOICES)
def test_every_candidate_places_each_transistor_in_exactly_one_array(references, pair, sinks, mirror):
    candidate = fc.candidate_design(references, (pair, 2.0), sinks, mirror, 4.0, 20.0, 4.0)
    tables = {name: {"pattern": pattern, **letters} for name, (pattern, letters) in fc.arrays(candidate).items()}
    placed = design._arrays(tables, candidate.devices, "candidate")
    counted = collections.Counter(name for array in placed.values() for name in array.letters.values())
    assert counted == {name: 1 for name in transistors(candidate)}


# DRAWN DIMENSIONS
def test_every_drawn_dimension_meets_its_rule():
    short = {name: pair for name, pair in fc.clearances().items() if pair[0] < pair[1]}
    assert not short


# TERMINALS THE ROUTER MUST REACH
def test_wired_terminals_are_every_terminal_but_what_a_stack_joins():
    loaded = design.load(DESIGN)
    split = {name for array in loaded.arrays.values() for name in array.split}
    shared = {net for device in loaded.devices.values() if device.series > 1 and device.name not in split
              for finger in device.series_nets() for net in finger}
    expected = {}
    for name, nets, _, _ in netlist.instances(loaded):
        device_name, number = name[1:].rsplit("_", 1)
        if device_name not in transistors(loaded):
            continue
        device = loaded.devices[device_name]
        number = int(number)
        drain, gate, source, _ = nets.split()
        for terminal, net in (("drain", drain), ("source", source)):
            if net not in shared:
                expected[(device_name, number, terminal)] = net

        # The units of a shared stack hang from one poly bar, reached at the gate of its first unit
        if device_name in split or (number - 1) % device.series == 0:
            expected[(device_name, number, "gate")] = gate
    assert shared == {"mbn_1_1", "msink_1_1"}
    assert arrays.wired_terminals(loaded) == expected


# DRAWN FLOORPLAN
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    loaded = design.load(DESIGN)
    kept = []
    path = cells.write(loaded, tmp_path_factory.mktemp("gds"),
                       lambda design_, canvas: kept.append(fc.draw(design_, canvas)))
    layout = db.Layout()
    layout.read(str(path))
    return loaded, kept[0], layout


def region(layout, layer):
    index = layout.find_layer(*r.LAYERS[layer])
    assert index is not None, f"no {layer} in the GDS"
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    _, _, layout = drawn
    (top,) = layout.top_cells()
    assert top.name == "folded_cascode"
    found = collections.defaultdict(list)
    for metal, numbers in r.LABELS.items():
        index = layout.find_layer(*numbers)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string].append((metal, shape.text.trans.disp))
    assert set(found) == set(PORTS)
    for port, labels in found.items():
        for metal, point in labels:
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert (probe - region(layout, metal)).is_empty(), f"{port} label off its {metal}"


def test_the_capm_is_the_designs_cout(drawn):
    loaded, _, layout = drawn
    capacitor = loaded.devices["cout"]
    capm = region(layout, "capm")
    assert capm.count() == 1
    box = capm.bbox()
    assert (box.width(), box.height()) == (r.nm(capacitor.width), r.nm(capacitor.length))
    assert capm.area() == box.area()


def test_the_pair_shares_one_n_well_of_its_own(drawn):
    _, floorplan, layout = drawn
    wells = list(region(layout, "nwell").each())
    gates = region(layout, "poly") & region(layout, "diff")

    def wells_of(box):
        assert (db.Region(box) - gates).is_empty(), f"{box} is no drawn gate"
        return {index for index, well in enumerate(wells) if (db.Region(box) - db.Region(well)).is_empty()}

    pair = [gate for unit in floorplan.stacks["pair"].array.units() for gate in unit.mos.gates]
    pmos = [gate for unit in floorplan.stacks["pmos"].array.units() for gate in unit.mos.gates]
    assert len(pair) == 16 + 4
    (found,) = {frozenset(wells_of(gate)) for gate in pair}
    assert len(found) == 1
    assert not any(found & wells_of(gate) for gate in pmos)
    assert floorplan.wells["pair"].net == "tail"


def without(text, table):
    start = text.index(f"[array.{table}]\n")
    end = text.index("\n[", start + 1)
    return text[:start] + text[end + 1:]


@pytest.mark.parametrize("table", ["pair", "nmos", "pmos"])
def test_the_floorplan_refuses_a_design_without_an_array(tmp_path, table):
    path = tmp_path / "folded_cascode.toml"
    path.write_text(without(DESIGN.read_text(), table))
    loaded = design.load(path)
    assert table not in loaded.arrays
    with pytest.raises(fc.FoldedCascodeError, match=re.escape(f"the floorplan needs [array.{table}]")):
        cells.write(loaded, tmp_path, fc.draw)
    assert not (tmp_path / "folded_cascode.gds").exists()


def test_the_trunks_keep_clear_of_cout(drawn):
    _, _, layout = drawn
    capm, met3 = region(layout, "capm"), region(layout, "met3")
    plate = met3.interacting(capm)
    trunks = met3 - plate
    assert capm.count() == 1 and plate.count() == 1 and not trunks.is_empty()
    assert trunks.separation_check(capm, r.CAPM_TO_MET3).is_empty()
    assert trunks.separation_check(plate, r.BOTTOM_PLATE_TO_MET3).is_empty()
