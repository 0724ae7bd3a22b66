from dataclasses import dataclass

import klayout.db as db

from aresize.layout import rules as r

# DRAWN DIMENSIONS
CONTACT_PITCH = max(r.LICON + r.LICON_SPACE, r.MCON + r.MCON_SPACE)
SOURCE_DRAIN = 400                  # diffusion between gates, one contact column wide
COLUMN_INSET = 2 * r.LICON_IN_DIFF  # contact column to the diffusion's ends
GATE_BAR_GAP = 200                  # diffusion to the poly bar that joins the fingers
GATE_BAR = r.LICON + 2 * (r.LICON_IN_POLY + 10)
ENDCAP = 200                        # poly past the diffusion at the open end
TAP = r.LICON + 2 * r.LICON_IN_TAP  # width of a contacted tap strip
STRIP_LI = r.LICON + 2 * r.LI_OVER_LICON
STRIP_MET1 = r.MCON + 2 * r.MET1_OVER_MCON_ONE_WAY
UNIT_GAP = 500                      # diffusion to diffusion in the mirror row
NWELL_RING_INSIDE = r.NWELL_OVER_DNWELL_INSIDE + 100
NWELL_RING_OUTSIDE = r.NWELL_OVER_DNWELL_OUTSIDE + 100
NWELL_OVER_RING = max(r.NWELL_OVER_NTAP_MV, r.NWELL_OVER_PDIFF_MV)
WELL_GAP = 300                      # island ring to a PMOS outline in the content
MIM_VIA3_PITCH = r.VIA3 + r.VIA3_SPACE
MIM_VIA2_PITCH = r.VIA2 + r.VIA2_SPACE
MIM_TOP_INSET = r.CAPM_OVER_VIA3 - r.MET4_OVER_VIA3
MIM_LEDGE = r.CAPM_TO_VIA2 + r.VIA2 + r.MET3_OVER_VIA2
MIM_MET3_CLEAR = max(r.BOTTOM_PLATE_TO_MET3, r.CAPM_TO_MET3 - r.MET3_OVER_CAPM)


