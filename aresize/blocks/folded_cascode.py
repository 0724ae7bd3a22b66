import bisect
import cmath
import dataclasses
import functools
import itertools
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy.optimize import brentq

from aresize import benches, corners, design as design_file, fit as body_fit, predict, sizing, spice, tables
from aresize.blocks import follower, opamp
from aresize.layout import arrays as layout_arrays, channel, primitives, rules as r
from aresize.errors import BlockError
from aresize.views import lef, symbol

NAME = "folded_cascode"
CELLS = ("folded_cascode",)
LIMITS = Path("signoff/folded_cascode.limits.toml")
ROWS = Path("signoff/folded_cascode.toml")

# PORTS: LEF DIRECTION AND USE, DATASHEET DIRECTION AND FUNCTION
PORTS = {
    "inp": ("INPUT", "SIGNAL", "input", "non-inverting input, gate of M1 on the mirror's diode side"),
    "inn": ("INPUT", "SIGNAL", "input", "inverting input, gate of M2, tied to the follower's out in the buffer"),
    "out": ("OUTPUT", "SIGNAL", "output", "drains of M6 and M8 and the top plate of Cout, to the follower's in"),
    "bp": ("INPUT", "SIGNAL", "input", "1 uA reference current out of the PMOS bias diode Mref"),
    "vdd": ("INOUT", "POWER", "supply", "PMOS sources and their n-well"),
    "vss": ("INOUT", "GROUND", "ground", "NMOS sources, substrate and the bottom plate of Cout"),
}


class FoldedCascodeError(BlockError):
    pass


# BENCH CONDITIONS
def bench(design):
    """The bench conditions in the design file's [bench] table."""
    return opamp.bench(design, FoldedCascodeError)


def load_of(design, root="."):
    """The follower's design file that [bench] load names, relative to the project's root."""
    return opamp.load_of(design, root, FoldedCascodeError)


# BENCH DECKS
BENCH_DECKS = ("folded_cascode/loop.sp", "folded_cascode/offset.sp", "folded_cascode/range.sp",
               "folded_cascode/startup.sp")


def bench_values(root):
    """The conditions that the bench templates name, from the op-amp's design file and its load's."""
    path = Path("designs") / f"{NAME}.toml"
    design = design_file.load(Path(root) / path)
    conditions = bench(design)
    load = follower.bench(load_of(design, root))
    values = {"inp": f"{conditions.inp:g}", "iref": benches.spice_number(conditions.iref),
              "load_iref": benches.spice_number(load.iref), "cload": benches.spice_number(conditions.cload)}
    return values, [path.as_posix(), conditions.load.as_posix()]


# HAND-OVER VIEWS
def views(cells_folder, lef_folder, gds_folder):
    """{path: text} of the op-amp's symbol and LEF, both built before either is written."""
    design = design_file.load(Path("designs") / f"{NAME}.toml")
    directions = {port: PORTS[port][:2] for port in design.ports}
    return {Path(cells_folder) / f"{NAME}.sym": symbol.symbol_text(Path("cells") / f"{NAME}.spice", NAME, directions),
            Path(lef_folder) / f"{NAME}.lef": lef.lef_text(Path(gds_folder) / f"{NAME}.gds", NAME, design.ports,
                                                          directions)}


# DATASHEET
# HELD names the nodes that the pole deck holds, so the sentence on where the figures hold has a name of its own
DATASHEET_HELD = ("They hold on the netlist that signoff extracts from the drawn cell with wire resistance (the rc "
                  "extraction), with the follower's schematic as the load, at every corner of the specification at "
                  "its own supply, with the supply current also at 3.6 V.")
STRETCH_NOTE = "Stretch rows gate nothing in signoff. The area is the only one (Layout, below)."
PREDICTIONS_NOTE = ("aresize predicts loop gain, unity-gain frequency, phase margin and supply current, and the poles "
                    "at f1, f2 and d1, from its own tables, and compares them with ngspice "
                    "(doc/predictions_folded_cascode.md).")
REVISIONS = [
    "First release, sized by `aresize size folded_cascode`, laid out whole and signed off on its rc extraction.",
]
LOOP_PLOT = Path("doc/datasheet_folded_cascode_loop.png")
LOOP_NETLIST = "extracted"
LEF = Path("lef/folded_cascode.lef")
AREA_TOLERANCE = 1e-4               # of the LEF's size against signoff's area, both the bounding box


def _units(device):
    series = f", {device.series} in series," if device.series > 1 else ""
    return f"{device.count} x {device.width:g}/{device.length:g} um{series}"


def datasheet_intro(design):
    devices, conditions = design.devices, bench(design)
    unit = conditions.iref / devices["mref"].count
    tail = unit * devices["m0"].count
    stack = unit * devices["mfeed"].count
    sink = stack * devices["m3"].count / devices["mbn"].count
    vcp = stack * devices["msink"].count / devices["mbn"].count
    cout = devices["cout"]
    return [
        f"The {design.cell} is a folded-cascode op-amp on the 5 V devices for 3.0 to 3.6 V, which drives the follower "
        f"as a unity-gain buffer. Its PMOS input pair (M1 and M2, {_units(devices['m1'])} each, in one n-well on the "
        f"tail) folds into the NMOS sinks M3 and M4 ({_units(devices['m3'])} each) under the NMOS cascodes M5 and M6 "
        f"({_units(devices['m5'])} each). A wide-swing PMOS cascode mirror loads them, with the sources M9 and M10 "
        f"({_units(devices['m9'])} each) gated from d1 and the cascodes M7 and M8 ({_units(devices['m7'])} each) from "
        f"vcp. Cout, a {cout.width:g} x {cout.length:g} um MIM capacitor from out to vss, sets the dominant pole.",
        "",
        f"The bias diode Mref of {devices['mref'].count} PMOS units takes {conditions.iref * 1e6:g} uA out of bp. The "
        f"tail carries {tail * 1e6:g} uA, each sink {sink * 1e6:g} uA and each output branch "
        f"{(sink - tail / 2) * 1e6:g} uA. The vcn and vcp bias stacks take {stack * 1e6:g} and {vcp * 1e6:g} uA.",
    ]


def datasheet_notes():
    return ["The rows dc_gain_high_supply and gain_high_output_high_supply are our own. Impact ionisation in the PMOS "
            "cascodes rises with the supply when cold, and the table's gain rows, judged at each corner's own supply, "
            "leave 3.6 V out.", ""]


def _lef_size(path):
    try:
        found = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", Path(path).read_text(), re.MULTILINE)
    except FileNotFoundError:
        raise FoldedCascodeError(f"{path} not found; write it with 'aresize views {NAME}'") from None
    if not found:
        raise FoldedCascodeError(f"{path}: no SIZE statement")
    return tuple(float(value) for value in found.groups())


def datasheet_layout(report, lef_path=LEF, limits_path=LIMITS):
    """The drawn size from the LEF, checked against the area that the sign-off run measured."""
    figures = report.get("figures", {})
    area, wiring = figures.get(f"{NAME}.area_um2"), figures.get(f"{NAME}.wiring_fF")
    if not isinstance(area, (int, float)) or not isinstance(wiring, (int, float)):
        raise FoldedCascodeError(f"the sign-off report gives no {NAME}.area_um2 or {NAME}.wiring_fF")
    width, height = _lef_size(lef_path)
    if abs(width * height - area) > AREA_TOLERANCE * area:
        raise FoldedCascodeError(f"{lef_path} is {width:g} x {height:g} um against {area:.1f} um^2 in the sign-off "
                                 f"run; rerun 'aresize views {NAME}'")
    limit = {spec["name"]: spec.get("max") for spec in _limits(limits_path)}.get("area")
    if not isinstance(limit, (int, float)):
        raise FoldedCascodeError(f"{limits_path} has no row area with a max")

    design = design_file.load(Path("designs") / f"{NAME}.toml")
    gates = sum(device.count * device.series * device.width * device.length for device in design.devices.values()
                if device.kind in ("nmos", "pmos"))
    cout = design.devices["cout"]
    return [f"The drawn cell measures {width:g} x {height:g} um, the size of its LEF abstract "
            f"({Path(lef_path).as_posix()}), so it {'misses' if area > limit else 'meets'} the stretch row area. The "
            f"gates take {gates:g} um^2 and Cout {cout.width * cout.length:g} um^2, and the rest goes to the dummies, "
            "the gaps between units, the routing channels and the guard rings. The LEF's pins lie on the ports' met1, "
            "met2 and met3, Cout's met4 strap is an obstruction, and each pin carries the gate and diffusion area that "
            f"it reaches. The extracted netlist holds {wiring:.1f} fF of wiring capacitance."]


def _limits(path):
    try:
        return tomllib.loads(Path(path).read_text()).get("spec", [])
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise FoldedCascodeError(f"{path}: not a readable limits file ({error})") from None


# SIMULATION
DECKS = {"loop": Path("benches/folded_cascode/loop.sp"), "offset": Path("benches/folded_cascode/offset.sp"),
         "range": Path("benches/folded_cascode/range.sp"), "startup": Path("benches/folded_cascode/startup.sp")}
FIGURES = {"loop": ("gain_db", "dc_phase_deg", "ugb_khz", "pm_deg", "idd_ua"), "offset": ("offset_mv",),
           "range": ("range_low", "range_high", "out_high", "worst_inside_mv", "gaps"),
           "startup": ("worst_mv", "idd_na", "settle_us", "settle_vdd")}


def simulate(bench_name, corner, vdd, netlists, folder, root=".", text=None, executable=None):
    """The figures that one run of a bench prints; a run off the rails, or a loop gain that crosses 0 dB other
    than once, is void. text stands in for the committed deck."""
    if bench_name not in DECKS:
        raise FoldedCascodeError(f"no bench '{bench_name}' (known: {', '.join(DECKS)})")
    if text is None:
        path = Path(root) / DECKS[bench_name]
        if not path.exists():
            raise FoldedCascodeError(f"bench {path} not found; run `aresize benches {NAME}`")
        text = path.read_text()
    log = spice.run(opamp.deck_text(text, corner, vdd, corners.library(), netlists), folder, bench_name, executable,
                    raw_file=False)
    opamp.check_run(folder, log, FoldedCascodeError, loop_gain=bench_name == "loop")
    return opamp.printed(log, FIGURES[bench_name], FoldedCascodeError)


# RELATIONS
# Every transistor as the circuit wires it: kind, then drain, gate, source and body
CIRCUIT = {
    "m0": ("pmos", "tail", "bp", "vdd", "vdd"),
    "m1": ("pmos", "f1", "inp", "tail", "tail"),
    "m2": ("pmos", "f2", "inn", "tail", "tail"),
    "m3": ("nmos", "f1", "bn", "vss", "vss"),
    "m4": ("nmos", "f2", "bn", "vss", "vss"),
    "m5": ("nmos", "d1", "vcn", "f1", "vss"),
    "m6": ("nmos", "out", "vcn", "f2", "vss"),
    "m7": ("pmos", "d1", "vcp", "p1", "vdd"),
    "m8": ("pmos", "out", "vcp", "p2", "vdd"),
    "m9": ("pmos", "p1", "d1", "vdd", "vdd"),
    "m10": ("pmos", "p2", "d1", "vdd", "vdd"),
    "mref": ("pmos", "bp", "bp", "vdd", "vdd"),
    "mfeed": ("pmos", "vcn", "bp", "vdd", "vdd"),
    "mcn": ("nmos", "vcn", "vcn", "bn", "vss"),
    "mbn": ("nmos", "bn", "bn", "vss", "vss"),
    "msink": ("nmos", "vcp", "bn", "vss", "vss"),
    "mcp": ("pmos", "vcp", "vcp", "vdd", "vdd"),
}
BIAS = ("mref", "mfeed", "mcn", "mbn", "msink", "mcp")
CAPACITOR = ("cout", "out", "vss")
NETS = ("tail", "f1", "f2", "d1", "p1", "p2", "vcn", "bn", "vcp")
TOLERANCE = 1e-7                    # V, of every node the solver finds
DRAIN_SHARE = 0.4                   # of the channel charge, the kit's xpart = 0 (40/60 partition)
FAR = 50.0                          # log-current residual that stands for a side with no solution


