from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from aresize.layout.nets import GdsError, Nets, drawn, inner_point, read

PAIRS = {"folded_cascode": ("inp", "inn")}     # block: the gate nets of its input pair
LIMIT = 5                           # nm, largest offset of the two centroids on either axis
GDS = Path("build/gds")


class CentroidError(Exception):
    """A layout whose input pair cannot be judged."""


@dataclass
class Centroid:
    net: str
    gates: int
    area: Fraction                  # nm^2
    x: Fraction                     # nm
    y: Fraction


@dataclass
class CentroidResult:
    cell: str
    pair: tuple
    centroids: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    @property
    def offset(self):
        """(dx, dy) in nm, the first net's centroid less the second's."""
        first, second = self.centroids
        return first.x - second.x, first.y - second.y

    def lines(self):
        lines = [f"centroid: {self.cell} {found.net}: {found.gates} gates, {float(found.area) / 1e6:.4f} um^2, "
                 f"at ({float(found.x) / 1000:.4f}, {float(found.y) / 1000:.4f}) um" for found in self.centroids]
        if self.centroids:
            dx, dy = self.offset
            lines.append(f"centroid: {self.cell} dx = {float(dx):.3f} nm, dy = {float(dy):.3f} nm "
                         f"({self.pair[0]} less {self.pair[1]}, limit {LIMIT} nm on each axis)")
        if self.passed:
            lines.append(f"centroid: {self.cell} pass")
        lines += [f"centroid: {self.cell}: {problem}" for problem in self.problems]
        return lines


def check_block(block, gds=GDS):
    """Judges the input pair of a block in its GDS, GDS/BLOCK.gds."""
    if block not in PAIRS:
        raise CentroidError(f"no input pair is known for block '{block}' (known: {', '.join(PAIRS)})")
    return check(Path(gds) / f"{block}.gds", block, PAIRS[block])


def check(gds_path, cell, pair):
    """Compares the area-weighted centroids of the gates of the two nets of pair inside their common n-well."""
    try:
        layout, top = read(gds_path, cell)
    except GdsError as error:
        raise CentroidError(str(error)) from None
    nets = Nets(layout, top)

    # GATES OF EACH NET
    ports = nets.ports()
    clusters = {}
    for name in pair:
        clusters[name] = {found.cluster_id for found in ports.get(name, []) if found}
        if not clusters[name]:
            raise CentroidError(f"{gds_path}: no '{name}' label on metal in cell {cell}")
    if clusters[pair[0]] & clusters[pair[1]]:
        raise CentroidError(f"{gds_path}: the labels '{pair[0]}' and '{pair[1]}' are on one net in cell {cell}")
    gates = {name: [] for name in pair}
    for gate in nets.flat["gate"].each():
        found = nets.at("poly", inner_point(gate))
        for name in pair:
            if found and found.cluster_id in clusters[name]:
                gates[name].append(gate)
    for name in pair:
        if not gates[name]:
            raise CentroidError(f"{gds_path}: no gate lies on the net of '{name}' in cell {cell}")

    # THE PAIR'S N-WELL
    result = CentroidResult(cell, tuple(pair))
    wells = [well for well in drawn(layout, top, "nwell").each()
             if all(any(_inside(gate, well) for gate in gates[name]) for name in pair)]
    if not wells:
        result.problems.append(f"no n-well holds gates of both {pair[0]} and {pair[1]}")
        return result
    if len(wells) > 1:
        places = ", ".join(_box(well.bbox(), layout.dbu) for well in wells)
        result.problems.append(f"{len(wells)} n-wells hold gates of both {pair[0]} and {pair[1]} ({places}), "
                               "so the pair has no single well")
        return result

    # CENTROIDS
    scale = Fraction(str(layout.dbu)) * 1000
    for name in pair:
        kept = [gate for gate in gates[name] if _inside(gate, wells[0])]
        area, x, y = (sum(values) for values in zip(*map(_moments, kept)))
        result.centroids.append(Centroid(name, len(kept), Fraction(area, 2) * scale ** 2,
                                         Fraction(x, 3 * area) * scale, Fraction(y, 3 * area) * scale))
    for axis, value in zip("xy", result.offset):
        if abs(value) > LIMIT:
            result.problems.append(f"the centroids are {float(abs(value)):.3f} nm apart in {axis}, "
                                   f"more than {LIMIT} nm")
    return result


def _inside(gate, well):
    return (db.Region(gate) - db.Region(well)).is_empty()


def _moments(polygon):
    """(2 A, 6 x A, 6 y A) of polygon, for its area A and centroid (x, y), as whole numbers in database units."""
    total = [0, 0, 0]
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
    for index, points in enumerate(contours):
        area = x = y = 0
        for start, end in zip(points, points[1:] + points[:1]):
            cross = start.x * end.y - end.x * start.y
            area += cross
            x += (start.x + end.x) * cross
            y += (start.y + end.y) * cross

        # The hull adds and every hole takes away, whichever way its points run
        sign = (1 if area > 0 else -1) * (1 if index == 0 else -1)
        total = [total[0] + sign * area, total[1] + sign * x, total[2] + sign * y]
    return tuple(total)


def _box(box, dbu):
    return (f"({box.left * dbu:g}, {box.bottom * dbu:g}) to ({box.right * dbu:g}, {box.top * dbu:g}) um")
