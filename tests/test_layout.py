import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from aresize import design as design_file
from aresize import netlist
from aresize.blocks import follower
from aresize.layout import arrays as layout_arrays
from aresize.layout import cells
from aresize.layout import primitives as p
from aresize.layout import rules as r

DESIGNS = Path(__file__).resolve().parent.parent / "designs"
FOLLOWERS = [DESIGNS / "follower.toml", DESIGNS / "follower_gb.toml"]


def canvas(name="scratch"):
    layout = db.Layout()
    layout.dbu = r.DBU
    return p.Canvas(layout, layout.create_cell(name))


def off_grid(layout):
    found = []
    for cell in layout.each_cell():
        for layer in layout.layer_indexes():
            for shape in cell.shapes(layer).each():
                if shape.is_text():
                    points = [db.Point(shape.text.x, shape.text.y)]
                else:
                    points = list(shape.polygon.each_point_hull())
                found += [(layout.get_info(layer).to_s(), point.x, point.y) for point in points
                          if point.x % r.GRID or point.y % r.GRID]
    return found


def centroid(units):
    area = x = y = 0
    for unit in units:
        for gate in unit.mos.gates:
            area += gate.area()
            x += gate.area() * gate.center().x
            y += gate.area() * gate.center().y
    return x / area, y / area


def mirror_variant(row, reference=2, sink=4, reference_width=4.0, sink_width=4.0, m1_width=4.0, rows=None):
    """The committed follower with the mirror's unit counts, widths and row changed, past the design file's checks."""
    design = design_file.load(FOLLOWERS[0])
    devices = design.devices | {
        "m1": dataclasses.replace(design.devices["m1"], width=m1_width),
        "mr": dataclasses.replace(design.devices["mr"], count=reference, width=reference_width),
        "mb": dataclasses.replace(design.devices["mb"], count=sink, width=sink_width),
    }
    array = dataclasses.replace(design.arrays["mirror"], rows=tuple(rows or (row,)))
    return dataclasses.replace(design, devices=devices, arrays={"mirror": array})


def drawing_of(design):
    return follower.draw(design, canvas(design.cell))


# RULES AND GRID
def test_drawn_dimensions_meet_the_rules():
    short = {name: pair for name, pair in follower.clearances().items() if pair[0] < pair[1]}
    assert short == {}


def test_every_primitive_lies_on_the_grid():
    design = design_file.load(FOLLOWERS[0])
    mirror = layout_arrays.plan(design, design.arrays["mirror"])
    drawings = {
        "m1": lambda c: p.mos(c, "n", 0, 0, 5000, 1000, follower.m1_terminals(design.devices["m1"])),
        "unit": lambda c: p.mos(c, "n", 0, 0, 4000, 4000, ["drain", "source"]),
        "p_strip": lambda c: p.tap_strip(c, db.Box(0, 0, 3000, p.TAP), "p"),
        "n_strip": lambda c: p.tap_strip(c, db.Box(0, 0, p.TAP, 3000), "n"),
        "ring": lambda c: p.ring(c, db.Box(0, 0, 4000, 3000), "p"),
        "island": lambda c: p.island(c, db.Box(0, 0, 7000, 7000)),
        "row": lambda c: layout_arrays.draw_row(c, mirror, mirror.rows[0], 4000),
    }
    for name, draw in drawings.items():
        scratch = canvas(name)
        draw(scratch)
        assert not scratch.cell.is_empty(), name
        assert off_grid(scratch.layout) == [], name


@pytest.mark.parametrize("path", FOLLOWERS, ids=lambda path: path.stem)
def test_every_shape_of_the_cell_lies_on_the_grid(path, tmp_path):
    written = cells.write(design_file.load(path), tmp_path, follower.draw)
    layout = db.Layout()
    layout.read(str(written))
    assert layout.top_cell().name == path.stem
    assert off_grid(layout) == []


@pytest.mark.parametrize("path", FOLLOWERS, ids=lambda path: path.stem)
def test_every_port_is_labelled_on_its_metal(path, tmp_path):
    design = design_file.load(path)
    layout = db.Layout()
    layout.read(str(cells.write(design, tmp_path, follower.draw)))
    top, found = layout.top_cell(), []
    for metal, number in r.LABELS.items():
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*r.LAYERS[metal])))
        for shape in top.shapes(layout.layer(*number)).each():
            spot = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
            if (db.Region(spot) - drawn).is_empty():
                found.append(shape.text.string)
    assert sorted(found) == sorted(design.ports)


# MIRROR ROW
@pytest.mark.parametrize("path", FOLLOWERS, ids=lambda path: path.stem)
def test_reference_and_sink_share_a_centroid(path):
    design = design_file.load(path)
    array = drawing_of(design).array
    reference = centroid(array.units("R"))
    sink = centroid(array.units("B"))
    assert reference == pytest.approx(sink, abs=r.GRID)


