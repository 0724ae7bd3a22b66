import klayout.db as db
import pytest

from aresize.layout import primitives as p
from aresize.layout import rules as r


def canvas(name="scratch"):
    layout = db.Layout()
    layout.dbu = r.DBU
    return p.Canvas(layout, layout.create_cell(name))


def region(drawn, layer):
    return db.Region(drawn.cell.begin_shapes_rec(drawn.layers[layer])).merged()


def inside_by(inner, outer):
    """Least distance from the boxes of inner to the edges of the box outer, negative where one sticks out."""
    return min(min(box.left - outer.left, box.bottom - outer.bottom, outer.right - box.right, outer.top - box.top)
               for box in (polygon.bbox() for polygon in inner.each()))


# TRANSISTOR
@pytest.mark.parametrize("kind, present, absent", [("n", ["nsdm", "hvntm", "hvi"], ["psdm", "nwell"]),
                                                   ("p", ["psdm", "hvi"], ["nsdm", "hvntm", "nwell"])])
def test_a_transistor_gets_the_implants_of_its_kind(kind, present, absent):
    drawn = canvas()
    device = p.mos(drawn, kind, 0, 0, 2000, 500, ["source", "drain", "source"])
    assert device.kind == kind
    for layer in present:
        assert p.grown(device.diff, r.IMPLANT_OVER_DIFF).inside(region(drawn, layer).bbox()), layer
    for layer in absent:
        assert region(drawn, layer).is_empty(), layer


@pytest.mark.parametrize("kind", ["n", "p"])
def test_columns_follow_the_terminals_from_the_left(kind):
    terminals = ["drain", "source", "drain", "source"]
    device = p.mos(canvas(), kind, 0, 0, 3000, 1000, terminals)
    assert [name for name, _ in device.columns] == terminals
    lefts = [strip.left for _, strip in device.columns]
    assert lefts == sorted(lefts)
    assert len(device.gates) == 3
    assert device.strips("drain") == [device.columns[0][1], device.columns[2][1]]


def test_a_series_stack_contacts_its_inner_node_at_the_finger_pitch():
    drawn = canvas()
    device = p.mos(drawn, "p", 0, 0, 1000, 1000, ["drain", "m3_1_1", "source"])
    assert [name for name, _ in device.columns] == ["drain", "m3_1_1", "source"]
    centres = [strip.center().x for _, strip in device.columns]
    assert [b - a for a, b in zip(centres, centres[1:])] == [1000 + p.SOURCE_DRAIN] * 2

    inner = device.strips("m3_1_1")[0]
    gap = db.Box(device.gates[0].right, device.diff.bottom, device.gates[1].left, device.diff.top)
    cuts = region(drawn, "licon") & db.Region(gap)
    assert not cuts.is_empty()
    assert cuts.bbox().inside(inner)


@pytest.mark.parametrize("width, length", [(r.GATE_WIDTH_MIN - r.GRID, 1000), (1000, r.GATE_LENGTH_MV - r.GRID)])
def test_a_gate_under_the_kit_minimum_is_refused(width, length):
    with pytest.raises(ValueError, match="below the kit's minimum"):
        p.mos(canvas(), "p", 0, 0, width, length, ["source", "drain"])


def test_a_gate_at_the_kit_minimum_is_drawn():
    device = p.mos(canvas(), "p", 0, 0, r.GATE_WIDTH_MIN, r.GATE_LENGTH_MV, ["source", "drain"])
    assert (device.gates[0].width(), device.gates[0].height()) == (r.GATE_LENGTH_MV, r.GATE_WIDTH_MIN)


@pytest.mark.parametrize("kind, terminals", [("x", ["source", "drain"]), ("p", ["source"]), ("n", [])])
def test_a_garbled_transistor_is_refused(kind, terminals):
    with pytest.raises(ValueError):
        p.mos(canvas(), kind, 0, 0, 1000, 1000, terminals)


# N-WELL ISLAND
def test_the_island_well_encloses_its_ring_by_the_rule():
    drawn = canvas()
    content = db.Box(0, 0, 6000, 4000)
    well = p.nwell_island(drawn, content, "tail")
    assert (well.net, well.ring.inner) == ("tail", content)
    assert well.nwell == well.outline == region(drawn, "nwell").bbox()
    assert inside_by(region(drawn, "tap"), well.nwell) >= r.NWELL_OVER_NTAP_MV
    assert inside_by(region(drawn, "tap"), well.nwell) == p.NWELL_OVER_RING
    assert (region(drawn, "nwell") - region(drawn, "hvi")).is_empty()
    assert region(drawn, "psdm").is_empty()
    assert well.ring.met1("left").width() == p.STRIP_MET1


def test_a_pmos_at_the_well_gap_keeps_the_well_rules():
    drawn = canvas()
    content = db.Box(0, 0, 2 * p.WELL_GAP + 1300, 2 * p.WELL_GAP + 2000)
    well = p.nwell_island(drawn, content, "w")
    device = p.mos(drawn, "p", p.WELL_GAP, p.WELL_GAP + p.ENDCAP, 1000, 500, ["source", "drain"])
    assert p.grown(device.outline, p.WELL_GAP).inside(content)
    assert (region(drawn, "nsdm") & region(drawn, "psdm")).is_empty()
    assert inside_by(db.Region(device.diff), well.nwell) >= r.NWELL_OVER_PDIFF_MV
    taps = region(drawn, "tap")
    assert taps.separation_check(db.Region(device.diff), r.PDIFF_TO_NTAP_MV).count() == 0


