import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from aresize.layout.nets import GdsError, Nets, inner_point, read

GAP_CLOSING = (100, 250, 500, 1000, 2000)   # nm, half-widths tried when looking for the gap of an open ring
SHOWN = 4                           # coordinates listed in one message
CONTACT_CHAIN = ("licon", "li", "mcon", "met1")


class RingError(Exception):
    """A layout that the ring check cannot judge."""


@dataclass
class RingResult:
    cell: str
    problems: list
    ring: db.DBox = None            # outline of the guard ring that was judged, in um

    @property
    def passed(self):
        return not self.problems


@dataclass
class Loop:
    polygon: db.Polygon             # one closed piece of p+ tap
    holes: db.Region


def check_ring(gds_path, cell):
    """Judges the p+ guard ring around the mirror row of cell in the GDS at gds_path."""
    try:
        layout, top = read(gds_path, cell)
    except GdsError as error:
        raise RingError(str(error)) from None
    um = _Units(layout.dbu)
    nets = Nets(layout, top)

    # PORTS
    ports = nets.ports()
    in_nets = {found.cluster_id for found in ports.get("in", []) if found}
    if not in_nets:
        raise RingError(f"{gds_path}: no 'in' label on metal in cell {cell}, "
                        "so M1 cannot be told from the mirror")

    # DEVICES
    m1, mirror = [], []
    for gate in nets.flat["gate"].each():
        found = nets.at("poly", inner_point(gate))
        (m1 if found and found.cluster_id in in_nets else mirror).append(gate)
    if not m1:
        raise RingError(f"{gds_path}: no gate lies on the net of port 'in', so M1 cannot be told from the mirror")
    if not mirror:
        raise RingError(f"{gds_path}: no mirror device found in cell {cell}, every gate is on the net of port 'in'")

    # LOOPS AROUND THE MIRROR
    ptap = nets.flat["ptap"]
    loops = []
    for loop in _loops(ptap):
        inside = [gate for gate in mirror if _inside(gate, loop.holes)]
        if inside:
            loops.append((loop, inside, [gate for gate in m1 if _inside(gate, loop.holes)]))
    guards = [(loop, inside) for loop, inside, around_m1 in loops if not around_m1]
    if not guards:
        return RingResult(cell, [_no_loop(um, loops, mirror, ptap, nets.flat["tap"])])

    # JUDGE EVERY CANDIDATE, KEEP THE CLOSEST MISS
    judged = []
    for loop, inside in guards:
        problems = (_enclosure(um, loop, inside, mirror) + _contacts(um, nets, loop, inside)
                    + _tie(um, nets, loop, ports))
        outline = um.dbox(loop.polygon.bbox())
        if not problems:
            return RingResult(cell, [], outline)
        judged.append((len(inside), -len(problems), problems, outline))
    _, _, problems, outline = _closest(judged)
    return RingResult(cell, problems, outline)


def _closest(judged):
    """The judged loop nearest a pass: the most mirror gates inside, then the fewest problems."""
    return max(judged, key=lambda item: item[:2])


def _fullest(loops):
    """The loop that holds the most mirror gates."""
    return max(loops, key=lambda item: len(item[1]))


# GEOMETRY
class _Units:
    def __init__(self, dbu):
        self.dbu = dbu

    def value(self, value):
        return f"{value * self.dbu:.3f}".rstrip("0").rstrip(".")

    def point(self, point):
        return f"({self.value(point.x)}, {self.value(point.y)}) um"

    def box(self, box):
        return (f"({self.value(box.left)}, {self.value(box.bottom)}) to "
                f"({self.value(box.right)}, {self.value(box.top)}) um")

    def dbox(self, box):
        return db.DBox(box.left * self.dbu, box.bottom * self.dbu, box.right * self.dbu, box.top * self.dbu)

    def gates(self, gates):
        points = [self.point(gate.bbox().center()) for gate in gates[:SHOWN]]
        more = f" and {len(gates) - SHOWN} more" if len(gates) > SHOWN else ""
        return ", ".join(points) + more


def _loops(ptap):
    loops = []
    for polygon in ptap.merged().each():
        if polygon.holes():
            holes = db.Region()
            for index in range(polygon.holes()):
                holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
            loops.append(Loop(polygon, holes))
    return loops