def check_design(design, nfet, pfet):
    """Every device of the circuit, wired as the relations assume, at the tables' width and one of their lengths."""
    for name in design.devices:
        if name not in CIRCUIT and name != CAPACITOR[0]:
            raise FoldedCascodeError(f"{design.path}: [device.{name}] is no part of the circuit that the relations "
                                     "model")
    for name, (kind, *nets) in CIRCUIT.items():
        device = design.devices.get(name)
        if device is None:
            raise FoldedCascodeError(f"{design.path}: no [device.{name}], which the relations need")
        if device.kind != kind:
            raise FoldedCascodeError(f"[device.{name}]: a {device.kind}, where the circuit has a {kind}")
        found = tuple(device.nets[terminal] for terminal in design_file.TERMINALS)
        if found != tuple(nets):
            raise FoldedCascodeError(f"[device.{name}]: drain, gate, source and body on {', '.join(found)}, where "
                                     f"the relations assume {', '.join(nets)}")
        table = pfet if kind == "pmos" else nfet
        if abs(device.width - table.width) > 1e-9:
            raise FoldedCascodeError(f"[device.{name}]: width {device.width:g} um differs from the tables' "
                                     f"{table.width:g} um, and the kit bins W")
        if not any(abs(device.length - length) < 1e-9 for length in table.axes["length"]):
            raise FoldedCascodeError(f"[device.{name}]: L = {device.length:g} um is not one of the tables' lengths")
    name, top, bottom = CAPACITOR
    device = design.devices.get(name)
    if device is None or device.kind != "capacitor":
        raise FoldedCascodeError(f"{design.path}: no MIM capacitor [device.{name}], which sets the dominant pole")
    if {device.nets["c0"], device.nets["c1"]} != {top, bottom}:
        raise FoldedCascodeError(f"[device.{name}]: on {device.nets['c0']} and {device.nets['c1']}, where the "
                                 f"relations assume {top} and {bottom}")


def _root(function, low, high, what):
    """The root of a function that changes sign once between low and high."""
    try:
        return brentq(function, low, high, xtol=TOLERANCE)
    except ValueError:
        raise FoldedCascodeError(f"no operating point: {what}") from None


def _near(function, guess, step, low, high, xtol=TOLERANCE):
    """brentq on a bracket grown about a guess, which the last solve of the same node gives; the whole range
    where there is no guess."""
    if guess is None or not low < guess < high:
        return brentq(function, low, high, xtol=xtol)
    start, end = max(low, guess - step), min(high, guess + step)
    while True:
        if function(start) * function(end) <= 0:
            return brentq(function, start, end, xtol=xtol)
        if start == low and end == high:
            raise ValueError("no change of sign")
        step *= 8
        start, end = max(low, guess - step), min(high, guess + step)


def _log_ratio(current, wanted):
    return math.log(max(current, tables.FLOOR) / wanted)


@dataclass(frozen=True)
class Unit:
    """One unit's small-signal figures, for one finger."""
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gmb: float
    gds: float                      # channel only
    gsub: float                     # slope of isub, from the drain to the body
    vdsat: float
    cgg: float
    cgs: float
    cgd: float


@dataclass
class Point:
    """A device at its bias point as magnitudes, its figures for all fingers, with a stack's taken whole."""
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gmb: float
    gds: float                      # at the drain with the source held, less the top unit's isub slope
    gsub: float                     # the top unit's isub slope, which leaves the drain for the body
    vdsat: float                    # VDS at the edge of saturation: lower units' VDS and the top unit's vdsat
    cgg: float
    cgs: float                      # the bottom unit's, at the source
    cgd: float                      # the top unit's, at the drain
    ports: tuple = (0.0, 0.0, 0.0, 0.0)   # drain and source currents against drain and source voltages
    units: list = field(default_factory=list)  # from the drain down, as the netlist numbers them
    fingers: int = 1

    @property
    def gout(self):
        return self.gds + self.gsub

    # The tables hold the gate's row of the charge matrix only. The drain's and source's own rows are taken from
    # cgs by the 40/60 partition of the channel charge in saturation, which ngspice's BSIM4 matrix follows to
    # within 8% for every device of the signal path at tt.
    @property
    def cdg(self):
        """Magnitude of dQd/dVg, which takes a right-half-plane zero's worth of current from gm."""
        return DRAIN_SHARE * self.units[0].cgs * self.fingers

    @property
    def css(self):
        """dQs/dVs of the bottom unit: the source's share of the channel charge, moved n times by VS."""
        bottom = self.units[-1]
        return (1 - DRAIN_SHARE) * (1 + bottom.gmb / bottom.gm) * bottom.cgs * self.fingers

    @property
    def cdd(self):
        """dQd/dVd, the overlap alone in saturation."""
        return self.cgd

    def output_conductance(self, source_conductance):
        """At the drain, gate and body held, with the source on a conductance to AC ground."""
        drain_drain, drain_source, source_drain, source_source = self.ports
        if math.isinf(source_conductance):
            return drain_drain
        return drain_drain + drain_source * source_drain / (source_conductance - source_source)

    def source_conductance(self):
        """Into the source, gate, body and drain held."""
        return -self.ports[3]


class Stack:
    """One transistor as fingers of units in series, in its own frame: NMOS voltages from vss up, PMOS from vdd
    down, with the body on the rail or on the stack's source."""

    def __init__(self, device, table, body_on_source):
        self.device, self.table = device, table
        self.length, self.fingers, self.series = device.length, device.count, device.series
        self.body_on_source = body_on_source
        self.step = float(table.axes["vds"][1])
        self.limits = {axis: float(table.axes[axis][-1]) for axis in ("vgs", "vds", "vsb")}
        self._memo = {}
        self.guess = None               # log of the last finger current that current() found
        self.source_guess = None        # the last source voltage that source_for() found

    def forget(self):
        self._memo.clear()
        self.guess = self.source_guess = None

    # UNIT CURRENT
    def _triode(self, vgs, vsb):
        """The current at the table's first VDS step and the ratio of gds there to gds at VDS = 0."""
        key = ("triode", vgs, vsb)
        if key not in self._memo:
            top = self.table.value("id", self.length, vgs, self.step, vsb)
            ratio = (self.table.value("gds", self.length, vgs, self.step, vsb)
                     / self.table.value("gds", self.length, vgs, 0.0, vsb))
            self._memo[key] = (top, ratio)
        return self._memo[key]

    def unit(self, vgs, vds, vsb):
        """One unit's current, held inside the table while a solver searches.

        The table holds id = 0 at VDS = 0 and interpolates its logarithm, which is useless below the first VDS
        step, where the lower units of a stack sit. There gds is taken as exponential in VDS between its two
        grid values and integrated, scaled to the current at the step (within 0.5% of ngspice at 55 to 90 mV).
        """
        vgs = min(max(vgs, 0.0), self.limits["vgs"])
        vsb = min(max(vsb, 0.0), self.limits["vsb"])
        if vds <= 0:
            return 0.0
        if vds >= self.step:
            return self.table.value("id", self.length, vgs, min(vds, self.limits["vds"]), vsb)
        top, ratio = self._triode(vgs, vsb)
        share = vds / self.step
        if abs(ratio - 1) < 1e-9:
            return top * share
        return top * (ratio ** share - 1) / (ratio - 1)

    def unit_vds(self, current, vgs, vsb, limit):
        """The VDS at which one unit carries the current, or None where it cannot below limit."""
        vgs = min(max(vgs, 0.0), self.limits["vgs"])
        vsb = min(max(vsb, 0.0), self.limits["vsb"])
        top, ratio = self._triode(vgs, vsb)
        if current < top:
            if abs(ratio - 1) < 1e-9:
                found = current / top * self.step
            else:
                found = math.log(1 + current * (ratio - 1) / top) / math.log(ratio) * self.step
            return found if found <= limit else None
        limit = min(limit, self.limits["vds"])
        if limit <= self.step or self.unit(vgs, limit, vsb) < current:
            return None
        return brentq(lambda vds: _log_ratio(self.unit(vgs, vds, vsb), current), self.step, limit, xtol=TOLERANCE)

    # STACK
    def _body(self, source):
        return source if self.body_on_source else 0.0

    def walk(self, current, gate, source, drain):
        """Inner nodes from the source up that carry a finger's current through all but the top unit."""
        body, nodes = self._body(source), [source]
        for _ in range(self.series - 1):
            below = nodes[-1]
            vds = self.unit_vds(current, gate - below, below - body, drain - below)
            if vds is None:
                return None
            nodes.append(below + vds)
        return nodes

    def current(self, gate, source, drain):
        """(current of all fingers, nodes from the source to the drain) with the drain at a given voltage."""
        body = self._body(source)
        if drain <= source:
            return 0.0, [source] * self.series + [drain]
        if self.series == 1:
            return self.fingers * self.unit(gate - source, drain - source, source - body), [source, drain]

        def error(log_current):
            wanted = math.exp(log_current)
            nodes = self.walk(wanted, gate, source, drain)
            if nodes is None:
                return -FAR
            below = nodes[-1]
            return _log_ratio(self.unit(gate - below, drain - below, below - body), wanted)

        most = self.unit(gate - source, drain - source, source - body)
        if most <= 10 * tables.FLOOR:
            return 0.0, [source] * self.series + [drain]
        low, high = math.log(most) - 40, math.log(most)
        if error(low) < 0:
            return 0.0, [source] * self.series + [drain]
        self.guess = _near(error, self.guess, 0.01, low, high, xtol=1e-9)
        found = math.exp(self.guess)
        return self.fingers * found, self.walk(found, gate, source, drain) + [drain]

    def diode(self, current, source):
        """The gate and drain voltage, tied, at which all fingers carry the current, and the nodes."""
        body = self._body(source)
        share = current / self.fingers

        def error(drain):
            nodes = self.walk(share, drain, source, drain)
            if nodes is None:
                return -FAR
            below = nodes[-1]
            return _log_ratio(self.unit(drain - below, drain - below, below - body), share)

        top = source + self.limits["vgs"]
        drain = _root(error, source + 1e-3, top, f"[device.{self.device.name}] carries {current * 1e9:.1f} nA "
                                                 f"as a diode nowhere in the table")
        return drain, self.walk(share, drain, source, drain) + [drain]

    def source_for(self, current, gate, drain, low, high):
        """The source voltage at which the stack carries the current; None where it cannot even at low, high where
        it carries more even there."""
        def error(source):
            return _log_ratio(self.current(gate, source, drain)[0], current)
        try:
            self.source_guess = _near(error, self.source_guess, 0.002, low, high)
        except ValueError:
            return None if error(low) < 0 else high
        return self.source_guess

    def gate_for(self, current, source, drain):
        """The gate voltage at which the stack carries the current."""
        def error(gate):
            return _log_ratio(self.current(gate, source, drain)[0], current)
        return _root(error, source, source + self.limits["vgs"],
                     f"[device.{self.device.name}] carries {current * 1e9:.1f} nA at no VGS in the table")

    # SMALL SIGNAL
    def gds(self, vgs, vds, vsb):
        """gds between the table's VDS points as a decaying exponential over a floor, through the three grid values
        around it, where they fall that way; the table's own value elsewhere.

        Near the edge of saturation gds falls by a decade in 0.1 V onto the channel-length floor, and the table's
        log-linear interpolation of that sum reads 13% high at VSD 0.28 V (M10 at ss -40 C against ngspice).
        """
        table, length = self.table, self.length
        axis = table.axes["vds"]
        index = min(max(bisect.bisect_right(axis, vds) - 1, 0), len(axis) - 3)
        points = [float(axis[index + offset]) for offset in range(3)]
        first, second, third = (table.value("gds", length, vgs, point, vsb) for point in points)
        if first > second > third and first - second > second - third > 0:
            floor = (first * third - second ** 2) / (first + third - 2 * second)
            if 0 <= floor < third:
                decay = (second - floor) / (first - floor)
                return floor + (first - floor) * decay ** ((vds - points[0]) / (points[1] - points[0]))
        return table.value("gds", length, vgs, vds, vsb)

    def _unit_point(self, vgs, vds, vsb):
        table, length = self.table, self.length
        linear = {quantity: table.value(quantity, length, vgs, vds, vsb)
                  for quantity in ("vdsat", "cgg", "cgs", "cgd")}
        if vds >= self.step:
            found = {quantity: table.value(quantity, length, vgs, vds, vsb) for quantity in ("id", "gm", "gmbs", "gds")}
            gsub = table.output_conductance(length, vgs, vds, vsb) - found["gds"]
            return Unit(vgs, vds, vsb, found["id"], found["gm"], found["gmbs"], self.gds(vgs, vds, vsb), gsub,
                        **linear)

        # Below the first step, from the unit's own current by differences
        step = 0.005
        current = self.unit(vgs, vds, vsb)
        top, ratio = self._triode(vgs, vsb)
        share = vds / self.step
        gds = (top * math.log(ratio) * ratio ** share / ((ratio - 1) * self.step) if abs(ratio - 1) > 1e-9
               else top / self.step)
        gm = (self.unit(vgs + step, vds, vsb) - self.unit(vgs - step, vds, vsb)) / (2 * step)
        low, high = max(vsb - step, 0.0), vsb + step
        gmb = -(self.unit(vgs, vds, high) - self.unit(vgs, vds, low)) / (high - low)
        return Unit(vgs, vds, vsb, current, gm, gmb, gds, 0.0, **linear)

    def point(self, gate, nodes):
        """The stack's Point from its gate and its nodes from the source to the drain."""
        source, drain = nodes[0], nodes[-1]
        body = self._body(source)
        units = [self._unit_point(gate - below, above - below, below - body) for below, above in zip(nodes, nodes[1:])]
        ports, gm, gmb = _stack_ports(units, self.body_on_source)
        scale = self.fingers
        top, bottom = units[-1], units[0]
        return Point(gate - source, drain - source, source - body, bottom.id * scale, gm * scale, gmb * scale,
                     (ports[0] - top.gsub) * scale, top.gsub * scale, nodes[-2] - source + top.vdsat,
                     sum(unit.cgg for unit in units) * scale, bottom.cgs * scale, top.cgd * scale,
                     tuple(value * scale for value in ports), list(reversed(units)), scale)


