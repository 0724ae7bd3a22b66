import klayout.db as db
import pytest

from aresize.layout import nets
from aresize.layout import rules as r

CUTS = ("licon", "mcon", "via", "via2", "via3")


class Sketch:
    """A cell drawn box by box in nm."""

    def __init__(self, name="top"):
        self.layout = db.Layout()
        self.layout.dbu = r.DBU
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        (cell or self.cell).shapes(self.layout.layer(*r.LAYERS[layer])).insert(db.Box(left, bottom, right, top))

    def label(self, metal, text, x, y, cell=None):
        (cell or self.cell).shapes(self.layout.layer(*r.LABELS[metal])).insert(db.Text(text, db.Trans(x, y)))

    def write(self, folder):
        path = folder / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def gate_stack(skip=None):
    """A gate whose poly climbs licon, li, mcon, met1 and the vias to a met4 pad labelled g, less the cut skip."""
    sketch = Sketch()
    sketch.box("diff", 0, 0, 2000, 1000)
    sketch.box("poly", 750, -200, 1250, 2000)
    for layer in ("li", "met1", "met2", "met3", "met4"):
        sketch.box(layer, 500, 1300, 1500, 2300)
    for cut in CUTS:
        if cut != skip:
            sketch.box(cut, 915, 1715, 1085, 1885)
    sketch.label("met4", "g", 1000, 2200)
    return sketch


def traced(sketch, **options):
    return nets.Nets(sketch.layout, sketch.cell, **options)


# READING
def test_a_drawn_cell_is_read(tmp_path):
    layout, top = nets.read(gate_stack().write(tmp_path), "top")
    assert top.name == "top" and layout.dbu == pytest.approx(r.DBU)


@pytest.mark.parametrize("content, kind, message", [
    (None, nets.MISSING, "no GDS at"),
    (b"", nets.NOT_GDS, "is not a GDSII stream"),
    (b"not a stream\n" * 40, nets.NOT_GDS, "is not a GDSII stream"),
    ("half", nets.UNREADABLE, "cannot be read: "),
    ("whole", nets.NO_CELL, r"has no cell other \(cells: top\)"),
])
def test_a_gds_that_cannot_be_traced_is_refused(tmp_path, content, kind, message):
    whole = gate_stack().write(tmp_path)
    path = tmp_path / "case.gds"
    if content == "half":
        path.write_bytes(whole.read_bytes()[: whole.stat().st_size // 2])
    elif content == "whole":
        path = whole
    elif content is not None:
        path.write_bytes(content)
    with pytest.raises(nets.GdsError, match=message) as raised:
        nets.read(path, "other" if content == "whole" else "top")
    assert raised.value.kind == kind


def test_a_refusal_can_be_worded_by_the_caller(tmp_path):
    with pytest.raises(nets.GdsError) as raised:
        nets.read(tmp_path / "top.gds", "top")
    words = dict.fromkeys((nets.MISSING, nets.NOT_GDS, nets.UNREADABLE, nets.NO_CELL), "{path} and {cell}")
    assert raised.value.worded(words) == f"{tmp_path / 'top.gds'} and top"


# LABELS
def test_labels_on_every_metal_of_the_top_cell_only():
    sketch = Sketch()
    for number, metal in enumerate(r.LABELS, 1):
        sketch.label(metal, f"n{number}", number * 100, 0)
    sketch.cell.shapes(sketch.layout.layer(*r.PINS["met1"])).insert(db.Text("pin", db.Trans(0, 0)))
    child = sketch.layout.create_cell("child")
    sketch.label("met1", "inner", 0, 0, child)
    sketch.cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))

    found = {(label.text, label.metal, label.point.x) for label in nets.labels(sketch.layout, sketch.cell)}
    assert found == {("n1", "met1", 100), ("n2", "met2", 200), ("n3", "met3", 300), ("n4", "met4", 400)}


# CONNECTIVITY
def test_a_met4_label_reaches_the_gate_poly():
    found = traced(gate_stack())
    assert found.ports()["g"][0].cluster_id == found.at("poly", db.Point(1000, 500)).cluster_id


@pytest.mark.parametrize("cut", CUTS)
def test_a_missing_cut_parts_the_label_from_the_poly(cut):
    found = traced(gate_stack(skip=cut))
    assert found.ports()["g"][0].cluster_id != found.at("poly", db.Point(1000, 500)).cluster_id


def test_the_gate_splits_its_diffusion():
    found = traced(gate_stack())
    assert found.flat["gate"].area() == 500 * 1000
    assert found.at("sd", db.Point(100, 500)).cluster_id != found.at("sd", db.Point(1900, 500)).cluster_id
    assert found.at("sd", db.Point(1000, 500)) is None


def test_taps_are_split_by_psdm():
    sketch = Sketch()
    sketch.box("tap", 0, 0, 2000, 400)
    sketch.box("psdm", -125, -125, 1000, 525)
    found = traced(sketch)
    assert found.flat["ptap"].bbox() == db.Box(0, 0, 1000, 400)
    assert found.flat["ntap"].bbox() == db.Box(1000, 0, 2000, 400)
    assert found.at("ptap", db.Point(500, 200)) and found.at("ptap", db.Point(1500, 200)) is None


def test_wiring_only_keeps_nets_apart_that_meet_through_poly():
    sketch = Sketch()
    sketch.box("poly", 0, 0, 3000, 500)
    for left, name in ((0, "a"), (2500, "b")):
        sketch.box("licon", left + 165, 165, left + 335, 335)
        sketch.box("li", left, 0, left + 500, 500)
        sketch.box("mcon", left + 165, 165, left + 335, 335)
        sketch.box("met1", left, 0, left + 500, 500)
        sketch.label("met1", name, left + 250, 250)

    joined, apart = traced(sketch), traced(sketch, devices=False)
    assert sorted(sorted(net.name.split(",")) for net in joined.nets() if net.name) == [["a", "b"]]
    assert sorted(sorted(net.name.split(",")) for net in apart.nets() if net.name) == [["a"], ["b"]]
    assert "poly" not in apart.deep


def test_a_label_off_metal_is_on_no_net():
    sketch = gate_stack()
    sketch.label("met1", "stray", 5000, 5000)
    assert traced(sketch).ports()["stray"] == [None]


def test_shapes_below_the_top_cell_are_traced_and_its_labels_are_not():
    sketch = gate_stack()
    child = sketch.layout.create_cell("child")
    sketch.box("met4", 0, 0, 1000, 1000, child)
    sketch.label("met4", "inner", 500, 500, child)
    sketch.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(1200, 1300))))

    found = traced(sketch)
    assert "inner" not in found.ports()
    assert found.at("met4", db.Point(2100, 2200)).cluster_id == found.ports()["g"][0].cluster_id
    assert found.shapes(found.ports()["g"][0], "met4").area() == 1000 * 1000 + 1000 * 1000 - 300 * 1000


def test_an_inner_point_lies_inside_a_u_shape():
    shape = db.Polygon([db.Point(0, 0), db.Point(3000, 0), db.Point(3000, 3000), db.Point(2000, 3000),
                        db.Point(2000, 1000), db.Point(1000, 1000), db.Point(1000, 3000), db.Point(0, 3000)])
    assert not shape.inside(shape.bbox().center())
    assert shape.inside(nets.inner_point(shape))
