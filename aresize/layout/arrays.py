from dataclasses import dataclass, field

import klayout.db as db

from aresize.layout import channel
from aresize.layout import primitives as p
from aresize.layout import rules as r
from aresize.layout.channel import Pin

UNIT_GAP = p.UNIT_GAP               # diffusion to diffusion between units of a row
KINDS = {"nmos": "n", "pmos": "p"}


class ArrayError(ValueError):
    pass


@dataclass(frozen=True)
class Column:
    net: str
    owner: tuple                    # (device, instance, terminal) of the netlist, () inside a stack or on a dummy


@dataclass
class Unit:
    letter: str                     # "" for a dummy
    device: object                  # the design's Device, the neighbour's for a dummy
    columns: list                   # Column, left to right
    gate: Column
    width: int                      # nm
    length: int
    x: int = 0                      # left edge of the diffusion
    mos: object = None

    @property
    def gates(self):
        return len(self.columns) - 1

    @property
    def extent(self):
        return self.gates * (self.length + p.SOURCE_DRAIN) + p.SOURCE_DRAIN

    def column_x(self, index):
        return self.x + index * (self.length + p.SOURCE_DRAIN) + p.SOURCE_DRAIN // 2

    def gate_span(self):
        """Where a gate stub can stand on the drawn met1 gate bar."""
        bar = self.mos.gate_bar
        return bar.left + channel.STUB // 2, bar.right - channel.STUB // 2


@dataclass
class Row:
    units: list
    top: int = 0                    # diffusion tops
    outline: db.Box = None

    @property
    def right(self):
        return self.units[-1].x + self.units[-1].extent


@dataclass
class Array:
    name: str
    kind: str                       # "n" or "p"
    body: str                       # the units' body net, which every dummy terminal takes
    rows: list = field(default_factory=list)

    @property
    def width(self):
        return max(row.right for row in self.rows)

    def units(self, letter=None):
        return [unit for row in self.rows for unit in row.units if letter is None or unit.letter == letter]


# PLANNING
def instances_of(device):
    """Instance numbers of the netlist, finger by finger, each finger's units from the drain down."""
    return [list(range(finger * device.series + 1, (finger + 1) * device.series + 1))
            for finger in range(device.count)]


def _unit(letter, device, numbers):
    """A unit of the instances numbers, in series on shared diffusion from the drain on the left."""
    nets = device.nets
    finger = (numbers[0] - 1) // device.series
    chain = [nets["drain"], *device.series_nets()[finger], nets["source"]]
    level = (numbers[0] - 1) % device.series
    chain = chain[level:level + len(numbers) + 1]
    columns = [Column(chain[0], (device.name, numbers[0], "drain"))]
    columns += [Column(net, ()) for net in chain[1:-1]]
    columns.append(Column(chain[-1], (device.name, numbers[-1], "source")))
    return Unit(letter, device, columns, Column(nets["gate"], (device.name, numbers[0], "gate")),
                r.nm(device.width), r.nm(device.length))


def _dummy(neighbour, body):
    return Unit("", neighbour.device, [Column(body, ()), Column(body, ())], Column(body, ()),
                neighbour.width, neighbour.length)


def wired_terminals(design, names=None):
    """{(device, instance, terminal): net} of every terminal of the named transistors (all by default) that a route
    must reach: each unit's gate and its outer columns. The inner nodes of a stack on shared diffusion are wired by
    the diffusion, and its later gates by the poly bar."""
    split = {name for array in design.arrays.values() for name in array.split}
    found = {}
    for device in design.devices.values():
        if device.kind not in KINDS or names is not None and device.name not in names:
            continue
        for finger in instances_of(device):
            for numbers in ([[number] for number in finger] if device.name in split else [finger]):
                unit = _unit("", device, numbers)
                found[unit.gate.owner] = unit.gate.net
                for column in (unit.columns[0], unit.columns[-1]):
                    found[column.owner] = column.net
    return found


def plan(design, array):
    """The array's rows with every unit's nets and x, a dummy at each end of every row, left edges at 0."""
    devices = {letter: design.devices[name] for letter, name in array.letters.items()}
    kinds = {KINDS[device.kind] for device in devices.values()}
    bodies = {device.nets["body"] for device in devices.values()}
    if len(kinds) != 1 or len(bodies) != 1:
        raise ArrayError(f"{design.path} [array.{array.name}]: units of one kind on one body net, "
                         f"not {sorted(kinds)} on {sorted(bodies)}")
    body = bodies.pop()
    placed = Array(array.name, kinds.pop(), body)

    # UNITS IN PATTERN ORDER
    queues = {}
    for letter, device in devices.items():
        fingers = instances_of(device)
        if device.name in array.split:
            queues[letter] = [[number] for finger in fingers for number in finger]
        else:
            queues[letter] = fingers
    for text in array.rows:
        units = [_unit(letter, devices[letter], queues[letter].pop(0)) for letter in text]
        units = [_dummy(units[0], body), *units, _dummy(units[-1], body)]
        x = 0
        for unit in units:
            unit.x = x
            x += unit.extent + UNIT_GAP
        placed.rows.append(Row(units))
    return placed