def _stack_ports(units, body_on_source):
    """Drain and source currents of units in series against their drain, source, gate and body voltages.

    Each unit's channel carries gm (vg - vs) + gmb (vb - vs) + gds (vd - vs) from its drain to its source, and its
    isub slope gsub (vd - vs) from its drain to the body, and KCL sets the inner nodes. Returns
    ((dId/dVd, dId/dVs, dIs/dVd, dIs/dVs), dId/dVg, dId/dVb), with Is the current out of the source.
    """
    count = len(units)

    def response(gate, body, source, drain):
        if body_on_source:
            body = source

        # Inner node k sits between unit k - 1 below and unit k above; the unit below loses its isub there
        matrix, vector = np.zeros((count - 1, count - 1)), np.zeros(count - 1)
        for node in range(1, count):
            row = node - 1
            below = units[node - 1]
            for index, sign, extra in ((node, 1.0, 0.0), (node - 1, -1.0, below.gsub)):
                unit = units[index]
                vector[row] -= sign * (unit.gm * gate + unit.gmb * body)
                for position, weight in ((index, -(unit.gm + unit.gmb + unit.gds + extra)),
                                         (index + 1, unit.gds + extra)):
                    if position == 0:
                        vector[row] -= sign * weight * source
                    elif position == count:
                        vector[row] -= sign * weight * drain
                    else:
                        matrix[row, position - 1] += sign * weight
        voltages = [source, *(np.linalg.solve(matrix, vector) if count > 1 else []), drain]

        def flow(index):
            unit, below, above = units[index], voltages[index], voltages[index + 1]
            return unit.gm * (gate - below) + unit.gmb * (body - below) + unit.gds * (above - below)

        top = units[-1]
        return flow(count - 1) + top.gsub * (drain - voltages[-2]), flow(0)

    drain_drain, source_drain = response(0.0, 0.0, 0.0, 1.0)
    drain_source, source_source = response(0.0, 0.0, 1.0, 0.0)
    gm = response(1.0, 0.0, 0.0, 0.0)[0]
    gmb = 0.0 if body_on_source else response(0.0, 1.0, 0.0, 0.0)[0]
    return (drain_drain, drain_source, source_drain, source_source), gm, gmb


# GATE-EDGE JUNCTIONS
# The kit's subcircuits draw no source or drain area (ad = as = pd = ps = 0), yet BSIM4 keeps the junction along
# the gate edge, Cjswg W (1 + V/Pbswg)^-Mjswg. The tables hold no junction capacitance, so it is read from the kit.
FET_MODELS, FET_GLOBALS, _NUMBER = opamp.FET_MODELS, opamp.FET_GLOBALS, opamp.NUMBER


@dataclass(frozen=True)
class Junction:
    per_width: float                # F/um at zero bias, at the process corner
    potential: float                # V, Pbswg
    grading: float                  # Mjswg

    def capacitance(self, width, reverse):
        return width * self.per_width * (1 + max(reverse, 0.0) / self.potential) ** -self.grading


def _read(path):
    return opamp.kit_text(path, FoldedCascodeError)


@functools.lru_cache(maxsize=None)
def junctions(process, library=None):
    """{kind: Junction} of both 5 V devices at a process corner, every bin of a model checked to agree."""
    folder = Path(library or corners.library()).parent
    models, globals_ = _read(folder / FET_MODELS), _read(folder / FET_GLOBALS)
    parameters = _read(folder / "continuous" / f"parameters_fet_{process}.spice")
    found = {}
    for kind, device in (("nmos", tables.DEVICES["nfet"]), ("pmos", tables.DEVICES["pfet"])):
        instance = re.search(rf"^M{device}\s+d\s+g\s+s\s+b\s+(\S+)", models, re.MULTILINE)
        if instance is None:
            raise FoldedCascodeError(f"{folder / FET_MODELS}: no model line in the subcircuit {device}")
        cards = re.findall(rf"^\.model\s+{re.escape(instance.group(1))}\.\d+\s.*?(?=^\.model|\Z)", models,
                           re.MULTILINE | re.DOTALL)
        values = set()
        for card in cards:
            sidewall = re.search(rf"\bcjswgs\s*=\s*\{{({_NUMBER})\*(\w+)\}}", card)
            potential = re.search(rf"\bpbswgs\s*=\s*({_NUMBER})\s", card)
            grading = re.search(rf"\bmjswgs\s*=\s*({_NUMBER})\s", card)
            if not (sidewall and potential and grading):
                raise FoldedCascodeError(f"{folder / FET_MODELS}: a card of {instance.group(1)} lacks cjswgs, "
                                         "pbswgs or mjswgs in the form the relations read")
            values.add((float(sidewall.group(1)), sidewall.group(2), float(potential.group(1)),
                        float(grading.group(1))))
        if len(values) != 1:
            raise FoldedCascodeError(f"{folder / FET_MODELS}: the bins of {instance.group(1)} disagree on the "
                                     f"gate-edge junction ({len(values)} sets), or there are none")
        sidewall, switch, potential, grading = values.pop()

        # The switch divides the corner's parameter by its nominal value
        ratio = re.search(rf"\b{switch}\s*=\s*\{{(\w+)/({_NUMBER})\}}", globals_)
        if ratio is None:
            raise FoldedCascodeError(f"{folder / FET_GLOBALS}: no {switch} in the form {{parameter/nominal}}")
        corner = re.search(rf"^\.param\s+{ratio.group(1)}\s*=\s*\{{({_NUMBER})\+corner_factor\*({_NUMBER})\}}",
                           parameters, re.MULTILINE)
        if corner is None:
            raise FoldedCascodeError(f"parameters_fet_{process}.spice: no {ratio.group(1)} in the form "
                                     "{base+corner_factor*step}")
        scale = (float(corner.group(1)) + float(corner.group(2))) / float(ratio.group(2))
        found[kind] = Junction(sidewall * scale * 1e-6, potential, grading)
    return found


