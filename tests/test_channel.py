import itertools

import klayout.db as db
import pytest

from aresize.layout import channel as ch
from aresize.layout import primitives as p
from aresize.layout import rules as r

ABOVE = 50_000                      # y where top-edge pins start, above every channel of these tests
SPAN = (0, 20_000)
ORDERS = [False, True]


def pin(net, x, edge="top", owner=()):
    return ch.Pin(net, x, edge, ABOVE if edge == "top" else 0, owner)


def channel(pins, name="low", reverse=False):
    return ch.Channel(name, list(reversed(pins)) if reverse else pins)


def plan_of(pins, reverse=False, required=None, span=SPAN, keepout=()):
    return ch.plan([channel(pins, reverse=reverse)], required or {}, span, keepout)


def canvas():
    layout = db.Layout()
    layout.dbu = r.DBU
    return p.Canvas(layout, layout.create_cell("channel"))


def regions(routed):
    """{(net, layer): merged Region} of the drawn shapes."""
    found = {}
    for net, layer, box in routed.shapes:
        found.setdefault((net, layer), db.Region()).insert(box)
    return {key: region.merged() for key, region in found.items()}


def layer(drawn, name):
    region = db.Region()
    for (_, kind), part in drawn.items():
        if kind == name:
            region += part
    return region.merged()


# DIMENSIONS
def test_drawn_dimensions_meet_the_rules():
    short = {name: pair for name, pair in ch.clearances().items() if pair[0] < pair[1]}
    assert short == {}


def test_track_pitch_keeps_a_via2_pad_clear_of_the_next_track():
    assert ch.TRACK_PITCH == 485
    assert ch.TRACK_PITCH - ch.VIA2_PAD // 2 - ch.TRACK // 2 == r.MET2_SPACE


# LEFT-EDGE TRACKS
@pytest.mark.parametrize("reverse", ORDERS)
def test_overlapping_spans_take_two_tracks(reverse):
    result = plan_of([pin("a", 0), pin("a", 1000), pin("b", 500), pin("b", 1500)], reverse)
    assert result.tracks == {"low": 2}
    assert result.order["low"] == {"a": 0, "b": 1}


@pytest.mark.parametrize("reverse", ORDERS)
def test_spans_apart_share_one_track(reverse):
    result = plan_of([pin("a", 0), pin("a", 1000), pin("b", 3000), pin("b", 4000)], reverse)
    assert result.tracks == {"low": 1}


@pytest.mark.parametrize("reverse", ORDERS)
def test_pads_at_the_pin_pitch_share_one_track(reverse):
    result = plan_of([pin("a", 0), pin("b", ch.PIN_PITCH, "bottom")], reverse)
    assert result.tracks == {"low": 1}


@pytest.mark.parametrize("reverse", ORDERS)
def test_pads_just_inside_the_pin_pitch_take_two_tracks(reverse):
    result = plan_of([pin("a", 0), pin("b", ch.PIN_PITCH - r.GRID, "bottom")], reverse)
    assert result.order["low"] == {"a": 0, "b": 1}


def test_three_overlapping_nets_take_three_tracks():
    result = plan_of([pin("a", 0), pin("a", 3000), pin("b", 500), pin("b", 2500), pin("c", 1000), pin("c", 4000)])
    assert result.tracks == {"low": 3}


# VERTICAL CONSTRAINTS
@pytest.mark.parametrize("reverse", ORDERS)
def test_top_edge_net_lies_above(reverse):
    # Unconstrained, the left-edge order would put a (leftmost) on the upper track.
    pins = [pin("a", -1000, "bottom"), pin("a", 300, "bottom"), pin("z", 0, "top"), pin("z", 2000, "top")]
    result = plan_of(pins, reverse)
    assert result.order["low"] == {"z": 0, "a": 1}


@pytest.mark.parametrize("reverse", ORDERS)
def test_top_edge_net_lies_above_whatever_the_names(reverse):
    pins = [pin("z", -1000, "bottom"), pin("z", 300, "bottom"), pin("a", 0, "top"), pin("a", 2000, "top")]
    result = plan_of(pins, reverse)
    assert result.order["low"] == {"a": 0, "z": 1}


@pytest.mark.parametrize("reverse", ORDERS)
def test_a_chain_of_constraints_takes_a_track_each(reverse):
    pins = [pin("a", 0, "top"), pin("b", 100, "bottom"), pin("b", 2000, "top"), pin("c", 2100, "bottom")]
    result = plan_of(pins, reverse)
    assert result.order["low"] == {"a": 0, "b": 1, "c": 2}


