import tomllib

import klayout.db as db
import pytest

from aresize import design as design_file
from aresize.blocks import folded_cascode as fc
from aresize.layout import cells, nets
from aresize.layout import primitives as p
from aresize.layout import rules as r
from aresize.views import lef
from conftest import ROOT, garbled
from test_follower_lef import differences
from test_lef_antenna import antennas
from test_views import parse_lef

DESIGN = ROOT / "designs" / "folded_cascode.toml"
DIRECTIONS = {port: entry[:2] for port, entry in fc.PORTS.items()}
SOURCE_DRAIN_UM = p.SOURCE_DRAIN / 1000     # width of one drawn source or drain column


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("folded_cascode")
    design = design_file.load(DESIGN)
    gds = cells.write(design, folder, fc.draw)
    text = lef.write_lef(gds, design.cell, design.ports, DIRECTIONS, folder / f"{design.cell}.lef").read_text()
    return design, tomllib.loads(DESIGN.read_text())["device"], gds, text


def units(device):
    """Gate area of a device table in um^2: fingers, each of its series units."""
    return device["fingers"] * device.get("series", 1) * device["finger_w"] * device["l"]


def without_label(gds, cell, text, out):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    for number in r.LABELS.values():
        index = layout.find_layer(*number)
        if index is None:
            continue
        shapes = top.shapes(index)
        for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text.string == text]:
            shapes.erase(shape)
    layout.write(str(out))
    return out


# AGAINST THE COMMITTED LEF
def test_rebuilt_lef_equals_the_committed_one(drawn):
    path = ROOT / "lef" / "folded_cascode.lef"
    if not path.is_file():
        pytest.fail(f"committed LEF {path} is missing")
    found, expected = drawn[3], path.read_text()
    assert found == expected, differences(found, expected)


# HAND SUMS
def test_gate_area_of_each_input_is_its_side_of_the_pair(drawn):
    _, devices, _, text = drawn
    assert units(devices["m1"]) == units(devices["m2"]) == 8 * 4 * 2
    found = antennas(text)
    assert found["inp"]["ANTENNAGATEAREA"] == pytest.approx(64, abs=0.01)
    assert found["inn"]["ANTENNAGATEAREA"] == pytest.approx(64, abs=0.01)


def test_gate_area_of_bp_is_the_reference_and_its_two_copies(drawn):
    _, devices, _, text = drawn
    assert sum(units(devices[name]) for name in ("mref", "m0", "mfeed")) == (2 + 1 + 1) * 4 * 8
    assert antennas(text)["bp"]["ANTENNAGATEAREA"] == pytest.approx(128, abs=0.01)


def test_diffusion_area_of_out_and_bp(drawn):
    _, devices, _, text = drawn
    found = antennas(text)

    # One drain column a finger: M6 and M8 on out, the two fingers of the diode Mref on bp
    out = (devices["m6"]["fingers"] + devices["m8"]["fingers"]) * 4 * SOURCE_DRAIN_UM
    bp = devices["mref"]["fingers"] * 4 * SOURCE_DRAIN_UM
    assert found["out"]["ANTENNADIFFAREA"] == pytest.approx(out, abs=0.01)
    assert found["bp"]["ANTENNADIFFAREA"] == pytest.approx(bp, abs=0.01)
    assert "ANTENNAGATEAREA" not in found["out"]
    assert "ANTENNADIFFAREA" not in found["inp"] and "ANTENNADIFFAREA" not in found["inn"]


# PINS
def test_every_pin_covers_its_label(drawn):
    design, _, gds, text = drawn
    _, pins = parse_lef(text)
    layout, top = nets.read(gds, design.cell)
    dbu = layout.dbu
    labels = {label.text: label for label in nets.labels(layout, top)}
    assert labels["out"].metal == "met3"
    for port in design.ports:
        label = labels[port]
        x, y = label.point.x * dbu, label.point.y * dbu
        covering = [rect for layer, rect in pins[port][1]
                    if layer == label.metal and rect[0] <= x <= rect[2] and rect[1] <= y <= rect[3]]
        assert covering, f"PIN {port} has no {label.metal} rectangle at its label ({x:.3f}, {y:.3f})"


def test_cout_top_plate_metal_is_an_obstruction(drawn):
    _, _, _, text = drawn
    _, pins = parse_lef(text)
    assert all(layer != "met4" for _, rects in pins.values() for layer, _ in rects)
    obstruction = text.split("\n  OBS\n", 1)[1]
    assert "LAYER met4 ;" in obstruction


# CUTS ON THE MIM'S TOP PLATE
def plate_with_cuts(gap):
    """A MIM plate: met3 under a capm with one via3 on the capm, and one more cut gap nm right of the capm's edge,
    all under one met4."""
    layout = db.Layout()
    layout.dbu = r.DBU
    top = layout.create_cell("plate")
    top.shapes(layout.layer(*r.LAYERS["met3"])).insert(db.Box(-500, -500, 3000, 2500))
    top.shapes(layout.layer(*r.LAYERS["capm"])).insert(db.Box(0, 0, 2000, 2000))
    top.shapes(layout.layer(*r.LAYERS["met4"])).insert(db.Box(-100, 800, 2800, 1200))
    cuts = top.shapes(layout.layer(*r.LAYERS["via3"]))
    cuts.insert(db.Box(900, 900, 1100, 1100))
    cuts.insert(db.Box(2000 + gap, 900, 2200 + gap, 1100))
    return layout, top


@pytest.mark.parametrize("gap, joined", [(300, True), (-500, False)])
def test_only_cuts_off_the_plate_join_met3(gap, joined):
    layout, top = plate_with_cuts(gap)
    traced = nets.Nets(layout, top, devices=False)
    plate = traced.at("met4", db.Point(0, 1000))
    assert traced.at("capm", db.Point(1000, 1000)).cluster_id == plate.cluster_id
    assert (traced.at("met3", db.Point(2800, -400)).cluster_id == plate.cluster_id) is joined


# BROKEN LAYOUTS
def test_pin_without_its_label_fails(drawn, tmp_path):
    design, _, gds, _ = drawn
    stripped = without_label(gds, design.cell, "out", tmp_path / gds.name)
    with pytest.raises(lef.LefError, match="port out has no met1, met2 or met3 label"):
        lef.write_lef(stripped, design.cell, design.ports, DIRECTIONS, tmp_path / "stripped.lef")
    assert not (tmp_path / "stripped.lef").exists()


def test_missing_layout_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no such layout"):
        lef.write_lef(tmp_path / "folded_cascode.gds", "folded_cascode", list(DIRECTIONS), DIRECTIONS,
                      tmp_path / "folded_cascode.lef")


def test_garbled_layout_fails(drawn, tmp_path):
    design, _, gds, _ = drawn
    with pytest.raises(lef.LefError, match="not a readable layout"):
        lef.write_lef(garbled(gds, tmp_path / gds.name), design.cell, design.ports, DIRECTIONS, tmp_path / "garbled.lef")
    assert not (tmp_path / "garbled.lef").exists()