class Relations:
    """The op-amp with its follower load at one corner: operating point from the tables, then its figures."""

    def __init__(self, design, nfet, pfet, passives, load_design, load_fit, load_points=None, operating_points=None,
                 wiring=None):
        check_design(design, nfet, pfet)
        self.design, self.nfet, self.pfet, self.passives = design, nfet, pfet, passives
        self.wiring = dict(wiring or {})   # F of extracted wiring on out and the nodes of poles(), as if grounded
        self.load_points = {} if load_points is None else load_points
        self.operating_points = {} if operating_points is None else operating_points
        self.bench = bench(design)
        self.devices = design.devices
        self.junctions = junctions(corners.corner(nfet.corner).process)
        self.stacks = {name: Stack(self.devices[name], pfet if kind == "pmos" else nfet, body == source)
                       for name, (kind, _, _, source, body) in CIRCUIT.items()}
        self._guesses = {}
        # The follower drives this bench's load, not its own bench's
        load = follower.Follower.from_design(load_design, nfet, load_fit, follower.topology(load_design))
        self.load = dataclasses.replace(load, bench=dataclasses.replace(load.bench, cload=self.bench.cload))

    def _sizes(self, names):
        return tuple((name, self.devices[name].length, self.devices[name].count, self.devices[name].series)
                     for name in names)

    # FOLLOWER AS THE LOAD
    def follower_gate(self, vdd, level):
        """The follower's gate voltage that puts its out at level, kept per 0.1 mV of level."""
        level = round(level, 4)
        key = ("gate", vdd, level)
        if key not in self.load_points:
            if ("reference",) not in self.load_points:
                self.load_points[("reference",)] = self.load.reference_vgs()
            try:
                self.load_points[key] = self.load.solve_vin(level, vdd, self.load_points[("reference",)])
            except (ValueError, tables.TableError):
                raise FoldedCascodeError(f"the follower reaches out = {level:.3f} V at vdd = {vdd:g} V from no gate "
                                         "voltage in the table") from None
        return self.load_points[key]

    def buffer(self, vdd):
        """The follower at the gate voltage that puts its out at inp, which no size of the op-amp moves."""
        key = ("buffer", vdd, self.bench.inp, self.bench.cload)
        if key not in self.load_points:
            try:
                reference = self.load.reference_vgs()
                gate = self.load.solve_vin(self.bench.inp, vdd, reference)
                m1, _, _, _ = self.load.small_signal(gate, self.bench.inp, vdd, reference)
                figures = self.load.figures(vdd, vin=gate)
            except (ValueError, tables.TableError):
                raise FoldedCascodeError(f"the follower reaches out = {self.bench.inp:.3f} V at vdd = {vdd:g} V from "
                                         "no gate voltage in the table") from None
            self.load_points[key] = {"gate": gate, "m1": m1, "gain": figures["gain"], "bw_mhz": figures["bw_mhz"]}
        return self.load_points[key]

    # OPERATING POINT
    def operating_point(self, vdd):
        """({device: Point}, nodes), with the loop closed at DC so that the follower's out equals inp."""
        key = (vdd, self.bench.inp, self.bench.iref, self._sizes(CIRCUIT))
        if key not in self.operating_points:
            try:
                self.operating_points[key] = self._operating_point(vdd)
            except tables.TableError as error:
                raise FoldedCascodeError(f"no operating point at vdd = {vdd:g} V: {error}") from None
        return self.operating_points[key]

    def _bias(self, vdd):
        """bp, vcn, bn and vcp, kept per supply, reference and bias sizes."""
        key = ("bias", vdd, self.bench.iref, self._sizes(BIAS))
        if key in self.operating_points:
            return self.operating_points[key]
        self._forget()
        stacks = self.stacks
        mref, mfeed, mcn, mbn, msink, mcp = (stacks[name] for name in BIAS)

        # Reference diode, in the PMOS frame
        vsg, _ = mref.diode(self.bench.iref, 0.0)

        # vcn stack: Mfeed's copy runs down Mcn and Mbn
        def feed_error(bn):
            current = mbn.current(bn, 0.0, bn)[0]
            try:
                vcn = mcn.diode(current, bn)[0]
            except FoldedCascodeError:
                return -FAR
            if vcn >= vdd:
                return -FAR
            return _log_ratio(mfeed.current(vsg, 0.0, vdd - vcn)[0], current)

        bn = _root(feed_error, 0.05, min(vdd, mbn.limits["vgs"]) - 0.05,
                   f"Mfeed, Mcn and Mbn agree on no current at vdd = {vdd:g} V")
        current = mbn.current(bn, 0.0, bn)[0]
        vcn = mcn.diode(current, bn)[0]

        # vcp stack: Msink on bn into the Mcp diode
        def sink_error(vcp):
            return _log_ratio(msink.current(bn, 0.0, vcp)[0],
                              max(mcp.current(vdd - vcp, 0.0, vdd - vcp)[0], tables.FLOOR))

        vcp = _root(sink_error, 0.05, vdd - 0.05, f"Msink and Mcp agree on no current at vdd = {vdd:g} V")
        found = {"bp": vdd - vsg, "vcn": vcn, "bn": bn, "vcp": vcp}
        self.operating_points[key] = found
        return found

    def _branch(self, vdd, source_name, cascode_name, d1, drain, vcp):
        """A PMOS output branch: the source device on d1 and the cascode on vcp into drain. Returns its current and
        the node between them."""
        upper, lower = self.stacks[source_name], self.stacks[cascode_name]
        gate, cascode_gate, bottom = vdd - d1, vdd - vcp, vdd - drain

        def error(middle):
            above = upper.current(gate, 0.0, middle)[0]
            below = lower.current(cascode_gate, middle, bottom)[0]
            if below <= tables.FLOOR:
                return FAR
            return _log_ratio(above, below)

        if bottom <= 0:
            return 0.0, drain
        try:
            middle = _near(error, self._guesses.get(source_name), 0.002, 0.0, bottom)
        except ValueError:
            raise FoldedCascodeError(f"no operating point: {source_name.upper()} and {cascode_name.upper()} agree on "
                                     f"no current with d1 at {d1:.3f} V") from None
        self._guesses[source_name] = middle
        return upper.current(gate, 0.0, middle)[0], vdd - middle

    def _fold(self, current, cascode_name, sink_name, drain, bias):
        """The folding node under a cascode that carries the current, and the sink's current there."""
        cascode, sink = self.stacks[cascode_name], self.stacks[sink_name]
        high = min(bias["vcn"], drain, cascode.limits["vsb"])
        node = cascode.source_for(current, bias["vcn"], drain, 0.0, high)
        if node is None:
            return None, None
        return node, sink.current(bias["bn"], 0.0, node)[0]

    def _solve(self, vdd, bias, out, gate):
        """Every branch current and node for M9's and M10's gate at vdd - gate, with inp and out held."""
        inp, d1 = self.bench.inp, vdd - gate
        first, p1 = self._branch(vdd, "m9", "m7", d1, d1, bias["vcp"])
        second, p2 = self._branch(vdd, "m10", "m8", d1, out, bias["vcp"])
        f1, sink1 = self._fold(first, "m5", "m3", d1, bias)
        f2, sink2 = self._fold(second, "m6", "m4", out, bias)
        found = {"d1": d1, "p1": p1, "p2": p2, "f1": f1, "f2": f2, "branch1": first, "branch2": second}
        if f1 is None or f2 is None or sink1 <= first or sink2 <= second:
            return found, FAR
        pair1, pair2 = sink1 - first, sink2 - second

        # Tail from M1, in the PMOS frame, then what M0 gives there
        m1 = self.stacks["m1"]
        source = m1.source_for(pair1, vdd - inp, vdd - f1, 0.0, min(vdd - inp, vdd - f1))
        if source is None:
            return found, -FAR
        tail = vdd - source
        supplied = self.stacks["m0"].current(vdd - bias["bp"], 0.0, source)[0]
        found.update(tail=tail, pair1=pair1, pair2=pair2, tail_current=supplied)
        return found, _log_ratio(supplied, pair1 + pair2)

    def _forget(self):
        self._guesses = {}
        for stack in self.stacks.values():
            stack.forget()

    def _operating_point(self, vdd):
        inp = self.bench.inp
        bias = self._bias(vdd)
        out = self.buffer(vdd)["gate"]
        self._forget()

        # The loop sets M9's gate so that the tail source feeds both sides of the pair. It starts from M9 at the
        # sink's current less half the tail's, with 0.3 V across it.
        sink = self.stacks["m3"].current(bias["bn"], 0.0, 1.0)[0]
        supplied = self.stacks["m0"].current(vdd - bias["bp"], 0.0, 1.0)[0]
        try:
            guess = self.stacks["m9"].gate_for(sink - supplied / 2, 0.0, 0.3) if sink > supplied / 2 else None
        except FoldedCascodeError:
            guess = None
        try:
            gate = _near(lambda value: self._solve(vdd, bias, out, value)[1], guess, 0.01, 0.05, vdd - 0.05)
        except ValueError:
            raise FoldedCascodeError(f"no operating point: no gate voltage of M9 balances the tail at inp = {inp:g} V "
                                     f"and vdd = {vdd:g} V") from None
        found, _ = self._solve(vdd, bias, out, gate)
        if "tail" not in found:
            raise FoldedCascodeError(f"no operating point at inp = {inp:g} V and vdd = {vdd:g} V")
        tail, f1, f2, d1, p1, p2 = (found[name] for name in ("tail", "f1", "f2", "d1", "p1", "p2"))

        # inn from M2 at its side's current; its distance from inp is the systematic offset
        m2 = self.stacks["m2"]
        inn = vdd - m2.gate_for(found["pair2"], vdd - tail, vdd - f2)
        nodes = {"vdd": vdd, "inp": inp, "inn": inn, "out": out, "tail": tail, "f1": f1, "f2": f2, "d1": d1,
                 "p1": p1, "p2": p2, **bias}

        # Points, every stack's inner nodes solved again at its terminals
        points = {}
        for name, (kind, drain, gate_net, source, _) in CIRCUIT.items():
            stack = self.stacks[name]
            if kind == "pmos":
                frame = {net: vdd - value for net, value in nodes.items()}
            else:
                frame = nodes
            _, inner = stack.current(frame[gate_net], frame[source] if source not in ("vdd", "vss") else 0.0,
                                     frame[drain])
            points[name] = stack.point(frame[gate_net], inner)
        return points, nodes

    # FIGURES
    def offset_sigma_mv(self, vdd, avt):
        """Pelgrom estimate: the pair's threshold mismatch, the sinks' by gm3/gm1 and the mirror sources' by gm9/gm1."""
        points, _ = self.operating_point(vdd)

        def sigma(name):
            device = self.devices[name]
            return avt[device.kind] / math.sqrt(device.width * device.length * device.count * device.series)

        pair = points["m1"].gm
        terms = {"pair": sigma("m1"), "sinks": points["m3"].gm / pair * sigma("m3"),
                 "mirror": points["m9"].gm / pair * sigma("m9")}
        return math.sqrt(sum(2 * term ** 2 for term in terms.values())) * 1e3

    def offset_terms(self, vdd, avt):
        """Each side's input-referred sigma in mV, as offset_sigma_mv() sums them."""
        points, _ = self.operating_point(vdd)
        found = {}
        for label, name, scale in (("pair", "m1", 1.0), ("sinks", "m3", points["m3"].gm / points["m1"].gm),
                                   ("mirror", "m9", points["m9"].gm / points["m1"].gm)):
            device = self.devices[name]
            area = device.width * device.length * device.count * device.series
            found[label] = {"area_um2": area, "ratio": scale, "sigma_mv": avt[device.kind] / math.sqrt(area) * 1e3}
        return found

    def figures(self, vdd):
        """The figures that the rows name, with every term that goes into them."""
        points, nodes = self.operating_point(vdd)
        pair, sink, cascode, load, source = (points[name] for name in ("m2", "m4", "m6", "m8", "m10"))

        # FOLLOWER AS THE LOAD
        buffer = self.buffer(vdd)
        follower_m1, follower_gain = buffer["m1"], buffer["gain"]

        # OUTPUT RESISTANCE AND GAIN
        # out sits on M6 and M8, so the out side's devices set it; each cascode's isub leaves out for its body
        r_f2 = 1 / (pair.gout + sink.gout)
        r_p2 = 1 / source.gout
        r_n = 1 / cascode.output_conductance(1 / r_f2)
        r_p = 1 / load.output_conductance(1 / r_p2)
        r_out = r_n * r_p / (r_n + r_p)
        gm1 = pair.gm
        a0 = gm1 * r_out

        # OUTPUT NODE
        cout = self.passives.capacitance(self.devices["cout"].width, self.devices["cout"].length)
        c_drains = (cascode.cdd + self.junction(points, "m6", "drain") + load.cdd
                    + self.junction(points, "m8", "drain"))
        c_follower = follower_m1["cgd"] + (1 - follower_gain) * follower_m1["cgs"]
        c_wiring = self.wiring.get("out", 0.0)
        c_total = cout + c_drains + c_follower + c_wiring
        fu = gm1 / (2 * math.pi * c_total)
        p_out = 1 / (2 * math.pi * r_out * c_total)

        # NODES OFF THE MAIN PATH, ZEROS AND THE FOLLOWER
        poles, zeros = self.poles(points), self.zeros(points)
        p_follower = buffer["bw_mhz"] * 1e6

        def paths(frequency):
            """Half the signal reaches out through f2 and M6, half through f1, M5, d1, M10, p2 and M8."""
            def pole(node):
                return 1 / (1 + 1j * frequency / poles[node]["pole"])

            def zero(name):
                return 1 - 1j * frequency / zeros[name]["zero"]
            direct = pole("f2") * zero("m6")
            mirrored = pole("f1") * zero("m5") * pole("d1") * zero("m10") * pole("p2") * zero("m8")
            return zero("m2") * (direct + mirrored) / 2

        def loop(frequency):
            return (a0 * follower_gain / (1 + 1j * frequency / p_out) / (1 + 1j * frequency / p_follower)
                    * paths(frequency))

        crossing = _root(lambda frequency: math.log(abs(loop(frequency))), fu / 10, fu * 10,
                         "the loop gain crosses 0 dB nowhere within a decade of fu")
        lags = {"out": math.degrees(math.atan(crossing / p_out)),
                "follower": math.degrees(math.atan(crossing / p_follower)),
                "paths": -math.degrees(cmath.phase(paths(crossing)))}
        margin = 180 - sum(lags.values())

        # RANGES AT THIS BIAS
        vsg1 = nodes["tail"] - nodes["inp"]
        cm_high = vdd - points["m0"].vdsat - vsg1
        output_limit = vdd - points["m10"].vds - points["m8"].vdsat
        input_limit = self.follower_gate(vdd, cm_high)
        ranges = {"cm_high": cm_high, "out_high_output": output_limit, "out_high_input": input_limit,
                  "out_high": min(output_limit, input_limit)}

        current = sum(points[name].id for name in ("mref", "m0", "mfeed", "mcp", "m9", "m10"))
        return {
            "gain_db": 20 * math.log10(a0 * follower_gain),
            "a0_db": 20 * math.log10(a0),
            "follower_gain": follower_gain,
            "ugb_khz": crossing / 1e3,
            "fu_khz": fu / 1e3,
            "pm_deg": margin,
            "idd_ua": current * 1e6,
            "gm1_us": gm1 * 1e6,
            "r_f2_mohm": r_f2 / 1e6,
            "r_p2_mohm": r_p2 / 1e6,
            "r_n_gohm": r_n / 1e9,
            "r_p_gohm": r_p / 1e9,
            "r_out_gohm": r_out / 1e9,
            "cout_pf": cout * 1e12,
            "c_drains_ff": c_drains * 1e15,
            "c_follower_ff": c_follower * 1e15,
            "c_wiring_ff": c_wiring * 1e15,
            "c_total_pf": c_total * 1e12,
            "p_out_hz": p_out,
            "p_follower_mhz": p_follower / 1e6,
            "poles": poles,
            "zeros": zeros,
            "lags_deg": lags,
            "ranges": ranges,
            "nodes": nodes,
            "points": points,
        }

    def junction(self, points, name, terminal):
        """Gate-edge junction capacitance of a device's drain, or of its bottom unit's source, in F."""
        device, point = self.devices[name], points[name]
        reverse = point.vds + point.vsb if terminal == "drain" else point.vsb
        return self.junctions[device.kind].capacitance(device.width * device.count, reverse)

    def poles(self, points):
        """The devices' poles, each node's wiring added to its capacitance."""
        found = self.device_poles(points)
        for node, capacitance in self.wiring.items():
            if node in found and capacitance:
                total = found[node]["capacitance"] + capacitance
                found[node] = {**found[node], "capacitance": total,
                               "pole": found[node]["conductance"] / (2 * math.pi * total)}
        return found

    def device_poles(self, points):
        """{node: conductance, capacitance and pole in Hz} of the nodes off the main path.

        A folding node is the cascode's source, with the pair's and the sink's drains beside it. d1 is the gates of
        M9 and M10 on M9's gm, less M9's own drain charge, which returns to d1 through M7. p2 is M8's source."""
        def edge(name, terminal):
            return self.junction(points, name, terminal)

        found = {}
        for node, pair, sink, cascode in (("f1", "m1", "m3", "m5"), ("f2", "m2", "m4", "m6")):
            found[node] = (points[cascode].source_conductance() + points[pair].gout + points[sink].gout,
                           points[pair].cdd + edge(pair, "drain") + points[sink].cdd + edge(sink, "drain")
                           + points[cascode].css + edge(cascode, "source"))
        found["d1"] = (points["m9"].gm, points["m9"].cgg + points["m10"].cgg + points["m7"].cdd + edge("m7", "drain")
                       + points["m5"].cdd + edge("m5", "drain") - points["m9"].cdg)
        found["p2"] = (points["m8"].source_conductance() + points["m10"].gout,
                       points["m10"].cdd + edge("m10", "drain") + points["m8"].css + edge("m8", "source"))
        return {node: {"conductance": conductance, "capacitance": capacitance,
                       "pole": conductance / (2 * math.pi * capacitance)}
                for node, (conductance, capacitance) in found.items()}

    @staticmethod
    def zeros(points):
        """{device: gm, cdg and right-half-plane zero in Hz} of each device that carries the signal's current.

        A cascode driven at its source has the same zero, because its dQd/dVs is n times cdg as gm + gmb is n gm."""
        return {name: {"gm": points[name].gm, "cdg": points[name].cdg,
                       "zero": points[name].gm / (2 * math.pi * points[name].cdg)}
                for name in ("m2", "m5", "m6", "m10", "m8")}


