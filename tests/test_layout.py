import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from aresize import design as design_file
from aresize import netlist
from aresize.blocks import follower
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


def one_sink_unit():
    design = design_file.load(FOLLOWERS[0])
    sink = dataclasses.replace(design.devices["mb"], count=1)
    return dataclasses.replace(design, pattern="DBRD", devices=design.devices | {"mb": sink})


# RULES AND GRID
def test_drawn_dimensions_meet_the_rules():
    short = {name: pair for name, pair in follower.clearances().items() if pair[0] < pair[1]}
    assert short == {}


def test_every_primitive_lies_on_the_grid():
    follower = design_file.load(FOLLOWERS[0])
    drawings = {
        "nmos": lambda c: p.nmos(c, 0, 0, 5000, 1000, 4),
        "unit": lambda c: p.nmos(c, 0, 0, 4000, 4000, 1, first="drain"),
        "p_strip": lambda c: p.tap_strip(c, db.Box(0, 0, 3000, p.TAP), "p"),
        "n_strip": lambda c: p.tap_strip(c, db.Box(0, 0, p.TAP, 3000), "n"),
        "ring": lambda c: p.ring(c, db.Box(0, 0, 4000, 3000), "p"),
        "island": lambda c: p.island(c, db.Box(0, 0, 7000, 7000)),
        "array": lambda c: p.guard_ring(c, p.mirror_array(c, 0, 4000, follower)),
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
    array = follower.draw(design, canvas(design.cell)).array
    reference = centroid(array.of(design.devices["mr"].letter))
    sink = centroid(array.of(design.devices["mb"].letter))
    assert reference == pytest.approx(sink, abs=r.GRID)


@pytest.mark.parametrize("path", FOLLOWERS, ids=lambda path: path.stem)
def test_units_drawn_match_the_design_and_the_netlist(path, tmp_path):
    design = design_file.load(path)
    array = follower.draw(design, canvas(design.cell)).array
    names = [name for name, *_ in netlist.instances(design)]
    for device in design.mirror:
        listed = sum(name.startswith(f"X{device.name}_") for name in names)
        assert len(array.of(device.letter)) == device.count == listed, device.name

    layout = db.Layout()
    layout.read(str(cells.write(design, tmp_path, follower.draw)))
    top = layout.top_cell()
    diff = db.Region(top.begin_shapes_rec(layout.layer(*r.LAYERS["diff"])))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*r.LAYERS["poly"])))
    assert (diff & poly).count() == len(names)


def test_a_sink_of_one_unit_draws_one_unit():
    design = one_sink_unit()
    array = follower.draw(design, canvas(design.cell)).array
    assert [unit.letter for unit in array.units] == list("DBRD")
    assert len(array.of("B")) == 1 == sum(name.startswith("Xmb_") for name, *_ in netlist.instances(design))
