from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from aresize.design import DesignError
from aresize.layout import primitives as p
from aresize.layout import rules as r
from aresize.layout.router import PAD, WIDTH, Router

FOLLOWER_SIDE = 600                 # M1's diffusion to its p+ ring
FOLLOWER_BOTTOM = 1000              # M1's diffusion to its p+ ring, below the source bar
FOLLOWER_TOP = 400                  # M1's poly bar to its p+ ring
SOURCE_BAR = 300                    # M1's diffusion to its source bar
ARRAY_GAP = 1000                    # M1's well or ring to the guard ring


@dataclass
class Drawing:
    m1: p.Mos
    array: p.Array
    guard: p.Ring
    body: p.Ring                    # p+ ring around M1
    island: p.Island                # deep n-well, None in the substrate
    router: Router


def clearances():
    """{name: (drawn, least allowed)} for the spacings chosen here and in the primitives."""
    return p.clearances() | {
        "M1 diffusion to its p+ ring": (min(FOLLOWER_SIDE, FOLLOWER_BOTTOM), r.NDIFF_TO_PTAP_MV),
        "Magic's p-well closing over M1's gap to its ring": (
            r.MAGIC_PWELL_CLOSE,
            max(FOLLOWER_SIDE, FOLLOWER_BOTTOM, p.GATE_BAR_GAP + p.GATE_BAR + FOLLOWER_TOP) - 2 * r.MAGIC_PWELL_HALO + r.GRID),
        "source bar to the p+ ring's met1": (FOLLOWER_BOTTOM - SOURCE_BAR - p.STRIP_MET1 + (p.TAP - p.STRIP_MET1) // 2,
                                             r.MET1_SPACE),
        "source bar to the diffusion's cuts": (SOURCE_BAR + p.COLUMN_INSET - r.MET1_OVER_MCON_ONE_WAY, r.MET1_SPACE),
        "M1 diffusion to the n-well": (FOLLOWER_SIDE + p.TAP + r.PTAP_TO_NWELL_MV, r.NDIFF_TO_NWELL_MV),
        "poly to the p+ rings": (FOLLOWER_TOP, r.POLY_TO_TAP),
        "poly contact to the rings' psdm": (FOLLOWER_TOP + (p.GATE_BAR - r.LICON) // 2 - r.IMPLANT_OVER_DIFF,
                                            r.POLY_LICON_TO_PSDM),
        "guard ring to the n-well": (ARRAY_GAP, r.PTAP_TO_NWELL_MV),
        "met1 wire": (WIDTH["met1"], r.MET1_WIDTH),
        "met2 wire": (WIDTH["met2"], r.MET2_WIDTH),
        "met1 via pad": (PAD * PAD, r.MET1_AREA),
        "met2 via pad": (PAD * PAD, r.MET2_AREA),
    }


