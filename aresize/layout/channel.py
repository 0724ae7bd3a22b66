from dataclasses import dataclass, field

from aresize.layout import primitives as p
from aresize.layout import rules as r

# DRAWN DIMENSIONS
VIA1_PAD = r.VIA + 2 * max(r.MET1_OVER_VIA_ONE_WAY, r.MET2_OVER_VIA_ONE_WAY)    # 150 + 2 * 85 = 320
VIA2_PAD = r.VIA2 + 2 * max(r.MET2_OVER_VIA2, r.MET3_OVER_VIA2)                # 200 + 2 * 85 = 370
STUB = p.STRIP_MET1                 # met1 from a pin to its track, as wide as a contact column's strip
TRACK = VIA1_PAD                    # met2 track width
TRUNK = VIA2_PAD                    # met3 trunk width
PIN_PITCH = VIA1_PAD + r.MET1_SPACE                                            # 320 + 140 = 460
TRACK_PITCH = VIA2_PAD // 2 + r.MET2_SPACE + TRACK // 2                        # 185 + 140 + 160 = 485
EDGE = max(VIA2_PAD // 2 + r.MET2_SPACE, VIA1_PAD // 2 + r.MET1_SPACE)         # track to channel edge, 185 + 140 = 325
TRUNK_PITCH = TRUNK + r.MET3_SPACE                                             # 370 + 300 = 670
EDGES = ("top", "bottom")


class ChannelError(ValueError):
    pass


def clearances():
    """{name: (drawn, least allowed)} for the dimensions above."""
    return {
        "met1 stub width": (STUB, r.MET1_WIDTH),
        "met2 track width": (TRACK, r.MET2_WIDTH),
        "met3 trunk width": (TRUNK, r.MET3_WIDTH),
        "met1 around a via": ((VIA1_PAD - r.VIA) // 2, r.MET1_OVER_VIA_ONE_WAY),
        "met2 around a via": ((TRACK - r.VIA) // 2, r.MET2_OVER_VIA_ONE_WAY),
        "met2 around a via2": ((VIA2_PAD - r.VIA2) // 2, r.MET2_OVER_VIA2),
        "met3 around a via2": ((TRUNK - r.VIA2) // 2, r.MET3_OVER_VIA2),
        "met1 between pads at the least pin pitch": (PIN_PITCH - VIA1_PAD, r.MET1_SPACE),
        "met1 between stubs at the least pin pitch": (PIN_PITCH - STUB, r.MET1_SPACE),
        "met1 from a stub to a pad at the least pin pitch": (PIN_PITCH - (STUB + VIA1_PAD) // 2, r.MET1_SPACE),
        "met1 between pads on adjacent tracks": (TRACK_PITCH - VIA1_PAD, r.MET1_SPACE),
        "met2 between adjacent tracks": (TRACK_PITCH - TRACK, r.MET2_SPACE),
        "met2 from a via2 pad to the next track": (TRACK_PITCH - (VIA2_PAD + TRACK) // 2, r.MET2_SPACE),
        "met1 from a pad to the channel edge": (EDGE - VIA1_PAD // 2, r.MET1_SPACE),
        "met2 from a via2 pad to the channel edge": (EDGE - VIA2_PAD // 2, r.MET2_SPACE),
        "met3 between trunks": (TRUNK_PITCH - TRUNK, r.MET3_SPACE),
        "met2 area of a lone pad": (VIA1_PAD * TRACK, r.MET2_AREA),
        "met3 area of the shortest trunk": (TRUNK * (2 * EDGE + TRUNK), r.MET3_AREA),
    }


# PINS AND CHANNELS
@dataclass(frozen=True)
class Pin:
    net: str
    x: int                          # nm, centre of the stub
    edge: str                       # "top" or "bottom": the channel edge the stub enters from
    end: int                        # nm, y where the stub starts, on the pin's own met1
    owner: tuple = ()               # (device, unit, terminal) of the design, () for rings and dummies


class Channel:
    def __init__(self, name, pins):
        self.name, self.pins = name, tuple(pins)

    def nets(self):
        return sorted({pin.net for pin in self.pins})

    def __repr__(self):
        return f"Channel({self.name!r}, {len(self.pins)} pins)"


def describe(owner):
    if len(owner) == 3:
        device, unit, terminal = owner
        return f"{device} unit {unit} {terminal}"
    return " ".join(str(part) for part in owner)


# PLAN
@dataclass
class Plan:
    channels: dict                  # name: Channel
    tracks: dict                    # name: number of tracks
    trunks: dict                    # net: x
    order: dict = field(default_factory=dict)       # name: {net: track index from the top}
    extents: dict = field(default_factory=dict)     # name: {net: (left, right) of its met2}

    def height(self, name):
        count = self.tracks[name]
        return 2 * EDGE + (count - 1) * TRACK_PITCH if count else 0


def plan(channels, required, span, keepout=()):
    """Tracks of every channel by the left-edge algorithm under vertical constraints, and a met3 trunk for every
    net with pins in more than one channel."""
    named = {}
    for channel in channels:
        if channel.name in named:
            raise ChannelError(f"channel {channel.name} is given twice")
        named[channel.name] = channel
        check_pins(channel)
    check_owners(named.values(), required)

    trunks = place_trunks(named.values(), span, keepout)
    result = Plan(named, {}, trunks)
    for name, channel in named.items():
        extents = spans(channel, trunks)
        order = assign(name, extents, constraints(channel))
        result.order[name], result.extents[name] = order, extents
        result.tracks[name] = max(order.values(), default=-1) + 1
    return result


def check_pins(channel):
    for pin in channel.pins:
        where = f"channel {channel.name}: pin of net {pin.net} at x {pin.x}"
        if pin.edge not in EDGES:
            raise ChannelError(f"{where} enters from '{pin.edge}', not from the top or the bottom")
        if not isinstance(pin.x, int) or not isinstance(pin.end, int):
            raise ChannelError(f"{where} is not given in integer nm")
        if pin.x % r.GRID or pin.end % r.GRID:
            raise ChannelError(f"{where} ending at y {pin.end} is off the {r.GRID} nm grid")

    # same edge, other nets
    for edge in EDGES:
        row = sorted((pin for pin in channel.pins if pin.edge == edge), key=lambda pin: (pin.x, pin.net))
        for index, pin in enumerate(row):
            for other in row[index + 1:]:
                if other.x - pin.x >= PIN_PITCH:
                    break
                if other.net != pin.net:
                    raise ChannelError(f"channel {channel.name}: pins of nets {pin.net} and {other.net} on the "
                                       f"{edge} edge are {other.x - pin.x} nm apart, less than {PIN_PITCH} nm")


def check_owners(channels, required):
    found = {}
    for channel in channels:
        for pin in channel.pins:
            if pin.owner in required and required[pin.owner] != pin.net:
                raise ChannelError(f"net {pin.net}: {describe(pin.owner)} in channel {channel.name} is wired to "
                                   f"net {required[pin.owner]}")
            found[pin.owner] = pin.net
    for owner, net in required.items():
        if owner not in found:
            raise ChannelError(f"net {net}: {describe(owner)} is on no array")


# TRUNKS
def place_trunks(channels, span, keepout):
    left, right = span
    if left % r.GRID or right % r.GRID:
        raise ChannelError(f"trunk span {span} is off the {r.GRID} nm grid")
    slots = list(range(left + TRUNK // 2, right - TRUNK // 2 + 1, TRUNK_PITCH))

    # The plan knows no y, so a keepout box closes its whole x range to trunks.
    reach = TRUNK // 2 + r.MET3_SPACE
    free = [x for x in slots if not any(x - reach < box.right and x + reach > box.left for box in keepout)]

    pins = {}
    homes = {}
    for channel in channels:
        for pin in channel.pins:
            pins.setdefault(pin.net, []).append(pin.x)
            homes.setdefault(pin.net, set()).add(channel.name)
    shared = sorted((sum(pins[net]) / len(pins[net]), net) for net in homes if len(homes[net]) > 1)

    trunks = {}
    for mean, net in shared:
        if not free:
            raise ChannelError(f"net {net}: no room for a met3 trunk between {left} and {right} nm "
                               f"clear of the keepout and of {len(trunks)} other trunks")
        x = min(free, key=lambda slot: (abs(slot - mean), slot))
        free.remove(x)
        trunks[net] = x
    return trunks


# TRACKS
def spans(channel, trunks):
    """{net: (left, right)} of the met2 each net needs in the channel, pads included."""
    extents = {}
    for pin in channel.pins:
        left, right = extents.get(pin.net, (pin.x, pin.x))
        extents[pin.net] = (min(left, pin.x - VIA1_PAD // 2), max(right, pin.x + VIA1_PAD // 2))
    for net, (left, right) in extents.items():
        if net in trunks:
            x = trunks[net]
            extents[net] = (min(left, x - VIA2_PAD // 2), max(right, x + VIA2_PAD // 2))
    return extents


def constraints(channel):
    """{net: nets whose track must lie above it}: a top-edge pin closer than the pin pitch to a bottom-edge pin."""
    above = {net: set() for net in channel.nets()}
    for high in channel.pins:
        for low in channel.pins:
            if high.edge == "top" and low.edge == "bottom" and high.net != low.net \
                    and abs(high.x - low.x) < PIN_PITCH:
                above[low.net].add(high.net)
    return above


def find_cycle(above):
    state, path = {}, []

    def visit(net):
        state[net] = "open"
        path.append(net)
        for upper in sorted(above[net]):
            if state.get(upper) == "open":
                return path[path.index(upper):]
            if upper not in state:
                found = visit(upper)
                if found:
                    return found
        state[net] = "done"
        path.pop()
        return None

    for net in sorted(above):
        if net not in state:
            found = visit(net)
            if found:
                return found
    return None


def assign(name, extents, above):
    """{net: track index from the top}: each track takes, left to right, the nets whose upper nets are placed."""
    cycle = find_cycle(above)
    if cycle:
        raise ChannelError(f"channel {name}: nets {', '.join(sorted(cycle))} must each lie above another in a cycle "
                           f"of vertical constraints")
    waiting = sorted(extents, key=lambda net: (extents[net][0], extents[net][1], net))
    order, track = {}, 0
    while waiting:
        ready = [net for net in waiting if above[net] <= order.keys()]
        edge = None
        for net in ready:
            if edge is None or extents[net][0] - edge >= r.MET2_SPACE:
                order[net] = track
                edge = extents[net][1]
        waiting = [net for net in waiting if net not in order]
        track += 1
    return order


# DRAWING
@dataclass
class Routed:
    tracks: dict = field(default_factory=dict)      # (net, channel): y
    trunks: dict = field(default_factory=dict)      # net: x
    segments: dict = field(default_factory=dict)    # (net, channel): (left, right)
    shapes: list = field(default_factory=list)      # (net, layer, box)

    def track(self, net, channel):
        if (net, channel) not in self.tracks:
            raise ChannelError(f"net {net} has no track in channel {channel}")
        return self.tracks[net, channel]

    def trunk(self, net):
        return self.trunks.get(net)

    def segment(self, net, channel):
        if (net, channel) not in self.segments:
            raise ChannelError(f"net {net} has no track in channel {channel}")
        return self.segments[net, channel]


def draw(canvas, plan, bounds):
    """Stubs, tracks, via1s, trunks and via2s of the plan, each channel between bounds[name] = (bottom, top)."""
    check_bounds(plan, bounds)
    routed = Routed(trunks=dict(plan.trunks))

    def rect(net, layer, left, bottom, right, top):
        routed.shapes.append((net, layer, canvas.rect(layer, left, bottom, right, top)))

    for name, channel in plan.channels.items():
        bottom, top = bounds[name]
        slack = (top - bottom) - plan.height(name)
        first = top - EDGE - r.snap(slack // 2)
        ys = {net: first - index * TRACK_PITCH for net, index in plan.order[name].items()}
        for net, y in ys.items():
            routed.tracks[net, name] = y
            routed.segments[net, name] = plan.extents[name][net]

        # STUBS AND VIA1S
        for net, pins in grouped(channel).items():
            y = ys[net]
            reach = {pin: (y - VIA1_PAD // 2, pin.end) if pin.edge == "top" else (pin.end, y + VIA1_PAD // 2)
                     for pin in pins}
            for pin in pins:
                low, high = reach[pin]
                rect(net, "met1", pin.x - STUB // 2, low, pin.x + STUB // 2, high)
                rect(net, "met1", pin.x - VIA1_PAD // 2, y - VIA1_PAD // 2, pin.x + VIA1_PAD // 2, y + VIA1_PAD // 2)

            # Stubs of one net closer than the pin pitch are joined over their common length, pads included, to
            # avoid a narrow met1 gap between them, and only the first of them gets a cut.
            for pin, other in zip(pins, pins[1:]):
                if other.x - pin.x < PIN_PITCH:
                    low = max(reach[pin][0], reach[other][0])
                    high = min(reach[pin][1], reach[other][1])
                    rect(net, "met1", pin.x - STUB // 2, low, other.x + STUB // 2, high)
            last = None
            for pin in pins:
                if last is None or pin.x - last >= PIN_PITCH:
                    rect(net, "via", pin.x - r.VIA // 2, y - r.VIA // 2, pin.x + r.VIA // 2, y + r.VIA // 2)
                    last = pin.x

        # TRACKS AND VIA2S
        for net, y in ys.items():
            left, right = plan.extents[name][net]
            rect(net, "met2", left, y - TRACK // 2, right, y + TRACK // 2)
            if net in plan.trunks:
                x = plan.trunks[net]
                rect(net, "met2", x - VIA2_PAD // 2, y - VIA2_PAD // 2, x + VIA2_PAD // 2, y + VIA2_PAD // 2)
                rect(net, "via2", x - r.VIA2 // 2, y - r.VIA2 // 2, x + r.VIA2 // 2, y + r.VIA2 // 2)

    # TRUNKS
    for net, x in plan.trunks.items():
        ys = [y for (owner, _), y in routed.tracks.items() if owner == net]
        rect(net, "met3", x - TRUNK // 2, min(ys) - VIA2_PAD // 2, x + TRUNK // 2, max(ys) + VIA2_PAD // 2)
    return routed


def label_track(canvas, routed, net, channel_name):
    """A port label for net in the middle of its met2 track in the channel."""
    left, right = routed.segment(net, channel_name)
    canvas.label("met2", r.snap((left + right) // 2), routed.track(net, channel_name), net)


def grouped(channel):
    nets = {}
    for pin in sorted(channel.pins, key=lambda pin: (pin.x, EDGES.index(pin.edge), pin.end)):
        nets.setdefault(pin.net, []).append(pin)
    return nets


def check_bounds(plan, bounds):
    placed = []
    for name in plan.channels:
        if name not in bounds:
            raise ChannelError(f"channel {name} has no bounds")
        bottom, top = bounds[name]
        height = plan.height(name)
        if top - bottom < height:
            raise ChannelError(f"channel {name} needs {plan.tracks[name]} tracks, {height} nm; "
                               f"it has {top - bottom} nm")
        if bottom % r.GRID or top % r.GRID:
            raise ChannelError(f"channel {name} between {bottom} and {top} nm is off the {r.GRID} nm grid")
        for pin in plan.channels[name].pins:
            inside = pin.end < top if pin.edge == "top" else pin.end > bottom
            if inside:
                raise ChannelError(f"channel {name}: pin of net {pin.net} at x {pin.x} enters from the {pin.edge} "
                                   f"but starts at y {pin.end}, inside the channel between {bottom} and {top} nm")
        placed.append((bottom, top, name))

    placed.sort()
    for (_, top, name), (bottom, _, other) in zip(placed, placed[1:]):
        if bottom < top:
            raise ChannelError(f"channels {name} and {other} overlap")
