from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from aresize.layout import rules as r

GDS_HEADER = b"\x00\x06\x00\x02"    # HEADER record that opens every GDSII stream

# REFUSALS
MISSING, NOT_GDS, UNREADABLE, NO_CELL = "missing", "not GDS", "unreadable", "no cell"
MESSAGES = {
    MISSING: "no GDS at {path}",
    NOT_GDS: "{path} is not a GDSII stream",
    UNREADABLE: "{path} cannot be read: {detail}",
    NO_CELL: "{path} has no cell {cell} (cells: {detail})",
}

# SKY130 STACK
DEVICE_LAYERS = ("diff", "tap", "psdm", "poly", "licon")
WIRING_LAYERS = ("li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "capm")
DERIVED = {
    "ptap": lambda layers: layers["tap"] & layers["psdm"],
    "ntap": lambda layers: layers["tap"] - layers["psdm"],
    "gate": lambda layers: layers["poly"] & layers["diff"],
    "sd": lambda layers: layers["diff"] - layers["poly"],
}
DEVICE_CONNECTIONS = [("poly", "licon"), ("sd", "licon"), ("ptap", "licon"), ("ntap", "licon"), ("licon", "li")]
# A via3 on a MIM's capm joins the top plate to met4 and never touches the met3 bottom plate under it.
WIRING_CONNECTIONS = [("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"),
                      ("via2", "met3"), ("met3", "wire_via3"), ("wire_via3", "met4"), ("capm", "plate_via3"),
                      ("plate_via3", "met4")]


class GdsError(Exception):
    """A GDS that cannot be traced, worded by MESSAGES unless the caller words it its own way."""

    def __init__(self, kind, path, cell, detail=""):
        self.kind, self.path, self.cell, self.detail = kind, path, cell, detail
        super().__init__(self.worded(MESSAGES))

    def worded(self, messages):
        return messages[self.kind].format(path=self.path, cell=self.cell, detail=self.detail)


@dataclass(frozen=True)
class Label:
    text: str
    metal: str
    point: db.Point


def read(path, cell):
    """(layout, top cell) of the GDS at path."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(MISSING, path, cell)
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise GdsError(NOT_GDS, path, cell)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(UNREADABLE, path, cell, str(error)) from None
    top = layout.cell(cell)
    if top is None:
        names = sorted(each.name for each in layout.each_cell())
        raise GdsError(NO_CELL, path, cell, ", ".join(names) or "none")
    return layout, top


def labels(layout, top):
    """Every label of the top cell itself on a metal's label purpose."""
    found = []
    for metal, number in r.LABELS.items():
        index = layout.find_layer(*number)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append(Label(shape.text.string, metal, db.Point(shape.text.x, shape.text.y)))
    return found


def drawn(layout, top, name):
    """The merged shapes of a drawn layer in the cell and everything below it."""
    return _as_drawn(layout, top, name).merged()


def _as_drawn(layout, top, name):
    index = layout.find_layer(*r.LAYERS[name])
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def inner_point(polygon):
    """A point inside polygon, which its bounding box centre need not be."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


class Nets:
    """Connectivity of a cell through the sky130 stack, from diffusion, taps and poly up to met4.

    The cell is traced as a flat copy that holds the drawn shapes of every level and the labels of the top cell
    itself. With devices=False the trace starts at li, so that nets meet only through wiring."""

    def __init__(self, layout, top, devices=True):
        drawn_layers = (DEVICE_LAYERS if devices else ()) + WIRING_LAYERS
        self.labels = labels(layout, top)

        # FLAT COPY
        flat = db.Layout()
        flat.dbu = layout.dbu
        cell = flat.create_cell(top.name)
        indices = {}
        for name in drawn_layers:
            indices[name] = flat.layer(*r.LAYERS[name])
            cell.shapes(indices[name]).insert(_as_drawn(layout, top, name))
        texts = {metal: flat.layer(*number) for metal, number in r.LABELS.items()}
        for label in self.labels:
            cell.shapes(texts[label.metal]).insert(db.Text(label.text, db.Trans(label.point.x, label.point.y)))

        # LAYERS
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
        self.deep, self.flat = {}, {}
        for name in drawn_layers:
            self.deep[name] = self.l2n.make_layer(indices[name], name)
            self.flat[name] = db.Region(cell.begin_shapes_rec(indices[name])).merged()
        derived = {**(DERIVED if devices else {}),
                   "wire_via3": lambda layers: layers["via3"] - layers["capm"],
                   "plate_via3": lambda layers: layers["via3"] & layers["capm"]}
        for name, rule in derived.items():
            self.deep[name] = rule(self.deep)
            self.l2n.register(self.deep[name], name)
            self.flat[name] = rule(self.flat).merged()

        # CONNECTIONS
        for name in self.deep:
            self.l2n.connect(self.deep[name])
        for lower, upper in (DEVICE_CONNECTIONS if devices else []) + WIRING_CONNECTIONS:
            self.l2n.connect(self.deep[lower], self.deep[upper])
        for metal, index in texts.items():
            self.l2n.connect(self.deep[metal], self.l2n.make_text_layer(index, f"{metal}_labels"))
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)

    def at(self, layer, point):
        """The net of layer at point, or None where layer has no shape."""
        return self.l2n.probe_net(self.deep[layer], point)

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.deep[layer], True)

    def nets(self):
        return list(self.circuit.each_net()) if self.circuit else []

    def ports(self):
        """{text: [net under each label of that text, or None where it lies on no metal]}."""
        found = {}
        for label in self.labels:
            found.setdefault(label.text, []).append(self.at(label.metal, label.point))
        return found