def write(design, out_dir):
    layout = db.Layout()
    layout.dbu = r.DBU
    canvas = p.Canvas(layout, layout.create_cell(design.cell))
    draw(design, canvas)
    path = Path(out_dir) / f"{design.cell}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def draw(design, canvas):
    ground = _check(design)
    m1 = design.devices["m1"]
    router = Router(canvas)

    # M1
    mos = p.nmos(canvas, 0, 0, r.nm(m1.width), r.nm(m1.length), m1.count)
    content = db.Box(mos.diff.left - FOLLOWER_SIDE, mos.diff.bottom - FOLLOWER_BOTTOM,
                     mos.diff.right + FOLLOWER_SIDE, mos.outline.top + FOLLOWER_TOP)
    if m1.well == "isolated":
        island = p.island(canvas, content)
        body, footprint = island.body, island.outline
    else:
        island = None
        body = p.ring(canvas, content, "p")
        footprint = body.outer
    bar_y = _m1_wiring(m1.nets, router, mos, body, island, footprint)

    # MIRROR ROW
    left = footprint.right + ARRAY_GAP + p.TAP + FOLLOWER_SIDE
    array = p.mirror_array(canvas, left, max(r.nm(device.width) for device in design.mirror), design)
    guard = p.guard_ring(canvas, array, FOLLOWER_SIDE, FOLLOWER_TOP)
    track = _array_wiring(router, array, guard, ground)

    # OUT, FROM M1'S SOURCE BAR TO THE SINK'S DRAINS
    source = m1.nets["source"]
    start = (mos.strips("source")[-1].center().x, bar_y)
    middle = footprint.right + ARRAY_GAP // 2
    router.join(source, "met2", start, (middle, track), bend="x", vias=(True, False))
    sinks = [unit for unit in array.units if unit.device.nets["drain"] == source]
    if sinks:
        router.wire(source, "met2", [(middle, track), (sinks[0].mos.strips("drain")[0].center().x, track)])
    router.label(source, "met2", middle, r.snap((bar_y + track) // 2))

    # GROUND
    if m1.well == "substrate":
        y = min(body.outer.top, guard.outer.top) - 2 * p.TAP
        router.wire(ground, "met1", [(body.met1("right").center().x, y), (guard.met1("left").center().x, y)])
    vss = guard.met1("bottom").center()
    router.label(ground, "met1", vss.x, vss.y)

    # THICK OXIDE OVER EVERYTHING
    canvas.box("hvi", p.grown(canvas.bbox("diff", "tap", "poly", "nwell"), r.HVI_OVER_DIFF))
    return Drawing(mos, array, guard, body, island, router)


def _check(design):
    """The mirror's ground net, once the design is one that this floorplan can draw."""
    where = f"{design.path}"
    for device in design.devices.values():
        for size in (device.width, device.length):
            try:
                r.nm(size)
            except ValueError as error:
                raise DesignError(f"{where} [device.{device.name}]: {error}") from None
    grounds = {device.nets["body"] for device in design.mirror}
    if len(grounds) != 1:
        raise DesignError(f"{where}: the mirror units must share one body net, not {sorted(grounds)}")
    ground = grounds.pop()
    if any(device.nets["source"] != ground for device in design.mirror):
        raise DesignError(f"{where}: every mirror unit must have its source on {ground}")
    if len({device.nets["gate"] for device in design.mirror} - {ground}) > 1:
        raise DesignError(f"{where}: the mirror row has room for one gate bus")
    if len({device.nets["drain"] for device in design.mirror} - {ground} - {device.nets["gate"] for device in design.mirror}) > 1:
        raise DesignError(f"{where}: the mirror row has room for one drain track")
    m1 = design.devices["m1"]
    if m1.well == "substrate" and m1.nets["body"] != ground:
        raise DesignError(f"{where}: M1 in the substrate must have its body on {ground}, the only net that taps it")
    return ground


def _m1_wiring(nets, router, mos, body, island, footprint):
    """Wires M1 and returns the height of its source bar."""

    # SOURCES TO A BAR BELOW THE DIFFUSION
    sources = [strip.center().x for strip in mos.strips("source")]
    bar_y = mos.diff.bottom - SOURCE_BAR - p.STRIP_MET1 // 2
    for x, strip in zip(sources, mos.strips("source")):
        router.wire(nets["source"], "met1", [(x, strip.bottom), (x, bar_y)])
    router.wire(nets["source"], "met1", [(min(sources), bar_y), (max(sources), bar_y)])
    if island:
        x = mos.diff.center().x
        router.wire(nets["body"], "met1", [(x, bar_y), (x, body.met1("bottom").center().y)])

    # DRAINS ON MET2 ACROSS THE MIDDLE, OUT TO THE LEFT
    y = mos.diff.center().y
    drains = [strip.center().x for strip in mos.strips("drain")]
    for x in drains:
        router.via(nets["drain"], x, y)
    end = island.well.met1("left").center().x if island else footprint.left
    router.wire(nets["drain"], "met2", [(end, y), (max(drains), y)])
    if island:
        router.via(nets["drain"], end, y)
    router.label(nets["drain"], "met2", end, y)

    # GATE UP TO THE TOP EDGE
    gate = mos.gate_bar.center()
    router.via(nets["gate"], gate.x, gate.y)
    router.wire(nets["gate"], "met2", [(gate.x, gate.y), (gate.x, footprint.top)])
    router.label(nets["gate"], "met2", gate.x, footprint.top)
    return bar_y


def _array_wiring(router, array, guard, ground):
    """Wires the mirror row and returns the height of its drain track."""
    bottom = guard.met1("bottom").center().y
    top = guard.met1("top").center().y
    buses = {}
    for unit in array.units:
        nets, mos = unit.device.nets, unit.mos
        gate = mos.gate_bar.center()

        # GROUNDED TERMINALS TO THE GUARD RING
        for terminal in ("source", "drain"):
            if nets[terminal] == ground:
                for strip in mos.strips(terminal):
                    x = strip.center().x
                    router.wire(ground, "met1", [(x, strip.bottom), (x, bottom)])
        if nets["gate"] == ground:
            router.wire(ground, "met1", [(gate.x, gate.y), (gate.x, top)])
        else:
            router.via(nets["gate"], gate.x, gate.y)
            buses.setdefault(nets["gate"], []).append(gate.x)

        # DIODE OVER THE POLY BAR
        if nets["drain"] == nets["gate"] != ground:
            for strip in mos.strips("drain"):
                x = strip.center().x
                router.join(nets["gate"], "met1", (x, strip.top), (mos.gate_bar.right, gate.y), bend="y")

    # GATE BUS AND ITS PIN
    for net, xs in buses.items():
        y = array.units[0].mos.gate_bar.center().y
        router.wire(net, "met2", [(min(xs), y), (max(xs), y)])
        pin = min(max(router.track((min(xs) + max(xs)) // 2), min(xs)), max(xs))
        router.wire(net, "met2", [(pin, y), (pin, guard.outer.top)])
        router.label(net, "met2", pin, guard.outer.top)

    # DRAIN TRACK ON MET2
    y = r.snap((max(unit.mos.diff.bottom for unit in array.units) + min(unit.mos.diff.top for unit in array.units)) // 2)
    tracks = {}
    for unit in array.units:
        net = unit.device.nets["drain"]
        if net not in (ground, unit.device.nets["gate"]):
            for strip in unit.mos.strips("drain"):
                router.via(net, strip.center().x, y)
                tracks.setdefault(net, []).append(strip.center().x)
    for net, xs in tracks.items():
        router.wire(net, "met2", [(min(xs), y), (max(xs), y)])
    return y