def threshold_mismatch(library=None):
    """{kind: Pelgrom coefficient of the threshold, V um} of both 5 V devices, from the kit's mismatch parameters."""
    return opamp.threshold_mismatch(FoldedCascodeError, library)


def relations(design, tables_folder, corner_name, root=".", entry=None):
    """The relations of a design at one corner (opamp.relations), the passives at the corner's res and cap."""
    return opamp.relations(Relations, design, tables_folder, corner_name, root, entry, False, FoldedCascodeError)


# RELATIONS, EXPLAINED
def _row(name, point):
    return (f"| {name} | {point.vgs:.4f} | {point.vds:.4f} | {point.vsb:.4f} | {point.id * 1e9:.3f} | "
            f"{point.gm * 1e6:.4f} | {point.gmb * 1e6:.4f} | {point.gds * 1e9:.4f} | {point.gsub * 1e9:.4g} | "
            f"{point.vdsat * 1e3:.1f} | {point.cgg * 1e15:.3f} | {point.cgs * 1e15:.3f} | {point.cgd * 1e15:.4f} |")


def explain(design_path, tables_folder, corner_name, vdd, entry=None):
    """Every device's operating point and each figure with the terms that make it, as text."""
    design = design_file.load(design_path)
    relation = relations(design, tables_folder, corner_name, entry=entry)
    try:
        figures = relation.figures(vdd)
        offset = relation.offset_terms(vdd, threshold_mismatch())
    except (tables.TableError, FoldedCascodeError) as error:
        raise FoldedCascodeError(f"no operating point at vdd = {vdd:g} V at {corner_name}: {error}") from None
    points, nodes, ranges = figures["points"], figures["nodes"], figures["ranges"]
    poles, zeros, lags = figures["poles"], figures["zeros"], figures["lags_deg"]
    lines = [f"{design.cell} at {corner_name}, vdd = {vdd:g} V, from the tables in {Path(tables_folder).as_posix()}",
             "",
             "nodes (V): " + ", ".join(f"{name} {value:.4f}" for name, value in nodes.items()),
             "",
             "| device | VGS or VSG (V) | VDS or VSD (V) | VSB or VBS (V) | id (nA) | gm (uS) | gmb (uS) | gds (nS) | "
             "isub slope (nS) | vdsat (mV) | cgg (fF) | cgs (fF) | cgd (fF) |",
             "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for name, point in points.items():
        lines.append(_row(name, point))
        if len(point.units) > 1:
            fingers = point.fingers
            for index, unit in enumerate(point.units, 1):
                lines.append(_row(f"{name}.{index}", Point(unit.vgs, unit.vds, unit.vsb, unit.id * fingers,
                                                           unit.gm * fingers, unit.gmb * fingers,
                                                           unit.gds * fingers, unit.gsub * fingers, unit.vdsat,
                                                           unit.cgg * fingers, unit.cgs * fingers,
                                                           unit.cgd * fingers)))

    def junction(name, terminal):
        return relation.junction(points, name, terminal) * 1e15

    def node(label, conductance, terms):
        found = poles[label]
        sum_text = "".join(f"{' - ' if value < 0 else ' + '}{term} {abs(value):.3f}" for term, value in terms)
        return (f"{label}: G = {conductance} = {found['conductance'] * 1e6:.4f} uS, C = {sum_text[3:]} fF = "
                f"{found['capacitance'] * 1e15:.3f} fF, pole {found['pole'] / 1e6:.3f} MHz")

    def folding(label, pair, sink, cascode):
        return node(label, f"gm{cascode[1:]} + gmb{cascode[1:]} + gds{cascode[1:]} + gout{pair[1:]} + "
                           f"gout{sink[1:]}",
                    [(f"Cgd{pair[1:]}", points[pair].cdd * 1e15), (f"Cj{pair[1:]}", junction(pair, "drain")),
                     (f"Cgd{sink[1:]}", points[sink].cdd * 1e15), (f"Cj{sink[1:]}", junction(sink, "drain")),
                     (f"Css{cascode[1:]}", points[cascode].css * 1e15),
                     (f"Cj{cascode[1:]}", junction(cascode, "source"))])

    currents = " + ".join(f"{points[name].id * 1e9:.3f}" for name in ("mref", "m0", "mfeed", "mcp", "m9", "m10"))
    lines += [
        "",
        "gout = gds + isub slope; Css = 0.6 (1 + gmb/gm) Cgs and Cdg = 0.4 Cgs, the 40/60 partition of the channel "
        "charge; Cj, the gate-edge junction from the kit's model cards",
        f"Rf2 = 1 / (gout2 + gout4) = {figures['r_f2_mohm']:.4f} MOhm, Rp2 = 1 / gout10 = "
        f"{figures['r_p2_mohm']:.4f} MOhm",
        f"Rn = 1 / (gds6 / (1 + (gm6 + gmb6 + gds6) Rf2) + isub6) = {figures['r_n_gohm']:.4f} GOhm, "
        f"Rp = 1 / (gds8 / (1 + (gm8 + gmb8 + gds8) Rp2) + isub8) = {figures['r_p_gohm']:.4f} GOhm",
        f"A0 = gm2 x (Rn || Rp) = {figures['gm1_us']:.4f} uS x {figures['r_out_gohm']:.4f} GOhm = "
        f"{figures['a0_db']:.3f} dB",
        f"loop gain = A0 x follower gain {figures['follower_gain']:.5f} = {figures['gain_db']:.3f} dB",
        f"Cout total = Cout {figures['cout_pf'] * 1e3:.3f} + Cgd6, Cgd8 and their Cj {figures['c_drains_ff']:.3f} + "
        f"follower Cgd + (1 - Av) Cgs {figures['c_follower_ff']:.3f} = {figures['c_total_pf'] * 1e3:.3f} fF",
        f"fu = gm2 / (2 pi Cout total) = {figures['fu_khz']:.2f} kHz, output pole 1 / (2 pi (Rn || Rp) Cout total) = "
        f"{figures['p_out_hz']:.4f} Hz",
        folding("f1", "m1", "m3", "m5"),
        folding("f2", "m2", "m4", "m6"),
        node("d1", "gm9", [("Cgg9", points["m9"].cgg * 1e15), ("Cgg10", points["m10"].cgg * 1e15),
                           ("Cgd7", points["m7"].cdd * 1e15), ("Cj7", junction("m7", "drain")),
                           ("Cgd5", points["m5"].cdd * 1e15), ("Cj5", junction("m5", "drain")),
                           ("Cdg9", -points["m9"].cdg * 1e15)]),
        node("p2", "gm8 + gmb8 + gds8 + gout10",
             [("Cgd10", points["m10"].cdd * 1e15), ("Cj10", junction("m10", "drain")),
              ("Css8", points["m8"].css * 1e15), ("Cj8", junction("m8", "source"))]),
        "right-half-plane zeros gm / (2 pi Cdg): " + ", ".join(
            f"{name} {found['zero'] / 1e6:.3f} MHz" for name, found in zeros.items()),
        f"follower's pole {figures['p_follower_mhz']:.4f} MHz",
        "paths = (1 - s/z2) ((1 + s/pf2)^-1 (1 - s/z6) + (1 + s/pf1)^-1 (1 - s/z5) (1 + s/pd1)^-1 (1 - s/z10) "
        "(1 + s/pp2)^-1 (1 - s/z8)) / 2",
        f"unity-gain frequency {figures['ugb_khz']:.3f} kHz, where the lags are "
        + ", ".join(f"{name} {value:.3f}" for name, value in lags.items()) + " degrees",
        f"PM = 180 - sum of the lags = {figures['pm_deg']:.3f} degrees",
        f"Idd = Iref + I0 + Ifeed + Icp + I9 + I10 = {currents} nA = {figures['idd_ua']:.4f} uA",
        f"common mode up to vdd - Vsd0,sat - Vsg1 = {ranges['cm_high']:.4f} V; out up to the lower of "
        f"vdd - Vsd10 - Vsd8,sat = {ranges['out_high_output']:.4f} V and the follower's gate at that common mode "
        f"{ranges['out_high_input']:.4f} V: {ranges['out_high']:.4f} V",
        "offset sigma = sqrt(2 (pair^2 + (gm3/gm1 sink)^2 + (gm9/gm1 mirror)^2)) with "
        + ", ".join(f"{label} {term['sigma_mv']:.4f} mV on {term['area_um2']:g} um^2 x {term['ratio']:.4f}"
                    for label, term in offset.items())
        + f" = {relation.offset_sigma_mv(vdd, threshold_mismatch()):.4f} mV",
    ]
    return "\n".join(lines) + "\n"


# SIZING
# Every row is binding. Each margin is the tolerance to which `aresize predict folded_cascode` holds the figure to
# ngspice; the offset sigma, a first-order Pelgrom sum whose 40-sample measure scatters by about 11%, gets 25%.
TOLERANCES = {
    "gain_db": ("absolute", 1.5),
    "ugb_khz": ("relative", 0.10),
    "pm_deg": ("absolute", 5.0),
    "idd_ua": ("relative", 0.03),
    "pole_f1_mhz": ("relative", 0.20),
    "pole_f2_mhz": ("relative", 0.20),
    "pole_d1_mhz": ("relative", 0.20),
}
LOOP_FIGURES = ("gain_db", "ugb_khz", "pm_deg", "idd_ua")
MARGINS = opamp.margins(TOLERANCES, 0.25, LOOP_FIGURES)
FIGURES_OF_ROWS = {f"loop.{figure}": figure for figure in LOOP_FIGURES}
CONDITIONS = ("inp",)               # gain_high_output sets inp
ROW_ORDER = ("offset.offset_mv", "loop.pm_deg", "loop.ugb_khz", "loop.gain_db", "loop.idd_ua")
SIZING_BATCH = 128                  # candidates a process judges between looks for a pass, of 1296 in all

# CANDIDATES
# The sinks, their bias diode and the vcp stack's sink share one unit count in series, so that bn copies exactly;
# the mirror sources take units in series of their own. Every current source and bias unit is 4/8 um.
SOURCE_LENGTH = 8.0
REFERENCE_UNITS = (2, 4)            # of Mref, each copy one unit, so 0.5 or 0.25 uA a branch
PAIR_FINGERS = (2, 4, 8)
PAIR_LENGTHS = (2.0, 4.0)
SINK_SERIES = (1, 2, 3)
MIRROR_SERIES = (1, 2)
CASCODE_LENGTHS = (2.0, 4.0)
COUT_SIDES = (8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0, 22.0, 24.0)
VCP_SERIES = 4                      # Mcp, low W/L, so that M9 and M10 keep about 0.25 V
START = Path("tests/cases/folded_cascode_start.toml")


def first_corners(names):
    """Hot corners first, where the follower's pole and the folding poles cost the most margin."""
    return sorted(names, key=lambda name: 0 if name.endswith("_hot") or name.endswith("_hot_ll") else 1)


def candidate_design(reference_units, pair, sink_series, mirror_series, cascode_length, cout_side, width,
                     conditions=opamp.BENCH):
    pair_fingers, pair_length = pair
    sizes = {"m0": (SOURCE_LENGTH, 1, 1), "m1": (pair_length, pair_fingers, 1), "m2": (pair_length, pair_fingers, 1),
             "m3": (SOURCE_LENGTH, 1, sink_series), "m4": (SOURCE_LENGTH, 1, sink_series),
             "m5": (cascode_length, 1, 1), "m6": (cascode_length, 1, 1),
             "m7": (cascode_length, 1, 1), "m8": (cascode_length, 1, 1),
             "m9": (SOURCE_LENGTH, 1, mirror_series), "m10": (SOURCE_LENGTH, 1, mirror_series),
             "mref": (SOURCE_LENGTH, reference_units, 1), "mfeed": (SOURCE_LENGTH, 1, 1),
             "mcn": (SOURCE_LENGTH, 1, 1), "mbn": (SOURCE_LENGTH, 1, sink_series),
             "msink": (SOURCE_LENGTH, 1, sink_series), "mcp": (SOURCE_LENGTH, 1, VCP_SERIES)}
    devices = {}
    for name, (kind, drain, gate, source, body) in CIRCUIT.items():
        length, count, series = sizes[name]
        model = design_file.PMOS if kind == "pmos" else design_file.NMOS
        devices[name] = design_file.Device(name, model, width, length, count,
                                           {"drain": drain, "gate": gate, "source": source, "body": body},
                                           well="nwell" if kind == "pmos" else "substrate", series=series)
    name, top, bottom = CAPACITOR
    devices[name] = design_file.Device(name, design_file.MIM, cout_side, cout_side, 1, {"c0": top, "c1": bottom},
                                       well="")
    table = {"inp": conditions.inp, "iref": conditions.iref, "load": conditions.load.as_posix(),
             "cload": conditions.cload}
    return design_file.Design(NAME, tuple(PORTS), None, devices, Path(f"designs/{NAME}.toml"), NETS, table)


def conditions(root="."):
    """The bench conditions that sizing keeps: the design file's [bench] where it exists, else the defaults."""
    return opamp.kept_conditions(NAME, root, FoldedCascodeError)


def candidates(width, kept=None):
    kept = kept or conditions()
    return [candidate_design(*choice, width, kept)
            for choice in itertools.product(REFERENCE_UNITS, itertools.product(PAIR_FINGERS, PAIR_LENGTHS),
                                            SINK_SERIES, MIRROR_SERIES, CASCODE_LENGTHS, COUT_SIDES)]


class Model(opamp.Model):
    """The op-amp's relations at every corner that the sizer asks for, tables and load read once."""
    RELATIONS = Relations
    ERROR = FoldedCascodeError

    def value(self, design, corner, vdd, figure, conditions=None):
        unknown = set(conditions or {}) - set(CONDITIONS)
        if unknown:
            raise FoldedCascodeError(f"the sizer has no relation at {', '.join(sorted(unknown))}")
        return self.figures(design, corner, vdd, inp=(conditions or {}).get("inp"))[FIGURES_OF_ROWS[figure]]


# ARRAYS
# The pair is a cross-quad in two rows. The sinks and the mirror sources stand apart unit by unit in a common-centroid
# order, the bias stacks keep their series units on shared diffusion, and the vcp stack's units stand apart so that
# its row is no longer than the others.
def interleaved(first, second, count):
    """count units of each letter in the order ABBA ABBA ..., cut to 2 x count."""
    return ((first + second * 2 + first) * count)[:2 * count]


def cross_quad(first, second, count):
    """Two rows of count units, each letter count times: ABBA... over BAAB..."""
    top = ((first + second * 2 + first) * count)[:count]
    return top + design_file.ROW_BREAK + top.translate(str.maketrans(first + second, second + first))


def arrays(design):
    """{array: (pattern, {letter: device})} of the floorplan for the design's unit counts."""
    devices = design.devices
    units = {name: device.count * device.series for name, device in devices.items()}
    references = "P" * (devices["mref"].count // 2)
    bias = "F" + references + "T" + "P" * (devices["mref"].count - len(references))
    mirror = interleaved("K", "L", units["m9"])
    return {
        "pair": (cross_quad("A", "B", devices["m1"].count), {"A": "m1", "B": "m2"}),
        "nmos": (interleaved("A", "B", units["m3"]) + "/RS/CNE",
                 {"A": "m3", "B": "m4", "R": "mbn", "S": "msink", "C": "m5", "E": "m6", "N": "mcn"}),
        "pmos": (bias + "/G" + mirror + "H/" + "Q" * units["mcp"],
                 {"F": "mfeed", "P": "mref", "T": "m0", "G": "m7", "K": "m9", "L": "m10", "H": "m8", "Q": "mcp"}),
    }


def array_lines(design):
    lines = []
    for name, (pattern, letters) in arrays(design).items():
        lines += [f"[array.{name}]", f'pattern = "{pattern}"']
        lines += [f'{letter} = "{device}"' for letter, device in letters.items()] + [""]
    return lines


def design_text(design, evaluator):
    """The design file: sizes, bench conditions, the margins aimed at and the predicted figures at every point."""
    lines = opamp.design_lines(design, bench(design), ROWS) + array_lines(design)
    lines += ["[sizing]",
              'objective = "least area of gates and MIM that meets every binding row with its margin"',
              'rows = "the binding rows of signoff/folded_cascode.limits.toml at every corner, the supply current at '
              '3.0 and 3.6 V and the gain at inp = 1.4 V among them"',
              f"table_width = {evaluator.model.width:g}   # um, every finger and unit",
              f"area_um2 = {sizing.area(design):.4g}",
              "margins = { " + ", ".join(f'"{figure}" = {margin:g}' for figure, (_, margin) in MARGINS.items()) + " }",
              'why = "the tolerance to which aresize predict holds each figure to ngspice: 1.5 dB, 10%, 5 degrees '
              'and 3%; 25% on the Pelgrom offset sigma, whose 40-sample estimate scatters by about 11%"',
              ""]
    supplies = sorted({vdd for row in evaluator.rows for vdd in row.supplies if not row.conditions})
    high_output = sorted({(vdd, dict(row.conditions)["inp"]) for row in evaluator.rows if row.conditions
                          for vdd in row.supplies})
    for corner, corner_vdd in evaluator.corners:
        for vdd in sorted({corner_vdd, *supplies}):
            figures = evaluator.model.figures(design, corner, vdd)
            lines += ["[[predicted]]", f'corner = "{corner}"', f"vdd = {vdd:g}"]
            lines += [f"{key} = {figures[key]:.5g}" for key in ("gain_db", "ugb_khz", "pm_deg", "idd_ua")]
            lines.append("")
        for vdd, inp in high_output:
            figures = evaluator.model.figures(design, corner, vdd, inp=inp)
            lines += ["[[predicted]]", f'corner = "{corner}"', f"vdd = {vdd:g}", f"inp = {inp:g}",
                      f"gain_db = {figures['gain_db']:.5g}", ""]
    corner, vdd = evaluator.corners[0]
    lines += ["[predicted_mismatch]", f'corner = "{corner}"',
              f"offset_mv = {evaluator.model.mismatch(design, corner, vdd, 'offset.offset_mv'):.3f}", ""]
    return "\n".join(lines)


def outputs(design, evaluator):
    return {design.cell: design_text(design, evaluator)}


# EACH POLE ON ITS OWN
# The offset bench's closed loop with an AC source on inp. vcn, bn, vcp and bp are held by 1 F each, as the
# relations take them, and a 0 V source at each node's driver gives the current that the node takes. The pole is
# where the node's admittance i/v turns from conductive to capacitive. The raw transfer from inp is not used,
# because it also holds the driver's right-half-plane zero.
DRIVERS = {"f1": "m1", "f2": "m2", "d1": "m5", "p2": "m10"}
HELD = ("xdut.vcn", "xdut.bn", "xdut.vcp", "bp")
POLE_SWEEP = (40, 1e3, 1e9)         # points a decade, first and last frequency in Hz
POLE_POINTS = POLE_SWEEP[0] * round(math.log10(POLE_SWEEP[2] / POLE_SWEEP[1])) + 1
POLE_FILE = "poles.txt"
POLE_FLOOR = 1e6                    # Hz, below which no node's pole is looked for


def _probe(node, index):
    """The probe's source and the node between it and the driver, for the index-th piece of a node."""
    suffix = f"_{index}" if index else ""
    return f"Vprobe_{node}{suffix}", f"{node}_probe{suffix}"


def _driven(words):
    """(node, terminal index) where a line's device is a node's driver: the driver's gate net and a channel terminal
    on the node. Extraction names drain and source as it finds them, so either channel terminal may be the drain."""
    if len(words) < 6 or words[0][:1] not in "Xx" or "fet" not in words[5]:
        return None
    for node, driver in DRIVERS.items():
        if predict.net(words[2]) == CIRCUIT[driver][2]:
            for index in (1, 3):
                if predict.net(words[index]) == node:
                    return node, index
    return None


def probe_pieces(text):
    """{node: pieces}, the pieces of each node that its driver's drains meet, in order of first appearance; a
    schematic has one piece a node, the node itself."""
    found = {node: [] for node in DRIVERS}
    for line in text.splitlines():
        words = line.split()
        driven = _driven(words)
        if driven:
            node, index = driven
            piece = words[index]
            if piece not in found[node]:
                found[node].append(piece)
    missing = [node for node, pieces in found.items() if not pieces]
    if missing:
        raise FoldedCascodeError("the netlist has no " + ", ".join(f"{DRIVERS[node].upper()} draining into {node}"
                                                                    for node in missing))
    return found


def probed(text):
    """The op-amp's netlist with each driver's drain moved onto a 0 V source into the piece of its node that it
    meets."""
    pieces = probe_pieces(text)
    lines = []
    for line in text.splitlines():
        words = line.split()
        driven = _driven(words)
        if driven:
            node, index = driven
            words[index] = _probe(node, pieces[node].index(words[index]))[1]
            line = " ".join(words)
        if line.startswith(".ends"):
            lines += [" ".join([*_probe(node, index), piece, "0"])
                      for node, found in pieces.items() for index, piece in enumerate(found)]
        lines.append(line)
    if not any(line.startswith(".ends") for line in lines):
        raise FoldedCascodeError("the netlist has no .ends line")
    return "\n".join(lines) + "\n"


def couplings(text, node, path):
    """(F, other end) of each capacitor between a piece of node and another net."""
    return [(value, far) for value, *ends in predict.capacitors(text, path)
            for near, far in (ends, ends[::-1]) if predict.net(near) == node and predict.net(far) != node]


def _piece(text, net):
    """The node of a net that a deck can name: the net itself, or else its first piece in the netlist."""
    words = re.findall(rf"(?<!\S)({re.escape(net)}(?:__\S+)?)(?!\S)", text)
    if not words:
        raise FoldedCascodeError(f"the netlist has no node {net}")
    return net if net in words else words[0]


def pole_deck(corner, vdd, library, netlist, load, folder, root="."):
    """The pole deck at one corner, with the probed copy of the op-amp's netlist written into folder."""
    path = Path(root) / DECKS["offset"]
    if not path.exists():
        raise FoldedCascodeError(f"bench {path} not found; run `aresize benches {NAME}`")
    title, _, body = path.read_text().partition("\n")
    circuit = body.partition(".control")[0]
    sources = re.findall(r"^Vinp inp 0 (\S+)\n", circuit, re.MULTILINE)
    if len(sources) != 1:
        raise FoldedCascodeError(f"{path}: {len(sources)} lines 'Vinp inp 0 LEVEL', where the pole deck needs one")
    circuit = re.sub(r"^Vinp inp 0 (\S+)\n", r"Vinp inp 0 dc \1 ac 1\n", circuit, flags=re.MULTILINE)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / POLE_FILE).unlink(missing_ok=True)
    text = Path(netlist).read_text()
    pieces = probe_pieces(text)
    written = (folder / f"{NAME}_probed.spice").resolve()
    written.write_text(probed(text))
    held = [f"xdut.{_piece(text, node[len('xdut.'):])}" if node.startswith("xdut.") else node for node in HELD]
    instance = re.search(rf"^Xdut\s+(.+?)\s+{NAME}\s*$", circuit, re.MULTILINE)
    if instance is None:
        raise FoldedCascodeError(f"{path}: no line 'Xdut ... {NAME}'")
    outside = dict(zip(predict.subckt_ports(text, NAME, netlist), instance.group(1).split()))

    # Each node's current is the sum over its probes, one a piece that its driver meets. A wiring capacitor also
    # feeds the node from its other net, and that current is counted with the driver's, so that the admittance holds
    # the capacitor as if it were grounded, as the relations take it.
    currents = []
    for node, found in pieces.items():
        currents.append(f"let probe_{node} = " + " + ".join(f"i(v.xdut.{_probe(node, index)[0].lower()})"
                                                            for index in range(len(found))))
        terms = [f"{value:.6g}*v({outside.get(far, f'xdut.{far}')})" for value, far in couplings(text, node, netlist)
                 if outside.get(far) != "0"]
        for start in range(0, len(terms), 8):
            currents.append(f"let coupled_{node} = " + (f"coupled_{node} + " if start else "")
                            + " + ".join(terms[start:start + 8]))
        if terms:
            currents.append(f"let probe_{node} = probe_{node} + j(2 * pi * frequency * coupled_{node})")
    saves = " ".join(f"v(xdut.{found[0]}) probe_{node}" for node, found in pieces.items())
    per_decade, start, stop = POLE_SWEEP
    return "\n".join([title, f".lib {library} {corner.process}", f".temp {corner.temp}", f".param vdd={vdd:g}",
                      f".include {written}", f".include {Path(load).resolve()}", circuit,
                      *[f"Chold{index} {node} 0 1" for index, node in enumerate(held)],
                      ".control", "op", f"ac dec {per_decade} {start:g} {stop:g}", *currents,
                      f"wrdata {POLE_FILE} {saves}", ".endc", ".end"]) + "\n"


def node_pole(frequency, admittance, low=POLE_FLOOR):
    """The first frequency above low where the admittance's susceptance reaches its conductance."""
    frequency, admittance = np.asarray(frequency, dtype=float), np.asarray(admittance, dtype=complex)
    if (frequency.ndim != 1 or frequency.size < 2 or frequency.shape != admittance.shape
            or not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(admittance))
            or np.any(np.diff(frequency) <= 0)):
        raise FoldedCascodeError("the sweep is garbled")
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(frequency >= low, admittance.imag / admittance.real, -np.inf)
    crossings = np.flatnonzero((ratio[:-1] < 1) & (ratio[1:] >= 1))
    if not crossings.size:
        raise FoldedCascodeError("the node stays conductive over the sweep")
    index = crossings[0]
    share = (1 - ratio[index]) / (ratio[index + 1] - ratio[index])
    return float(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))