@pytest.mark.parametrize("content, net", [(db.Box(), "w"), (db.Box(0, 0, 3000, 3000), "")])
def test_a_garbled_island_is_refused(content, net):
    with pytest.raises(ValueError):
        p.nwell_island(canvas(), content, net)


@pytest.mark.parametrize("plain, high_voltage", [(1270, 2000), (2500, 2000)])
def test_the_well_spacing_takes_the_larger_rule(monkeypatch, plain, high_voltage):
    monkeypatch.setattr(r, "NWELL_SPACE", plain)
    monkeypatch.setattr(r, "NWELL_SPACE_HV", high_voltage)
    assert p.nwell_spacing() == max(plain, high_voltage)


def test_the_well_spacing_is_that_of_hv_wells():
    assert p.nwell_spacing() == r.NWELL_SPACE_HV == 2000


@pytest.mark.parametrize("to_well, tap_to_tap", [(430, 760), (300, 800)])
def test_a_p_tap_keeps_both_the_well_rule_and_the_tap_rule(monkeypatch, to_well, tap_to_tap):
    monkeypatch.setattr(r, "PTAP_TO_NWELL_MV", to_well)
    monkeypatch.setattr(r, "NTAP_TO_PTAP_MV", tap_to_tap)
    gap = p.ptap_to_nwell()
    assert gap >= to_well and gap + p.NWELL_OVER_RING >= tap_to_tap
    assert gap == max(to_well, tap_to_tap - p.NWELL_OVER_RING)


# MIM CAPACITOR
# A side of 400 n + 80 nm fills the via3 array to the capm.4 edge exactly.
@pytest.mark.parametrize("width, length", [(20000, 20000), (12080, 6000), (6000, 12080)])
def test_the_capm_has_the_asked_size_and_its_via3_sit_inside_by_the_rule(width, length):
    drawn = canvas()
    cap = p.mim(drawn, 1000, 2000, width, length)
    assert cap.capm == db.Box(1000, 2000, 1000 + width, 2000 + length) == region(drawn, "capm").bbox()
    vias = db.Region(drawn.cell.begin_shapes_rec(drawn.layers["via3"]))
    assert vias.count() > 1
    assert inside_by(vias, cap.capm) >= r.CAPM_OVER_VIA3
    assert inside_by(vias, cap.top) >= r.MET4_OVER_VIA3
    assert inside_by(region(drawn, "capm"), cap.bottom) >= r.MET3_OVER_CAPM


@pytest.mark.parametrize("strap", ["left", "right", "bottom", "top"])
def test_the_bottom_plate_reaches_met2_clear_of_the_capm(strap):
    drawn = canvas()
    cap = p.mim(drawn, 0, 0, 8000, 5000, strap)
    cuts = db.Region(drawn.cell.begin_shapes_rec(drawn.layers["via2"]))
    assert not cuts.is_empty()
    assert (cuts & db.Region(cap.capm.enlarged(r.CAPM_TO_VIA2 - 1, r.CAPM_TO_VIA2 - 1))).is_empty()
    assert inside_by(cuts, cap.strap) >= r.MET2_OVER_VIA2
    assert inside_by(cuts, cap.bottom) >= r.MET3_OVER_VIA2
    assert cap.bottom.inside(cap.outline) and cap.strap.inside(cap.outline)
    assert p.grown(cap.capm, r.CAPM_TO_MET3).inside(cap.keepout)


@pytest.mark.parametrize("width, length", [(r.CAPM_WIDTH - r.GRID, 2000), (2000, r.CAPM_WIDTH - r.GRID)])
def test_a_capm_under_the_kit_minimum_is_refused(width, length):
    with pytest.raises(ValueError, match="below the kit's"):
        p.mim(canvas(), 0, 0, width, length)


def test_a_capm_at_the_kit_minimum_is_drawn():
    cap = p.mim(canvas(), 0, 0, r.CAPM_WIDTH, r.CAPM_WIDTH)
    assert cap.capm.width() == cap.capm.height() == r.CAPM_WIDTH


def test_an_unknown_strap_side_is_refused():
    with pytest.raises(ValueError, match="strap side"):
        p.mim(canvas(), 0, 0, 5000, 5000, "middle")


# DRAWN DIMENSIONS
def test_the_new_dimensions_meet_the_rules():
    found = p.clearances()
    new = ["poly contact to a PMOS diffusion", "poly contact to a PMOS psdm", "island ring to a PMOS diffusion",
           "island ring's nsdm to a PMOS psdm", "n-well around the island ring", "n-well around a PMOS diffusion",
           "island n-well to a p+ tap", "island ring to a p+ tap", "n-wells on different nets",
           "met4 around a via3", "via3 pitch", "via2 pitch", "strap via2 to the capm", "met2 strap width",
           "met3 keep-out around the capm"]
    assert [name for name in new if name not in found] == []
    assert {name: found[name] for name in new if found[name][0] < found[name][1]} == {}
