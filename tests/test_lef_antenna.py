import re
import tomllib

import klayout.db as db
import pytest

from aresize import design as design_file
from aresize import netlist
from aresize.blocks import follower
from aresize.layout import cells
from aresize.layout import primitives as p
from aresize.layout import rules as r
from aresize.views.lef import LefError, write_lef
from conftest import ROOT, garbled

CELLS = ["follower", "follower_gb"]
DIRECTIONS = {port: entry[:2] for port, entry in follower.PORTS.items()}
SOURCE_DRAIN_UM = p.SOURCE_DRAIN / 1000     # width of one drawn source or drain column


def antennas(text):
    """{pin: {statement: area}} of the antenna lines in each PIN block."""
    found = {}
    for name, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\n", text, re.M | re.S):
        found[name] = {key: float(value) for key, value in re.findall(r"^\s*(ANTENNA\w+) (\S+) ;", body, re.M)}
    return found


def sized(device):
    """Fingers, finger width and length of a device table."""
    return device["fingers"], device["finger_w"], device["l"]


@pytest.fixture(scope="module", params=CELLS)
def drawn(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    path = ROOT / "designs" / f"{request.param}.toml"
    design = design_file.load(path)
    gds = cells.write(design, folder, follower.draw)
    text = write_lef(gds, design.cell, design.ports, DIRECTIONS, folder / f"{design.cell}.lef").read_text()
    return design, tomllib.loads(path.read_text()), gds, text


def without_poly(gds, cell, out, doomed=lambda box, m1: True):
    """A copy of gds without the poly boxes for which doomed(box, M1's diffusion) holds."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    m1 = max((shape.bbox() for shape in top.shapes(layout.find_layer(*r.LAYERS["diff"])).each()),
             key=lambda box: box.width())
    shapes = top.shapes(layout.find_layer(*r.LAYERS["poly"]))
    for shape in [shape for shape in shapes.each() if doomed(shape.bbox(), m1)]:
        shapes.erase(shape)
    layout.write(str(out))
    return out


def m1_bar(box, m1):
    return box.bottom >= m1.top and m1.left <= box.left and box.right <= m1.right


def m1_fingers(box, m1):
    return box.overlaps(m1)


# HAND SUMS
def test_gate_area_of_in_is_the_fingers_of_m1(drawn):
    _, table, _, text = drawn
    fingers, width, length = sized(table["device"]["m1"])
    assert fingers * width * length == 20
    assert antennas(text)["in"]["ANTENNAGATEAREA"] == pytest.approx(fingers * width * length, abs=0.01)


def test_gate_area_of_bn_is_the_mirror_units(drawn):
    _, table, _, text = drawn
    units = sum(count * width * length for count, width, length in map(sized, (table["device"]["mr"],
                                                                               table["device"]["mb"])))
    assert units == 48
    assert antennas(text)["bn"]["ANTENNAGATEAREA"] == pytest.approx(units, abs=0.01)


def test_diffusion_area_of_bn_and_out(drawn):
    _, table, _, text = drawn
    devices = table["device"]
    found = antennas(text)

    # One drain column a unit, each a column wide and a unit high
    count, width, _ = sized(devices["mr"])
    assert found["bn"]["ANTENNADIFFAREA"] == pytest.approx(count * width * SOURCE_DRAIN_UM, abs=0.01)

    # M1's columns alternate from a source at the left, so 5 fingers have 3 source columns
    fingers, finger_w, _ = sized(devices["m1"])
    units, unit_w, _ = sized(devices["mb"])
    sources = (fingers + 2) // 2
    expected = (sources * finger_w + units * unit_w) * SOURCE_DRAIN_UM
    assert found["out"]["ANTENNADIFFAREA"] == pytest.approx(expected, abs=0.01)
    assert "ANTENNADIFFAREA" not in found["in"]


# EVERY PIN
def test_every_pin_has_the_gate_area_of_its_own_net(drawn):
    design, table, _, text = drawn
    expected = dict.fromkeys(design.ports, 0)
    for device in table["device"].values():
        count, width, length = sized(device)
        expected[device["gate"]] += count * width * length
    for array in design.arrays.values():
        for neighbour in netlist.dummies(design, array):
            expected[neighbour.nets["body"]] += neighbour.width * neighbour.length
    found = {pin: figures.get("ANTENNAGATEAREA", 0) for pin, figures in antennas(text).items()}
    assert found == pytest.approx(expected, abs=0.01)
    assert found["bn"] / found["in"] == pytest.approx(48 / 20)


def test_figures_have_fixed_places(drawn):
    _, _, _, text = drawn
    lines = [line.strip() for line in text.splitlines() if "ANTENNA" in line]
    assert lines and all(re.fullmatch(r"ANTENNA(GATE|DIFF)AREA \d+\.\d{6} ;", line) for line in lines)


# BROKEN LAYOUTS
def test_m1_cut_from_its_poly_bar_gives_in_no_gate_area(drawn, tmp_path):
    design, _, gds, _ = drawn
    stripped = without_poly(gds, design.cell, tmp_path / gds.name, m1_bar)
    lef = write_lef(stripped, design.cell, design.ports, DIRECTIONS, tmp_path / "stripped.lef")
    found = antennas(lef.read_text())
    assert "ANTENNAGATEAREA" not in found["in"]
    assert found["bn"]["ANTENNAGATEAREA"] == pytest.approx(48, abs=0.01)


def test_m1_without_gates_joins_out_and_vdd(drawn, tmp_path):
    design, _, gds, _ = drawn
    stripped = without_poly(gds, design.cell, tmp_path / gds.name, m1_fingers)
    with pytest.raises(LefError, match="ports out, vdd .* joined through poly or diffusion"):
        write_lef(stripped, design.cell, design.ports, DIRECTIONS, tmp_path / "stripped.lef")


def test_layout_without_poly_fails(drawn, tmp_path):
    design, _, gds, _ = drawn
    stripped = without_poly(gds, design.cell, tmp_path / gds.name)
    with pytest.raises(LefError, match=r"no poly \(66/20\)"):
        write_lef(stripped, design.cell, design.ports, DIRECTIONS, tmp_path / "stripped.lef")
    assert not (tmp_path / "stripped.lef").exists()


def test_garbled_layout_fails(drawn, tmp_path):
    design, _, gds, _ = drawn
    with pytest.raises(LefError, match="not a readable layout"):
        write_lef(garbled(gds, tmp_path / gds.name), design.cell, design.ports, DIRECTIONS, tmp_path / "garbled.lef")
    assert not (tmp_path / "garbled.lef").exists()