def read_poles(path, points=POLE_POINTS):
    """{node: pole in Hz} from the pole deck's wrdata file: frequency, real and imaginary part of each vector."""
    path = Path(path)
    if not path.exists():
        raise FoldedCascodeError(f"{path} is missing, so ngspice wrote no node admittances")
    columns = 6 * len(DRIVERS)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FoldedCascodeError(f"{path}: garbled ({error})") from None
    if data.shape[0] != points or data.shape[1] != columns:
        raise FoldedCascodeError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, where the sweep gives "
                                 f"{points} of {columns}")
    poles = {}
    for index, node in enumerate(DRIVERS):
        voltage = data[:, 1 + 6 * index] + 1j * data[:, 2 + 6 * index]
        current = data[:, 4 + 6 * index] + 1j * data[:, 5 + 6 * index]
        with np.errstate(divide="ignore", invalid="ignore"):
            admittance = current / voltage
        try:
            poles[node] = node_pole(data[:, 0], admittance)
        except FoldedCascodeError as error:
            raise FoldedCascodeError(f"{path}: {node}: {error}") from None
    return poles


def simulate_poles(corner, vdd, netlists, folder, root=".", executable=None):
    """{node: pole in Hz} of f1, f2, d1 and p2 from one run of the pole deck; netlists are the op-amp's and its
    load's."""
    netlist, load = netlists
    spice.run(pole_deck(corner, vdd, corners.library(), netlist, load, folder, root), folder, "poles", executable,
              raw_file=False)
    return read_poles(Path(folder) / POLE_FILE)