def _inside(gate, holes):
    return (db.Region(gate) - holes).is_empty()


# CONDITIONS
def _no_loop(um, loops, mirror, ptap, tap):
    head = "no closed p+ tap loop around the mirror"
    if loops:
        loop, inside, around_m1 = _fullest(loops)
        return (f"{head} alone: the loop from {um.box(loop.polygon.bbox())} encloses M1 too "
                f"(gate at {um.gates(around_m1)}), so it is not the mirror's guard ring")

    # An open ring is closed by growing and shrinking the p+ tap, and what that fills is the gap.
    for half in GAP_CLOSING:
        for loop in _loops(ptap.sized(half).sized(-half)):
            if any(_inside(gate, loop.holes) for gate in mirror):
                gaps = []
                for gap in (db.Region(loop.polygon) - ptap).merged().each():
                    box = gap.bbox()
                    what = "the tap has no psdm" if (db.Region(gap) - tap).is_empty() else "the tap is missing"
                    gaps.append(f"at {um.point(box.center())}, {um.value(min(box.width(), box.height()))} um wide, "
                                f"where {what}")
                return f"{head}: its p+ tap is open " + "; ".join(gaps[:SHOWN])
    spread = db.Box()
    for gate in mirror:
        spread += gate.bbox()
    return f"{head}: no p+ tap surrounds its {len(mirror)} devices from {um.box(spread)}"


def _enclosure(um, loop, inside, mirror):
    outside = [gate for gate in mirror if gate not in inside]
    if not outside:
        return []
    return [f"guard ring from {um.box(loop.polygon.bbox())} leaves out {len(outside)} of {len(mirror)} "
            f"mirror devices, gate at {um.gates(outside)}"]


def _sides(loop, inside):
    """Parts of the loop beside each edge of the hole that holds the mirror, corners left out."""
    hole = db.Box()
    for piece in loop.holes.each():
        if any(_inside(gate, db.Region(piece)) for gate in inside):
            hole += piece.bbox()
    outer = loop.polygon.bbox()
    boxes = {
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
        "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
        "top": db.Box(hole.left, hole.top, hole.right, outer.top),
    }
    ring = db.Region(loop.polygon)
    return {name: ring & db.Region(box) for name, box in boxes.items() if not box.empty() and box.area()}


def _contacts(um, nets, loop, inside):
    where = f"guard ring from {um.box(loop.polygon.bbox())}"
    if (nets.flat["licon"] & db.Region(loop.polygon)).is_empty():
        return [f"{where} has no licon on its tap"]

    problems = []
    for name, side in _sides(loop, inside).items():
        if not side.is_empty() and (nets.flat["licon"] & side).is_empty():
            problems.append(f"{where} has no licon on its {name} side at {um.point(side.bbox().center())}")

    found = nets.at("ptap", inner_point(loop.polygon))
    for lower, upper in zip(CONTACT_CHAIN, CONTACT_CHAIN[1:]):
        if nets.shapes(found, upper).is_empty():
            problems.append(f"{where} is contacted up to {lower} only, with no {upper} above it")
            break
    return problems


def _tie(um, nets, loop, ports):
    where = f"guard ring from {um.box(loop.polygon.bbox())}"
    if "vss" not in ports:
        return [f"{where} cannot be tied to vss: no vss label in the top cell"]
    vss = {found.cluster_id for found in ports["vss"] if found}
    if not vss:
        return [f"{where} cannot be tied to vss: no vss label lies on metal"]
    found = nets.at("ptap", inner_point(loop.polygon))
    if found.cluster_id in vss:
        return []
    names = sorted(name for name, places in ports.items()
                   if any(other and other.cluster_id == found.cluster_id for other in places))
    what = f"net {', '.join(names)}" if names else "an unlabelled net"
    return [f"{where} is on {what}, not tied to vss"]


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="aresize check-ring",
                                     description="check the p+ guard ring around the mirror row of each cell")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder that holds CELL.gds")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    misses = 0
    for cell in arguments.cells:
        try:
            result = check_ring(arguments.gds / f"{cell}.gds", cell)
        except RingError as error:
            print(f"ring: {cell}: cannot judge: {error}")
            misses += 1
            continue
        if result.passed:
            print(f"ring: {cell} pass")
        for problem in result.problems:
            print(f"ring: {cell}: {problem}")
        misses += not result.passed
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