@pytest.mark.parametrize("path", FOLLOWERS, ids=lambda path: path.stem)
def test_units_drawn_match_the_design_and_the_netlist(path, tmp_path):
    design = design_file.load(path)
    array = drawing_of(design).array
    names = [name for name, *_ in netlist.instances(design)]
    for letter, name in design.arrays["mirror"].letters.items():
        listed = sum(found.startswith(f"X{name}_") for found in names)
        assert len(array.units(letter)) == design.devices[name].count == listed, name
    assert len(array.units("")) == 2 == sum(found.startswith("Xmirror_dummy_") for found in names)

    layout = db.Layout()
    layout.read(str(cells.write(design, tmp_path, follower.draw)))
    top = layout.top_cell()
    diff = db.Region(top.begin_shapes_rec(layout.layer(*r.LAYERS["diff"])))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*r.LAYERS["poly"])))
    assert (diff & poly).count() == len(names)


def test_a_reference_of_one_unit_draws_one_unit():
    design = mirror_variant("BRB", reference=1, sink=2)
    array = drawing_of(design).array
    assert [unit.letter for unit in array.units()] == ["", *"BRB", ""]
    assert len(array.units("R")) == 1 == sum(name.startswith("Xmr_") for name, *_ in netlist.instances(design))


def test_a_missing_mirror_array_fails():
    design = dataclasses.replace(design_file.load(FOLLOWERS[0]), arrays={})
    with pytest.raises(design_file.DesignError, match=r"needs an \[array.mirror\] table"):
        drawing_of(design)


def test_a_row_without_the_reference_fails():
    design = mirror_variant("BBBB")
    array = dataclasses.replace(design.arrays["mirror"], letters={"B": "mb"})
    with pytest.raises(design_file.DesignError, match="places mr and mb alone, not mb"):
        drawing_of(dataclasses.replace(design, arrays={"mirror": array}))


def test_a_mirror_in_two_rows_fails():
    with pytest.raises(design_file.DesignError, match="the mirror stands in one row, not 2"):
        drawing_of(mirror_variant("", rows=("BRB", "BRB")))


# R at 0 and 1 and B at 2 to 5 about a centre of 2.5, and the row reversed
@pytest.mark.parametrize("row, offsets", [("RRBBBB", "B \\+1.00, R -2.00"), ("BBBBRR", "B -1.00, R \\+2.00")])
def test_a_row_off_the_centre_fails_in_either_direction(row, offsets):
    with pytest.raises(design_file.DesignError, match=f"not mirror-symmetric.*\\({offsets} unit pitches\\)"):
        drawing_of(mirror_variant(row))


def test_a_sink_one_unit_past_a_whole_multiple_fails():
    with pytest.raises(design_file.DesignError, match="3 units, not a whole multiple of the 2 units"):
        drawing_of(mirror_variant("BRBRB", sink=3))


@pytest.mark.parametrize("widths", [(4.0, 6.0), (6.0, 4.0)])
def test_m1_as_wide_as_the_widest_unit_draws(widths):
    drawing = drawing_of(mirror_variant("BRBBRB", reference_width=widths[0], sink_width=widths[1], m1_width=6.0))
    assert drawing.m1.diff.top == drawing.array.rows[0].top


@pytest.mark.parametrize("widths", [(4.0, 6.0), (6.0, 4.0)])
def test_m1_one_grid_wider_than_the_widest_unit_fails(widths):
    with pytest.raises(design_file.DesignError, match="fingers of 6.005 um may be no wider than the row's 6 um units"):
        drawing_of(mirror_variant("BRBBRB", reference_width=widths[0], sink_width=widths[1], m1_width=6.005))


# WIRING
@pytest.mark.parametrize("path", FOLLOWERS, ids=lambda path: path.stem)
def test_every_met2_and_met3_shape_is_the_channel_routers(path):
    design = design_file.load(path)
    drawn = canvas(design.cell)
    routed = follower.draw(design, drawn).routed
    for layer in ("via", "met2", "via2", "met3"):
        found = db.Region(drawn.cell.shapes(drawn.layers[layer]))
        expected = db.Region([box for _, kind, box in routed.shapes if kind == layer])
        assert not found.is_empty(), layer
        assert (found ^ expected).is_empty(), layer


@pytest.mark.parametrize("path", FOLLOWERS, ids=lambda path: path.stem)
def test_the_shared_nets_cross_the_row_on_trunks(path):
    routed = drawing_of(design_file.load(path)).routed
    assert sorted(routed.trunks) == ["bn", "vss"]