# PREDICTIONS
PREDICTIONS = Path("doc/predictions_folded_cascode.md")
PREDICT_CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
PREDICT_JOBS = 2                    # corners at once, each running its two decks in turn, because cores are shared
ITEM_FOLDERS = True                 # both decks write files of fixed names, so each netlist runs in its own folder
WIRED = ("out", "f1", "f2", "d1")   # nodes whose extracted wiring the relations add
POLES = {"pole_f1_mhz": "f1", "pole_f2_mhz": "f2", "pole_d1_mhz": "d1"}
FIGURE_NAMES = {"gain_db": "loop gain (dB)", "ugb_khz": "unity-gain frequency (kHz)", "pm_deg": "phase margin (deg)",
                "idd_ua": "supply current (uA)", "pole_f1_mhz": "folding pole at f1 (MHz)",
                "pole_f2_mhz": "folding pole at f2 (MHz)", "pole_d1_mhz": "mirror pole at d1 (MHz)"}
ERROR_UNITS = {"gain_db": "dB", "pm_deg": "deg"}
FORMATS = {"ugb_khz": ".1f", "idd_ua": ".4f", "pole_f1_mhz": ".2f", "pole_f2_mhz": ".2f", "pole_d1_mhz": ".3f"}


def predict_items(root):
    return opamp.predict_items(NAME, root, FoldedCascodeError, WIRED)


def predict_tables(folder, corner_name, root="."):
    """The tables, passives and load that the relations read at one corner, the passives nominal."""
    load_design = load_of(design_file.load(Path(root) / "designs" / f"{NAME}.toml"), root)
    nfet = tables.load(folder, "nfet", corner_name)
    passives = tables.PassiveCorner(tables.passives(folder, corner_name), "nominal", "nominal")
    fit = body_fit.fit_table(nfet, load_design.devices["m1"].length, load_design.fit_vsb)
    return nfet, tables.load(folder, "pfet", corner_name), passives, load_design, fit