# DRAWING
def draw_row(canvas, array, row, top):
    """Every unit of the row with its diffusion top at top, and one implant and thick-oxide cover for the row."""
    row.top = top
    for unit in row.units:
        terminals = [column.net for column in unit.columns]
        unit.mos = p.mos(canvas, array.kind, unit.x, top - unit.width, unit.width, unit.length, terminals)

    # The units stand closer than the implant spacing rules allow, so one shape covers the row.
    diffs, outline = db.Box(), db.Box()
    for unit in row.units:
        diffs += unit.mos.diff
        outline += unit.mos.outline
    canvas.box("psdm" if array.kind == "p" else "nsdm", p.grown(diffs, r.IMPLANT_OVER_DIFF))
    if array.kind == "n":
        canvas.box("hvntm", p.grown(diffs, r.HVNTM_OVER_DIFF))
    canvas.box("hvi", p.grown(outline, r.HVI_OVER_DIFF))
    row.outline = outline
    return row


def column_pins(row):
    """Source, drain and inner columns of a drawn row as pins on the top edge of the channel below it."""
    pins = []
    for unit in row.units:
        for index, column in enumerate(unit.columns):
            if column.owner or unit.letter == "":
                strip = unit.mos.columns[index][1]
                pins.append(Pin(column.net, strip.center().x, "top", strip.bottom, column.owner))
    return pins


def gate_pins(row, above):
    """Gate bars of a drawn row as pins on the bottom edge of the channel above it, each placed clear of the
    pins that enter that channel from above on other nets (above: pins or x of the row or ring over it)."""
    pins = []
    for unit in row.units:
        left, right = unit.gate_span()
        y = unit.mos.gate_bar.top
        x = clear_x(unit.gate.net, left, right, above)
        pins.append(Pin(unit.gate.net, x, "bottom", y, unit.gate.owner))
    return pins


def clear_x(net, left, right, above, pitch=None):
    """The x in [left, right], nearest the middle, that keeps the least pin pitch from every pin on another net."""
    pitch = pitch or channel.PIN_PITCH
    middle = r.snap((left + right) // 2)
    others = [pin.x for pin in above if pin.net != net]
    first = -(-left // r.GRID) * r.GRID
    candidates = sorted(range(first, right + 1, r.GRID), key=lambda x: (abs(x - middle), x))
    for x in candidates:
        if all(abs(x - other) >= pitch for other in others):
            return x
    raise ArrayError(f"no room on the gate bar between {left} and {right} nm for a {net} stub")


# A STACK OF ROWS AND CHANNELS
class Stack:
    """An array's rows, a channel above every row and one below the last, inside a ring on the body net.

    Channel 0 lies under the ring's top side and takes the first row's gates; channel k takes row k-1's source and
    drain columns from above and row k's gates from below; the last channel lies over the ring's bottom side."""

    def __init__(self, array, x):
        self.array = array
        for row in array.rows:
            for unit in row.units:
                unit.x += x
        self.left = x
        self.right = array.width
        self.names = [f"{array.name}_{index}" for index in range(len(array.rows) + 1)]

        # Rows drawn once at y = 0 in a scratch layout give every pin's x before any height is known.
        canvas = p.scratch()
        for row in array.rows:
            draw_row(canvas, array, row, 0)

    def pins(self, ring_top, ring_bottom):
        """{channel name: pins}; ring_top and ring_bottom are the y of the ring's met1 centre lines."""
        found = {name: [] for name in self.names}
        rows = self.array.rows
        for index, name in enumerate(self.names):
            above = column_pins(rows[index - 1]) if index else []
            below = gate_pins(rows[index], above) if index < len(rows) else []
            found[name] = above + below
        body = self.array.body
        for name, y, edge in ((self.names[0], ring_top, "top"), (self.names[-1], ring_bottom, "bottom")):
            same = [pin.x for pin in found[name] if pin.net == body]
            if not same:
                raise ArrayError(f"[array.{self.array.name}]: no {body} pin in channel {name} for the ring to join")
            found[name].append(Pin(body, same[0], edge, y))
        return found

    def place(self, canvas, plan, bottom):
        """Draws the rows over bottom with each channel as tall as the plan needs; returns the content box and
        {channel: (bottom, top)}."""
        channels = [plan.height(name) for name in self.names]
        rows = self.array.rows
        y = bottom + channels[-1]
        bounds = {self.names[-1]: (bottom, y)}
        for index in range(len(rows) - 1, -1, -1):
            top = y + p.ENDCAP + max(unit.width for unit in rows[index].units)
            draw_row(canvas, self.array, rows[index], top)
            y = rows[index].outline.top
            bounds[self.names[index]] = (y, y + channels[index])
            y += channels[index]
        return db.Box(self.left, bottom, self.right, y), bounds