def clearances():
    """{name: (drawn, least allowed)} for the dimensions above."""
    poly_cut = GATE_BAR_GAP + (GATE_BAR - r.LICON) // 2       # diffusion to the poly contacts
    ntap_inset = (NWELL_RING_INSIDE + NWELL_RING_OUTSIDE - TAP) // 2
    strap_cuts = ((r.CAPM_WIDTH - r.VIA2) // MIM_VIA2_PITCH) * MIM_VIA2_PITCH + r.VIA2
    strap_area = (strap_cuts + 2 * r.MET2_OVER_VIA2) * (r.VIA2 + 2 * r.MET2_OVER_VIA2)
    return {
        "column contact to gate": ((SOURCE_DRAIN - r.LICON) // 2, r.LICON_TO_GATE),
        "diffusion past the gate": (SOURCE_DRAIN, r.DIFF_PAST_GATE),
        "diffusion around a column contact": (min((SOURCE_DRAIN - r.LICON) // 2, COLUMN_INSET), r.LICON_IN_DIFF),
        "poly past the diffusion": (ENDCAP, r.POLY_ENDCAP),
        "poly bar to diffusion": (GATE_BAR_GAP, r.POLY_TO_DIFF),
        "poly around its contact": ((GATE_BAR - r.LICON) // 2, r.LICON_IN_POLY),
        "poly contact to diffusion": (poly_cut, r.POLY_LICON_TO_DIFF),
        "npc width": (r.LICON + 2 * r.NPC_OVER_POLY_LICON, r.NPC_WIDTH),
        "npc to a column contact": (poly_cut - r.NPC_OVER_POLY_LICON + COLUMN_INSET, r.NPC_TO_DIFF_LICON),
        "column li to the gate li": (poly_cut + COLUMN_INSET - 2 * r.LI_OVER_LICON, r.LI_SPACE),
        "column met1 to the gate met1": (poly_cut + COLUMN_INSET - 2 * r.MET1_OVER_MCON_ONE_WAY, r.MET1_SPACE),
        "li between columns": (r.GATE_LENGTH_MV + SOURCE_DRAIN - STRIP_LI, r.LI_SPACE),
        "met1 between columns": (r.GATE_LENGTH_MV + SOURCE_DRAIN - STRIP_MET1, r.MET1_SPACE),
        "licon pitch": (CONTACT_PITCH - r.LICON, r.LICON_SPACE),
        "mcon pitch": (CONTACT_PITCH - r.MCON, r.MCON_SPACE),
        "tap around its contact": ((TAP - r.LICON) // 2, r.LICON_IN_TAP),
        "implant over a tap strip": (TAP + 2 * r.IMPLANT_OVER_DIFF, r.IMPLANT_WIDTH),
        "contacts at a ring corner": (TAP + r.LICON_SPACE + r.LICON_IN_TAP - (TAP + r.LICON) // 2, r.LICON_SPACE),
        "units in the mirror row": (UNIT_GAP, r.DIFF_SPACE_MV),
        "hvntm over the narrowest unit": (r.GATE_WIDTH_MIN + 2 * r.HVNTM_OVER_DIFF, r.HVNTM_WIDTH),
        "n-well inside the deep n-well": (NWELL_RING_INSIDE, r.NWELL_OVER_DNWELL_INSIDE),
        "n-well outside the deep n-well": (NWELL_RING_OUTSIDE, r.NWELL_OVER_DNWELL_OUTSIDE),
        "n-well ring width": (NWELL_RING_INSIDE + NWELL_RING_OUTSIDE, r.NWELL_WIDTH),
        "n-well around the n+ ring": (ntap_inset, r.NWELL_OVER_NTAP_MV),
        "n+ ring to the p+ ring": (r.PTAP_TO_NWELL_MV + ntap_inset, r.NTAP_TO_PTAP_MV),
        "poly contact to a PMOS diffusion": (poly_cut, r.POLY_LICON_TO_PDIFF),
        "poly contact to a PMOS psdm": (poly_cut - r.IMPLANT_OVER_DIFF, r.POLY_LICON_TO_PSDM),
        "island ring to a PMOS diffusion": (WELL_GAP, r.PDIFF_TO_NTAP_MV),
        "island ring to a PMOS poly": (WELL_GAP, r.POLY_TO_TAP),
        "island ring's nsdm to a PMOS psdm": (WELL_GAP - 2 * r.IMPLANT_OVER_DIFF, 0),
        "n-well around the island ring": (NWELL_OVER_RING, r.NWELL_OVER_NTAP_MV),
        "n-well around a PMOS diffusion": (WELL_GAP + TAP + NWELL_OVER_RING, r.NWELL_OVER_PDIFF_MV),
        "island n-well to a p+ tap": (ptap_to_nwell(), r.PTAP_TO_NWELL_MV),
        "island ring to a p+ tap": (NWELL_OVER_RING + ptap_to_nwell(), r.NTAP_TO_PTAP_MV),
        "n-wells on different nets": (nwell_spacing(), r.NWELL_SPACE_HV),
        "met3 around a via3": (r.MET3_OVER_CAPM + r.CAPM_OVER_VIA3, r.MET3_OVER_VIA3),
        "met4 around a via3": (r.CAPM_OVER_VIA3 - MIM_TOP_INSET, r.MET4_OVER_VIA3),
        "met4 top plate of the least capm": (r.CAPM_WIDTH - 2 * MIM_TOP_INSET, r.MET4_WIDTH),
        "via3 pitch": (MIM_VIA3_PITCH - r.VIA3, r.VIA3_SPACE),
        "via2 pitch": (MIM_VIA2_PITCH - r.VIA2, r.VIA2_SPACE),
        "strap via2 to the capm": (MIM_LEDGE - r.VIA2 - r.MET3_OVER_VIA2, r.CAPM_TO_VIA2),
        "met3 ledge around its via2": (min(MIM_LEDGE - r.CAPM_TO_VIA2 - r.VIA2, r.MET3_OVER_CAPM), r.MET3_OVER_VIA2),
        "met2 strap width": (r.VIA2 + 2 * r.MET2_OVER_VIA2, r.MET2_WIDTH),
        "met2 strap area of the least capm": (strap_area, r.MET2_AREA),
        "met3 keep-out around the bottom plate": (MIM_MET3_CLEAR, r.BOTTOM_PLATE_TO_MET3),
        "met3 keep-out around the capm": (MIM_MET3_CLEAR + r.MET3_OVER_CAPM, r.CAPM_TO_MET3),
    }


class Canvas:
    """One cell of a layout, drawn in integer nm on the manufacturing grid."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.layers = {name: layout.layer(*number) for name, number in r.LAYERS.items()}

    def rect(self, layer, left, bottom, right, top):
        corners = (left, bottom, right, top)
        if any(value % r.GRID for value in corners):
            raise ValueError(f"{layer} box {corners} is off the {r.GRID} nm grid")
        if right <= left or top <= bottom:
            raise ValueError(f"{layer} box {corners} is empty")
        box = db.Box(*corners)
        self.cell.shapes(self.layers[layer]).insert(box)
        return box

    def box(self, layer, box):
        return self.rect(layer, box.left, box.bottom, box.right, box.top)

    def squares(self, layer, size, xs, ys):
        for x in xs:
            for y in ys:
                self.rect(layer, x, y, x + size, y + size)

    def label(self, metal, x, y, text, half=100):
        if x % r.GRID or y % r.GRID:
            raise ValueError(f"label {text} at {(x, y)} is off the {r.GRID} nm grid")
        pin = db.Box(x - half, y - half, x + half, y + half)
        self.cell.shapes(self.layout.layer(*r.PINS[metal])).insert(pin)
        self.cell.shapes(self.layout.layer(*r.LABELS[metal])).insert(db.Text(text, db.Trans(db.Vector(x, y))))

    def bbox(self, *layers):
        region = db.Region()
        for layer in layers:
            region.insert(self.cell.begin_shapes_rec(self.layers[layer]))
        return region.bbox()


def scratch():
    """A canvas in a layout of its own, which nothing writes, for drawing a part to learn its geometry."""
    layout = db.Layout()
    layout.dbu = r.DBU
    return Canvas(layout, layout.create_cell("scratch"))


def grown(box, dx, dy=None):
    return box.enlarged(dx, dx if dy is None else dy)


def spread(low, high, size, pitch=CONTACT_PITCH):
    """Lower edges of as many squares as fit in [low, high] at the pitch, centred on the grid."""
    if high - low < size:
        raise ValueError(f"no room for a {size} nm contact in {high - low} nm")
    count = (high - low - size) // pitch + 1
    span = (count - 1) * pitch + size
    first = r.snap(low + (high - low - span) // 2)
    return [first + index * pitch for index in range(count)]


def contact_row(canvas, xs, ys, cut="licon"):
    canvas.squares(cut, r.LICON, xs, ys)
    canvas.squares("mcon", r.MCON, xs, ys)
    return db.Box(min(xs), min(ys), max(xs) + r.LICON, max(ys) + r.LICON)


# TRANSISTOR
IMPLANTS = {"n": (("nsdm", r.IMPLANT_OVER_DIFF), ("hvntm", r.HVNTM_OVER_DIFF)),
            "p": (("psdm", r.IMPLANT_OVER_DIFF),)}


@dataclass
class Mos:
    diff: db.Box
    gates: list                     # poly over diffusion, one box a finger
    columns: list                   # (terminal, met1 strip), left to right
    gate_bar: db.Box                # met1 over the poly contacts
    outline: db.Box
    kind: str = "n"

    def strips(self, terminal):
        return [strip for name, strip in self.columns if name == terminal]


def mos(canvas, kind, x, y, width, length, terminals):
    """Thick-oxide NMOS ('n') or PMOS ('p') gates on one diffusion, its contacted columns named by terminals.

    Inner columns may be nodes of their own, as in a series stack (["drain", "m3_1_1", "source"]).
    The n-well of a PMOS is drawn by the region around it.
    """
    if kind not in IMPLANTS:
        raise ValueError(f"transistor kind {kind!r} is neither 'n' nor 'p'")
    if width < r.GATE_WIDTH_MIN or length < r.GATE_LENGTH_MV:
        raise ValueError(f"an {width}/{length} nm gate is below the kit's minimum")
    if len(terminals) < 2:
        raise ValueError(f"terminals {terminals} name fewer than the two columns of one gate")
    pitch = length + SOURCE_DRAIN
    gate_count = len(terminals) - 1
    diff = canvas.rect("diff", x, y, x + gate_count * pitch + SOURCE_DRAIN, y + width)

    # GATES AND POLY BAR
    bar_bottom = diff.top + GATE_BAR_GAP
    bar_top = bar_bottom + GATE_BAR
    gates = []
    for index in range(gate_count):
        left = x + SOURCE_DRAIN + index * pitch
        canvas.rect("poly", left, diff.bottom - ENDCAP, left + length, bar_bottom)
        gates.append(db.Box(left, diff.bottom, left + length, diff.top))
    bar = canvas.rect("poly", gates[0].left, bar_bottom, gates[-1].right, bar_top)

    # POLY CONTACTS
    xs = spread(bar.left + r.LICON_IN_POLY, bar.right - r.LICON_IN_POLY, r.LICON)
    cuts = contact_row(canvas, xs, [bar_bottom + (GATE_BAR - r.LICON) // 2])
    canvas.box("li", grown(cuts, r.LI_OVER_LICON))
    canvas.box("npc", grown(cuts, r.NPC_OVER_POLY_LICON))
    gate_bar = canvas.box("met1", grown(cuts, r.MET1_OVER_MCON_ONE_WAY))

    # SOURCE, DRAIN AND INNER COLUMNS
    ys = spread(diff.bottom + COLUMN_INSET, diff.top - COLUMN_INSET, r.LICON)
    columns = []
    for index, terminal in enumerate(terminals):
        left = x + index * pitch + (SOURCE_DRAIN - r.LICON) // 2
        cuts = contact_row(canvas, [left], ys)
        canvas.box("li", grown(cuts, r.LI_OVER_LICON))
        columns.append((terminal, canvas.box("met1", grown(cuts, r.MET1_OVER_MCON_ONE_WAY))))

    # IMPLANTS
    for implant, over in IMPLANTS[kind]:
        canvas.box(implant, grown(diff, over))
    outline = db.Box(diff.left, diff.bottom - ENDCAP, diff.right, bar_top)
    canvas.box("hvi", grown(outline, r.HVI_OVER_DIFF))
    return Mos(diff, gates, columns, gate_bar, outline, kind)


# TAPS
@dataclass
class Strip:
    tap: db.Box
    met1: db.Box


def tap_strip(canvas, tap, kind, contacts=None):
    """A contacted p+ ('p') or n+ ('n') tap, with its cuts between contacts = (low, high) if given."""
    canvas.box("tap", tap)
    canvas.box("psdm" if kind == "p" else "nsdm", grown(tap, r.IMPLANT_OVER_DIFF))
    canvas.box("hvi", grown(tap, r.HVI_OVER_DIFF))
    across = (tap.bottom, tap.top) if tap.width() >= tap.height() else (tap.left, tap.right)
    along = (tap.left, tap.right) if tap.width() >= tap.height() else (tap.bottom, tap.top)
    low, high = contacts or along
    run = spread(low + r.LICON_IN_TAP, high - r.LICON_IN_TAP, r.LICON)
    row = [across[0] + (across[1] - across[0] - r.LICON) // 2]
    contact_row(canvas, *((run, row) if along == (tap.left, tap.right) else (row, run)))
    canvas.box("li", grown(tap, -(TAP - STRIP_LI) // 2))
    return Strip(tap, canvas.box("met1", grown(tap, -(TAP - STRIP_MET1) // 2)))


@dataclass
class Ring:
    inner: db.Box
    outer: db.Box
    strips: dict                    # side: Strip

    def met1(self, side):
        return self.strips[side].met1


def ring(canvas, inner, kind):
    """Four tap strips around inner. The side strips overlap the corners but carry no cuts there."""
    outer = grown(inner, TAP)
    clear = TAP + r.LICON_SPACE
    strips = {
        "bottom": tap_strip(canvas, db.Box(outer.left, outer.bottom, outer.right, inner.bottom), kind),
        "top": tap_strip(canvas, db.Box(outer.left, inner.top, outer.right, outer.top), kind),
        "left": tap_strip(canvas, db.Box(outer.left, outer.bottom, inner.left, outer.top), kind,
                          (outer.bottom + clear, outer.top - clear)),
        "right": tap_strip(canvas, db.Box(inner.right, outer.bottom, outer.right, outer.top), kind,
                           (outer.bottom + clear, outer.top - clear)),
    }
    return Ring(inner, outer, strips)


# DEEP N-WELL ISLAND
@dataclass
class Island:
    body: Ring                      # p+ ring in the isolated p-well
    well: Ring                      # n+ ring in the n-well over the deep n-well's edge
    dnwell: db.Box
    outline: db.Box


def island(canvas, content):
    """Deep n-well around content, with its n-well ring and an inner p+ ring for the isolated p-well."""
    body = ring(canvas, content, "p")
    nwell_inner = grown(body.outer, r.PTAP_TO_NWELL_MV)
    dnwell = canvas.box("dnwell", grown(nwell_inner, NWELL_RING_INSIDE))
    nwell_outer = grown(dnwell, NWELL_RING_OUTSIDE)
    for part in frame(nwell_outer, nwell_inner):
        canvas.box("nwell", part)
    canvas.box("hvi", nwell_outer)

    inset = (NWELL_RING_INSIDE + NWELL_RING_OUTSIDE - TAP) // 2
    well = ring(canvas, grown(nwell_inner, inset), "n")
    return Island(body, well, dnwell, nwell_outer)


def frame(outer, inner):
    return [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, inner.bottom, inner.left, inner.top),
            db.Box(inner.right, inner.bottom, outer.right, inner.top)]


# N-WELL ISLAND
@dataclass
class Well:
    ring: Ring                      # n+ ring just outside the content
    nwell: db.Box
    net: str
    outline: db.Box


def nwell_island(canvas, content, net):
    """One n-well on net over content and the n+ ring around it. PMOS outlines keep WELL_GAP from content's edge."""
    if content.empty() or content.width() <= 0 or content.height() <= 0:
        raise ValueError(f"n-well island content {content} is empty")
    if not net:
        raise ValueError("an n-well island needs the name of its net")
    tie = ring(canvas, content, "n")
    nwell = canvas.box("nwell", grown(tie.outer, NWELL_OVER_RING))
    canvas.box("hvi", nwell)
    return Well(tie, nwell, net, nwell)


def nwell_spacing():
    """Least gap between the n-wells of two islands on different nets."""
    return max(r.NWELL_SPACE, r.NWELL_SPACE_HV, r.HVI_SPACE)


def ptap_to_nwell():
    """Least gap from an island's n-well to a p+ tap outside it.

    The hvi of the well and of the tap then stand closer than hvi.2a allows, so the caller fills the gap with hvi.
    """
    return max(r.PTAP_TO_NWELL_MV, r.NTAP_TO_PTAP_MV - NWELL_OVER_RING)


# MIM CAPACITOR
@dataclass
class Mim:
    capm: db.Box
    bottom: db.Box                  # met3 plate with its ledge
    top: db.Box                     # met4 over the via3 array
    strap: db.Box                   # met2 under the ledge's via2 row
    outline: db.Box
    keepout: db.Box                 # met3 of other nets stays outside


def mim(canvas, x, y, width, length, strap="left"):
    """sky130_fd_pr__cap_mim_m3_1 with a capm of width along x and length along y, its bottom plate led out on met2."""
    if min(width, length) < r.CAPM_WIDTH:
        raise ValueError(f"a {width} x {length} nm capm is below the kit's {r.CAPM_WIDTH} nm")
    if strap not in ("left", "right", "bottom", "top"):
        raise ValueError(f"strap side {strap!r} is none of left, right, bottom and top")
    capm = canvas.rect("capm", x, y, x + width, y + length)

    # TOP PLATE
    inside = grown(capm, -r.CAPM_OVER_VIA3)
    canvas.squares("via3", r.VIA3, spread(inside.left, inside.right, r.VIA3, MIM_VIA3_PITCH),
                   spread(inside.bottom, inside.top, r.VIA3, MIM_VIA3_PITCH))
    top = canvas.box("met4", grown(capm, -MIM_TOP_INSET))

    # BOTTOM PLATE AND ITS STRAP
    plate = grown(capm, r.MET3_OVER_CAPM)
    ledge = {"left": db.Box(capm.left - MIM_LEDGE, plate.bottom, plate.right, plate.top),
             "right": db.Box(plate.left, plate.bottom, capm.right + MIM_LEDGE, plate.top),
             "bottom": db.Box(plate.left, capm.bottom - MIM_LEDGE, plate.right, plate.top),
             "top": db.Box(plate.left, plate.bottom, plate.right, capm.top + MIM_LEDGE)}[strap]
    bottom = canvas.box("met3", ledge)
    reach = r.CAPM_TO_VIA2 + r.VIA2
    if strap in ("left", "right"):
        cuts_x = [capm.left - reach if strap == "left" else capm.right + r.CAPM_TO_VIA2]
        cuts_y = spread(capm.bottom, capm.top, r.VIA2, MIM_VIA2_PITCH)
    else:
        cuts_x = spread(capm.left, capm.right, r.VIA2, MIM_VIA2_PITCH)
        cuts_y = [capm.bottom - reach if strap == "bottom" else capm.top + r.CAPM_TO_VIA2]
    canvas.squares("via2", r.VIA2, cuts_x, cuts_y)
    cuts = db.Box(min(cuts_x), min(cuts_y), max(cuts_x) + r.VIA2, max(cuts_y) + r.VIA2)
    strap_box = canvas.box("met2", grown(cuts, r.MET2_OVER_VIA2))

    outline = bottom + strap_box
    return Mim(capm, bottom, top, strap_box, outline, grown(bottom, MIM_MET3_CLEAR))