def predict_deck(corner, vdd, library, items, designs, folder):
    """The committed loop bench, then the pole deck, each run on its own."""
    item = items[0]
    path = item.root / DECKS["loop"]
    if not path.exists():
        raise FoldedCascodeError(f"bench {path} not found; run `aresize benches {NAME}`")

    # An earlier run's files would stand in for a run that wrote none
    for name in ("loop_op.raw", "loop_gain.txt"):
        (Path(folder) / name).unlink(missing_ok=True)
    return {"predict": opamp.deck_text(path.read_text(), corner, vdd, library, [item.path, item.load]),
            "poles": pole_deck(corner, vdd, library, item.path, item.load, folder, item.root)}


def simulated(values, items, log):
    """The loop bench's figures and each pole; a run whose operating point leaves the rails, that printed no
    figure or wrote no full sweep is void."""
    folder = Path(log).parent
    opamp.check_run(folder, log, predict.PredictError)
    try:
        figures = {figure: values[figure] for figure in LOOP_FIGURES}
    except KeyError as missing:
        raise predict.PredictError(f"{log}: no value {missing} for {items[0].cell} {items[0].kind}") from None
    try:
        poles = read_poles(folder / POLE_FILE)
    except FoldedCascodeError as error:
        raise predict.PredictError(str(error)) from None
    return [{**figures, **{figure: poles[node] / 1e6 for figure, node in POLES.items()}}]


def predicted(design, context, item, vdd):
    nfet, pfet, passives, load_design, fit = context
    figures = Relations(design, nfet, pfet, passives, load_design, fit, wiring=item.wiring).figures(vdd)
    return {**figures, **{figure: figures["poles"][node]["pole"] / 1e6 for figure, node in POLES.items()}}


def figures_for(item):
    return list(TOLERANCES)


def report_intro(designs):
    conditions = bench(designs[NAME])
    return ("Each figure is predicted from aresize's own tables at the operating point that they give, with the "
            f"follower of {conditions.load.as_posix()} as the load, at inp = {conditions.inp:g} V with a "
            f"{conditions.iref * 1e6:g} uA reference and {conditions.cload * 1e12:g} pF on the follower's out, at "
            "each corner's own supply. ngspice runs two decks in the kit's hsa mode, on the schematic netlist and on "
            f"the extraction with wire resistance (build/extracted/{NAME}.spice), with the follower's schematic as "
            f"the load of both. The loop bench ({DECKS['loop'].as_posix()}, the deck that signoff runs) gives loop "
            "gain, unity-gain frequency, phase margin and supply current. A run whose operating point leaves the "
            "rails by more than 0.1 V is void.\n\n"
            "Dropping the folding poles moves the margin by less than its 5 degree tolerance, so each pole is also "
            "compared on its own. "
            f"The pole deck takes the closed loop of {DECKS['offset'].as_posix()} with an AC source on inp, holds "
            "vcn, bn, vcp and bp by 1 F each and moves each driver's drain (M1, M2 and M5) onto a 0 V source into "
            "its node (f1, f2 and d1). The pole is the first frequency above 1 MHz where the node's admittance "
            "turns from conductive to capacitive.\n\n"
            "For the extraction, the relations add the wiring capacitance on out to the output node and that on "
            "f1, f2 and d1 to the folding and mirror poles. It is the sum of every capacitor with a terminal on the "
            "net or on one of its pieces, and a capacitor to another net counts whole, as if grounded, whether that "
            "net is a supply, a held bias or a signal node. A capacitor between two pieces of one net is left out, "
            "and so are the source and drain areas that the extraction gives the transistors. In the pole deck a "
            "driver meets an extracted node at several pieces, each through a probe of its own, and the current "
            "that each wiring capacitor feeds in from its other net is added to the drivers', so that the node's "
            "admittance holds the capacitor as the relations do.")


# FLOORPLAN
# From the bottom: the NMOS array in the lower room of a p+ ladder on vss, the pair's n-well island on tail and Cout
# in its upper room, and the PMOS array in an n-well on vdd above the ladder. Every array brings its terminals to
# the channels inside its own ring, and met3 trunks join the channels.
SIDE = 600                          # a ring's inner edge to the first diffusion beside it
MIM_SIDE = 2000                     # the pair's n-well to Cout's capm, and Cout's capm to the upper room's ends
STRAP_TOP = 600                     # met4 from Cout's top plate to the out trunk
TRUNK_CLEAR = channel.TRUNK_PITCH   # met3 keep-out beyond Cout's own, a trunk's pitch to spare


@dataclass
class Floorplan:
    stacks: dict
    ladder: list                    # p+ rings on vss, the lower room first
    wells: dict                     # array: n-well island
    mim: object
    routed: object


def clearances():
    """{name: (drawn, least allowed)} for the spacings chosen here, in the primitives and in the channels."""
    trunk = primitives.MIM_MET3_CLEAR + TRUNK_CLEAR + r.MET3_SPACE - (r.VIA3 + 2 * r.MET3_OVER_VIA3 - channel.TRUNK) // 2
    return primitives.clearances() | channel.clearances() | {
        "ring to the first diffusion": (SIDE, max(r.NDIFF_TO_PTAP_MV, primitives.WELL_GAP)),
        "a met3 trunk or its via3 pad to Cout's bottom plate": (trunk, r.BOTTOM_PLATE_TO_MET3),
        "a met3 trunk or its via3 pad to Cout's capm": (trunk + r.MET3_OVER_CAPM, r.CAPM_TO_MET3),
    }


def draw(design, canvas):
    for name in ("pair", "nmos", "pmos"):
        if name not in design.arrays:
            raise FoldedCascodeError(f"{design.path}: the floorplan needs [array.{name}]")
    planned = {name: layout_arrays.plan(design, array) for name, array in design.arrays.items()}
    required = layout_arrays.wired_terminals(design)

    # ROOMS ACROSS
    well_margin = primitives.ptap_to_nwell()
    probe = primitives.nwell_island(primitives.scratch(), db.Box(0, 0, 10000, 10000), "probe")
    well_edge = probe.nwell.right - 10000
    pair_left = well_margin + well_edge + SIDE
    stacks = {"nmos": layout_arrays.Stack(planned["nmos"], SIDE),
              "pair": layout_arrays.Stack(planned["pair"], pair_left),
              "pmos": layout_arrays.Stack(planned["pmos"], SIDE)}
    capacitor = design.devices[CAPACITOR[0]]
    side, length = r.nm(capacitor.width), r.nm(capacitor.length)
    pair_well_right = stacks["pair"].right + SIDE + well_edge

    # Cout's via2 column stands over the ladder's right side, so that its strap lands on the ring's met1.
    reach = r.CAPM_TO_VIA2 + r.VIA2 // 2 - primitives.TAP // 2
    inner_right = r.snap(max(stacks["nmos"].right + SIDE, pair_well_right + MIM_SIDE + side + reach))
    capm_left = inner_right - reach - side
    clear = primitives.mim(primitives.scratch(), capm_left, 0, side, length, strap="right").keepout
    keepout = [db.Box(clear.left - TRUNK_CLEAR, -10**9, 10**9, 10**9)]
    span = (0, inner_right)

    def channels():
        found = []
        for stack in stacks.values():
            for name, pins in stack.pins(0, 0).items():
                found.append(channel.Channel(name, pins))
        return found

    first = channel.plan(channels(), required, span, keepout)

    # ROOMS UP THE CELL
    ladder = []
    lower_bottom = primitives.TAP
    content, nmos_bounds = stacks["nmos"].place(canvas, first, lower_bottom)
    lower = db.Box(0, lower_bottom, inner_right, content.top)
    pair_bottom = lower.top + primitives.TAP + well_margin + well_edge
    pair_content, pair_bounds = stacks["pair"].place(canvas, first, pair_bottom)
    upper_top = max(pair_content.top + well_edge + well_margin, lower.top + primitives.TAP + length + 2 * MIM_SIDE)
    upper = db.Box(0, lower.top + primitives.TAP, inner_right, r.snap(upper_top))
    ladder.append(primitives.ring(canvas, lower, "p"))
    ladder.append(primitives.ring(canvas, upper, "p"))
    wells = {"pair": primitives.nwell_island(canvas, _widened(pair_content, SIDE), "tail")}
    pmos_bottom = max(upper.top + primitives.TAP + well_margin + well_edge,
                      wells["pair"].nwell.top + primitives.nwell_spacing() + well_edge)
    pmos_content, pmos_bounds = stacks["pmos"].place(canvas, first, r.snap(pmos_bottom))
    wells["pmos"] = primitives.nwell_island(canvas, _widened(pmos_content, SIDE), "vdd")

    # COUT BESIDE THE PAIR, ITS BOTTOM PLATE STRAPPED TO THE LADDER'S RIGHT SIDE
    mim = primitives.mim(canvas, capm_left, r.snap((upper.bottom + upper.top - length) // 2), side, length,
                         strap="right")

    # ROUTES WITH THE DRAWN PINS
    bounds = {**nmos_bounds, **pair_bounds, **pmos_bounds}
    rings = {"nmos": ladder[0], "pair": wells["pair"].ring, "pmos": wells["pmos"].ring}
    final = []
    for name, stack in stacks.items():
        ring = rings[name]
        for channel_name, pins in stack.pins(ring.met1("top").center().y, ring.met1("bottom").center().y).items():
            final.append(channel.Channel(channel_name, pins))
    second = channel.plan(final, required, span, keepout)
    routed = channel.draw(canvas, second, bounds)
    _strap_mim(canvas, mim, routed, ladder[1])

    # PORT LABELS ON METAL
    for net in ("inp", "inn"):
        channel.label_track(canvas, routed, net, stacks["pair"].names[0])
    channel.label_track(canvas, routed, "bp", stacks["pmos"].names[0])
    vss = ladder[0].met1("bottom").center()
    canvas.label("met1", r.snap(vss.x), r.snap(vss.y), "vss")
    vdd = wells["pmos"].ring.met1("top").center()
    canvas.label("met1", r.snap(vdd.x), r.snap(vdd.y), "vdd")

    # THICK OXIDE OVER EVERYTHING
    canvas.box("hvi", primitives.grown(canvas.bbox("diff", "tap", "poly", "nwell"), r.HVI_OVER_DIFF))
    return Floorplan(stacks, ladder, wells, mim, routed)


def _widened(box, side):
    return db.Box(box.left - side, box.bottom, box.right + side, box.top)


def _strap_mim(canvas, mim, routed, ring):
    """Cout's top plate on met4 to the out trunk, and its bottom plate's met2 strap onto the ring's met1."""
    x = routed.trunk("out")
    if x is None:
        raise FoldedCascodeError("out has no met3 trunk for Cout's top plate to reach")
    y = r.snap(mim.top.center().y)
    half = STRAP_TOP // 2
    canvas.rect("met4", x - half, y - half, mim.top.left + half, y + half)
    pad = r.VIA3 // 2 + r.MET3_OVER_VIA3
    canvas.rect("met3", x - pad, y - pad, x + pad, y + pad)
    canvas.rect("via3", x - r.VIA3 // 2, y - r.VIA3 // 2, x + r.VIA3 // 2, y + r.VIA3 // 2)
    canvas.label("met3", x, y, "out")

    strip = ring.met1("right")
    x = strip.center().x
    half = (r.VIA + 2 * r.MET1_OVER_VIA_ONE_WAY) // 2
    for y in primitives.spread(mim.strap.bottom + half, mim.strap.top - half, r.VIA, 2 * half + r.MET1_SPACE):
        centre = y + r.VIA // 2
        canvas.rect("via", x - r.VIA // 2, y, x + r.VIA // 2, y + r.VIA)
        canvas.rect("met1", x - half, centre - half, x + half, centre + half)
        canvas.rect("met2", x - half, centre - half, x + half, centre + half)