@pytest.mark.parametrize("reverse", ORDERS)
def test_a_cycle_of_constraints_fails(reverse):
    pins = [pin("a", 0, "top"), pin("b", 100, "bottom"), pin("b", 2000, "top"), pin("a", 2100, "bottom")]
    with pytest.raises(ch.ChannelError, match="nets a, b must each lie above another"):
        plan_of(pins, reverse)


@pytest.mark.parametrize("reverse", ORDERS)
def test_pins_of_two_nets_closer_than_the_pin_pitch_on_one_edge_fail(reverse):
    with pytest.raises(ch.ChannelError, match="nets a and b on the bottom edge are 455 nm apart"):
        plan_of([pin("a", 0, "bottom"), pin("b", ch.PIN_PITCH - r.GRID, "bottom")], reverse)


def test_pins_of_one_net_may_stand_close():
    result = plan_of([pin("a", 0), pin("a", 300), pin("a", 200, "bottom")])
    assert result.tracks == {"low": 1}


# OWNERS
SOURCE = ("m5", 1, "source")


def test_an_owner_on_no_pin_fails():
    with pytest.raises(ch.ChannelError, match="^net f1: m5 unit 1 source is on no array$"):
        plan_of([pin("f1", 0)], required={SOURCE: "f1"})


def test_a_pin_on_the_wrong_net_fails():
    with pytest.raises(ch.ChannelError, match="net f2: m5 unit 1 source in channel low is wired to net f1"):
        plan_of([pin("f2", 0, owner=SOURCE)], required={SOURCE: "f1"})


def test_an_owner_on_its_net_passes():
    assert plan_of([pin("f1", 0, owner=SOURCE)], required={SOURCE: "f1"}).tracks == {"low": 1}


# GARBLED INPUT
@pytest.mark.parametrize("bad, message", [
    (ch.Pin("a", 0, "left", 0), "enters from 'left'"),
    (ch.Pin("a", 3, "top", ABOVE), "off the 5 nm grid"),
    (ch.Pin("a", 0, "bottom", 2), "off the 5 nm grid"),
    (ch.Pin("a", 0.5, "top", ABOVE), "integer nm"),
])
def test_a_garbled_pin_fails(bad, message):
    with pytest.raises(ch.ChannelError, match=message):
        plan_of([bad])


def test_a_channel_given_twice_fails():
    with pytest.raises(ch.ChannelError, match="channel low is given twice"):
        ch.plan([channel([pin("a", 0)]), channel([pin("b", 0)])], {}, SPAN)


# TRUNKS
def two_channels(nets, reverse=False, span=SPAN, keepout=()):
    """Each net of nets = {name: (x in the lower channel, x in the upper channel)} on both channels."""
    names = sorted(nets, reverse=reverse)
    low = [pin(net, nets[net][0], "top") for net in names]
    high = [pin(net, nets[net][1], "bottom") for net in names]
    return ch.plan([ch.Channel("low", low), ch.Channel("high", high)], {}, span, keepout)


def test_a_net_in_one_channel_gets_no_trunk():
    assert plan_of([pin("a", 0), pin("a", 3000)]).trunks == {}


def test_a_shared_net_gets_its_trunk_inside_the_span():
    span = (1000, 1000 + ch.TRUNK)
    result = two_channels({"a": (5000, 6000)}, span=span)
    assert result.trunks == {"a": 1000 + ch.TRUNK // 2}


def test_a_span_too_narrow_for_a_trunk_fails():
    with pytest.raises(ch.ChannelError, match="net a: no room for a met3 trunk"):
        two_channels({"a": (5000, 6000)}, span=(1000, 1000 + ch.TRUNK - r.GRID))


def test_a_span_off_the_grid_fails():
    with pytest.raises(ch.ChannelError, match="off the 5 nm grid"):
        two_channels({"a": (5000, 6000)}, span=(1, 9000))


@pytest.mark.parametrize("mean, expected", [(330, 0), (335, 0), (340, 1)])
def test_the_trunk_takes_the_slot_nearest_the_mean(mean, expected):
    first = ch.TRUNK // 2
    x = first + mean
    result = two_channels({"a": (x - 1000, x + 1000)})
    assert result.trunks["a"] == first + expected * ch.TRUNK_PITCH


def test_a_keepout_at_the_met3_space_leaves_the_slot_free():
    edge = ch.TRUNK // 2 + ch.TRUNK_PITCH + ch.TRUNK // 2 + r.MET3_SPACE
    result = two_channels({"a": (0, 1340)}, keepout=[db.Box(edge, 0, edge + 5000, 5000)])
    assert result.trunks["a"] == ch.TRUNK // 2 + ch.TRUNK_PITCH


def test_a_keepout_closer_than_the_met3_space_moves_the_trunk():
    edge = ch.TRUNK // 2 + ch.TRUNK_PITCH + ch.TRUNK // 2 + r.MET3_SPACE - r.GRID
    result = two_channels({"a": (0, 1340)}, keepout=[db.Box(edge, 0, edge + 5000, 5000)])
    assert result.trunks["a"] == ch.TRUNK // 2


def test_trunks_stay_clear_of_a_keepout_over_the_mean():
    box = db.Box(3000, 0, 6000, 5000)
    result = two_channels({"a": (4000, 5000)}, keepout=[box])
    x = result.trunks["a"]
    assert SPAN[0] <= x - ch.TRUNK // 2 and x + ch.TRUNK // 2 <= SPAN[1]
    assert x + ch.TRUNK // 2 + r.MET3_SPACE <= box.left or x - ch.TRUNK // 2 - r.MET3_SPACE >= box.right


@pytest.mark.parametrize("reverse", ORDERS)
def test_two_trunks_keep_the_met3_spacing(reverse):
    result = two_channels({"a": (3000, 4000), "b": (4000, 3000)}, reverse)
    first, second = sorted(result.trunks.values())
    assert second - first - ch.TRUNK >= r.MET3_SPACE
    assert len({result.trunks["a"], result.trunks["b"]}) == 2


@pytest.mark.parametrize("reverse", ORDERS)
def test_the_trunk_x_joins_the_span_of_its_track_on_the_right(reverse):
    result = two_channels({"a": (9000, 9000), "b": (1000, 5000)}, reverse, keepout=[db.Box(7000, 0, 11000, 5000)])
    x = result.trunks["a"]
    assert x - ch.TRUNK // 2 - r.MET3_SPACE >= 11000
    for name in ("low", "high"):
        assert result.extents[name]["a"] == (9000 - ch.VIA1_PAD // 2, x + ch.VIA2_PAD // 2)


@pytest.mark.parametrize("reverse", ORDERS)
def test_the_trunk_x_joins_the_span_of_its_track_on_the_left(reverse):
    result = two_channels({"a": (9000, 9000), "b": (1000, 5000)}, reverse, span=(0, 11000),
                          keepout=[db.Box(7000, 0, 11000, 5000)])
    x = result.trunks["a"]
    assert x + ch.TRUNK // 2 + r.MET3_SPACE <= 7000
    for name in ("low", "high"):
        assert result.extents[name]["a"] == (x - ch.VIA2_PAD // 2, 9000 + ch.VIA1_PAD // 2)


# DRAWING
def test_a_channel_one_nm_short_fails():
    result = plan_of([pin("a", 0), pin("a", 1000), pin("b", 500), pin("b", 1500)])
    height = result.height("low")
    assert height == 2 * ch.EDGE + ch.TRACK_PITCH
    with pytest.raises(ch.ChannelError, match=f"^channel low needs 2 tracks, {height} nm; it has {height - 1} nm$"):
        ch.draw(canvas(), result, {"low": (0, height - 1)})


def test_a_channel_of_exactly_its_height_draws():
    result = plan_of([pin("a", 0), pin("a", 1000), pin("b", 500), pin("b", 1500)])
    height = result.height("low")
    routed = ch.draw(canvas(), result, {"low": (0, height)})
    assert routed.track("a", "low") == height - ch.EDGE
    assert routed.track("b", "low") == ch.EDGE
    drawn = regions(routed)
    assert not drawn["a", "met2"].interacting(drawn["b", "met2"])


def test_missing_bounds_fail():
    with pytest.raises(ch.ChannelError, match="channel low has no bounds"):
        ch.draw(canvas(), plan_of([pin("a", 0)]), {})


def test_a_pin_that_starts_inside_the_channel_fails():
    result = plan_of([ch.Pin("a", 0, "top", 400)])
    with pytest.raises(ch.ChannelError, match="starts at y 400, inside the channel"):
        ch.draw(canvas(), result, {"low": (0, 1000)})


def test_overlapping_channels_fail():
    result = ch.plan([channel([pin("a", 0)], "low"), channel([pin("b", 0)], "high")], {}, SPAN)
    with pytest.raises(ch.ChannelError, match="channels low and high overlap"):
        ch.draw(canvas(), result, {"low": (0, 1000), "high": (995, 2000)})


def test_a_lone_pin_gets_a_track_of_the_least_met2_area():
    result = plan_of([pin("a", 0, "bottom")])
    routed = ch.draw(canvas(), result, {"low": (0, result.height("low"))})
    left, right = routed.segment("a", "low")
    assert (right - left) * ch.TRACK >= r.MET2_AREA
    assert routed.trunk("a") is None
    assert regions(routed)["a", "met2"].area() >= r.MET2_AREA


def test_an_unrouted_net_has_no_track():
    result = plan_of([pin("a", 0)])
    routed = ch.draw(canvas(), result, {"low": (0, result.height("low"))})
    with pytest.raises(ch.ChannelError, match="net b has no track in channel low"):
        routed.segment("b", "low")


# DRAWN EXAMPLE
LOW = [("a", 1000, "top"), ("b", 2000, "top"), ("e", 3000, "top"), ("e", 3300, "top"), ("c", 4500, "top"),
       ("d", 1200, "bottom"), ("b", 2600, "bottom"), ("e", 3700, "bottom"), ("f", 5000, "bottom"),
       ("f", 5000, "top"), ("h", 6200, "top"), ("h", 6200, "bottom")]
HIGH = [("a", 800, "top"), ("g", 1500, "top"), ("d", 4000, "top"),
        ("b", 1900, "bottom"), ("a", 3000, "bottom"), ("g", 1400, "bottom")]


@pytest.fixture(scope="module", params=ORDERS, ids=["given", "reversed"])
def example(request):
    bounds = {"low": (0, 2000), "high": (4000, 6000)}

    def pins(rows, name):
        bottom, top = bounds[name]
        found = [ch.Pin(net, x, edge, top if edge == "top" else bottom) for net, x, edge in rows]
        return found[::-1] if request.param else found

    channels = [ch.Channel("low", pins(LOW, "low")), ch.Channel("high", pins(HIGH, "high"))]
    result = ch.plan(channels, {}, (0, 7000), [db.Box(2200, 9000, 2900, 12000)])
    return result, ch.draw(canvas(), result, bounds)


def test_example_plan(example):
    result, routed = example
    assert result.tracks == {"low": 3, "high": 3}
    assert result.trunks == {"a": 1525, "b": 855, "d": 3535}
    assert result.order["low"]["a"] < result.order["low"]["d"]
    assert result.order["high"]["g"] < result.order["high"]["b"]
    assert routed.trunk("a") == 1525


def test_example_nets_touch_no_other_net(example):
    drawn = regions(example[1])
    for (net, kind), (other, other_kind) in itertools.combinations(drawn, 2):
        if kind == other_kind and net != other:
            assert drawn[net, kind].interacting(drawn[other, kind]).is_empty(), (net, other, kind)


@pytest.mark.parametrize("kind, width, space, area", [
    ("met1", r.MET1_WIDTH, r.MET1_SPACE, 0),
    ("met2", r.MET2_WIDTH, r.MET2_SPACE, r.MET2_AREA),
    ("met3", r.MET3_WIDTH, r.MET3_SPACE, r.MET3_AREA),
])
def test_example_metal_meets_width_space_and_area(example, kind, width, space, area):
    metal = layer(regions(example[1]), kind)
    assert metal.width_check(width).is_empty()
    assert metal.space_check(space).is_empty()
    assert [polygon.area() for polygon in metal.each() if polygon.area() < area] == []


@pytest.mark.parametrize("cut, metals, size", [("via", ("met1", "met2"), r.VIA), ("via2", ("met2", "met3"), r.VIA2)])
def test_example_cuts_are_enclosed(example, cut, metals, size):
    drawn = regions(example[1])
    cuts = layer(drawn, cut)
    assert not cuts.is_empty()
    assert all(box.bbox().width() == size and box.bbox().height() == size for box in cuts.each())
    for metal in metals:
        assert (cuts.sized(max(r.MET1_OVER_VIA_ONE_WAY, r.MET2_OVER_VIA2)) - layer(drawn, metal)).is_empty()
    assert cuts.space_check(r.VIA_SPACE if cut == "via" else r.VIA2_SPACE).is_empty()
