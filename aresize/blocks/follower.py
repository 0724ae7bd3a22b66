import itertools
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
from scipy.optimize import brentq

from aresize import benches, corners, design as design_file, fit as body_fit, junction, netlist, predict, sizing
from aresize import spice, tables
from aresize.errors import BlockError
from aresize.design import Design, Device, DesignError
from aresize.layout import arrays as layout_arrays, channel, primitives as p, rules as r
from aresize.layout.channel import Pin
from aresize.views import datasheet, lef, symbol, verilog_a

NAME = "follower"
CELLS = ("follower", "follower_gb")
LIMITS = Path("signoff/follower.limits.toml")
PREDICTIONS = Path("doc/predictions.md")
MODEL = tables.DEVICES["nfet"]
SWEEP_POINTS = 8

# PORTS: LEF DIRECTION AND USE, DATASHEET DIRECTION AND FUNCTION
PORTS = {
    "in": ("INPUT", "SIGNAL", "input", "gate of M1"),
    "out": ("OUTPUT", "SIGNAL", "output", "source of M1, drain of the sink Mb, and M1's isolated p-well"),
    "bn": ("INPUT", "SIGNAL", "input", "1 uA reference current into the diode-connected Mr"),
    "vdd": ("INOUT", "POWER", "supply", "drain of M1 and the deep n-well around it"),
    "vss": ("INOUT", "GROUND", "ground", "sources of Mr and Mb, guard ring and substrate"),
}


class FollowerError(BlockError):
    pass


# BENCH CONDITIONS
@dataclass(frozen=True)
class Bench:
    vin: float                      # V on in
    iref: float                     # A into bn
    cload: float                    # F on out
    sweep_vout: tuple               # V, output range of the incremental-gain row


BENCH = Bench(vin=2.0, iref=1e-6, cload=1e-12, sweep_vout=(0.4, 1.8))
BENCH_KEYS = ("vin", "iref", "cload", "sweep_vout")


def bench(design):
    """The bench conditions in the design file's [bench] table."""
    table = design.bench
    for key in table:
        if key not in BENCH_KEYS:
            raise FollowerError(f"{design.path}: unknown key '{key}' in [bench] (known: {', '.join(BENCH_KEYS)})")
    try:
        found = Bench(float(table["vin"]), float(table["iref"]), float(table["cload"]),
                      tuple(float(value) for value in table["sweep_vout"]))
    except (KeyError, TypeError, ValueError) as error:
        raise FollowerError(f"{design.path}: the [bench] table needs vin, iref, cload and sweep_vout "
                            f"({error!r})") from None
    if found.iref <= 0 or found.cload <= 0 or len(found.sweep_vout) != 2 or \
            not 0 < found.sweep_vout[0] < found.sweep_vout[1]:
        raise FollowerError(f"{design.path}: the [bench] table holds a reference, load or sweep range that "
                            "cannot be")
    return found


def bench_lines(conditions):
    return ["[bench]",
            f"vin = {conditions.vin:g}              # V on in",
            f"iref = {conditions.iref:g}         # A into bn",
            f"cload = {conditions.cload:g}        # F on out",
            f"sweep_vout = [{conditions.sweep_vout[0]:g}, {conditions.sweep_vout[1]:g}]   "
            "# V, output range of the incremental-gain row",
            ""]


# TOPOLOGY
_net = predict.net


def body_factor(text, gate="in"):
    """k for the devices whose gate is on `gate`: 0 where the body net is the source net, 1 otherwise.

    Extraction names drain and source of a symmetric device as it finds them, so the source is whichever
    channel terminal the body shares.
    """
    factors = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0][:1].lower() in "xm":
            continue
        drain, gate_net, source, body = (_net(word) for word in words[1:5])
        if gate_net == gate:
            factors.add(0 if body in (source, drain) else 1)
    if not factors:
        raise FollowerError(f"no device with its gate on '{gate}' in the netlist")
    if len(factors) > 1:
        raise FollowerError(f"the devices on '{gate}' disagree on their body connection")
    return factors.pop()


# SIZES THE TABLES CAN SPEAK FOR
def check_sizes(design, table):
    """Every finger and unit at the table's width, and every L on its grid.

    The kit's models are binned in W and L, so a table scaled from another width, or interpolated between
    lengths, can miss gds by a third.
    """
    for device in design.devices.values():
        if abs(device.width - table.width) > 1e-9:
            raise FollowerError(f"{design.path} [device.{device.name}]: width {device.width:g} um differs from the "
                                f"tables' {table.width:g} um")
        if not any(abs(device.length - length) < 1e-9 for length in table.axes["length"]):
            raise FollowerError(f"{design.path} [device.{device.name}]: L = {device.length:g} um is not one of the "
                                f"tables' lengths")


# MIRROR ROW
def mirror_row(design):
    """The one row of [array.mirror], once it places Mr and Mb alone, with the sink in whole multiples of the
    reference, and mirror-symmetric."""
    where = f"{design.path} [array.{MIRROR}]"
    array = design.arrays.get(MIRROR)
    if array is None:
        raise DesignError(f"{design.path}: the follower's mirror needs an [array.{MIRROR}] table")
    if sorted(array.letters.values()) != ["mb", "mr"]:
        raise DesignError(f"{where}: the row places mr and mb alone, not {', '.join(sorted(array.letters.values()))}")
    if len(array.rows) != 1:
        raise DesignError(f"{where}: the mirror stands in one row, not {len(array.rows)}")
    reference, sink = design.devices["mr"], design.devices["mb"]
    if sink.count % reference.count:
        raise DesignError(f"{where}: [device.mb] has {sink.count} units, not a whole multiple of the "
                          f"{reference.count} units of the reference [device.mr]")
    row = array.rows[0]
    if row != row[::-1]:
        offsets = ", ".join(f"{letter} {offset:+.2f}" for letter, offset in design_file.centroids(row).items())
        raise DesignError(f"{where}: pattern {row} is not mirror-symmetric, so the centroids leave the row's centre "
                          f"({offsets} unit pitches)")
    return row


# OPERATING POINT
@dataclass
class Parasitics:
    out: float = 0.0                # F from out to anything but in
    in_out: float = 0.0             # F from in to out


@dataclass
class Follower:
    """M1 and its mirror sink, seen through one corner's NMOS table and body-effect fit."""
    table: object
    fit: body_fit.BodyFit
    m1_w: float                     # um, all fingers
    m1_l: float
    ref_w: float                    # um, all Mr units
    ref_l: float
    sink_w: float                   # um, all Mb units
    sink_l: float
    k: int
    bench: Bench
    parasitics: Parasitics = field(default_factory=Parasitics)

    @classmethod
    def from_design(cls, design, table, fit, k, parasitics=None):
        m1, mr, mb = (design.devices[name] for name in ("m1", "mr", "mb"))
        check_sizes(design, table)
        return cls(table, fit, m1.width * m1.count, m1.length, mr.width * mr.count, mr.length,
                   mb.width * mb.count, mb.length, k, bench(design), parasitics or Parasitics())

    def _scale(self, width):
        return width / self.table.width

    def reference_vgs(self):
        def error(vgs):
            return self.table.lookup("id", self.ref_l, vgs, vgs, 0.0) * self._scale(self.ref_w) - self.bench.iref
        return brentq(error, 0.1, 3.0, xtol=1e-9)

    def sink_current(self, vout, vgs_ref):
        return self.table.lookup("id", self.sink_l, vgs_ref, vout, 0.0) * self._scale(self.sink_w)

    def _m1_current(self, vgs, vout, vdd):
        vsb = vout if self.k else 0.0
        return self.table.lookup("id", self.m1_l, vgs, vdd - vout, vsb) * self._scale(self.m1_w)

    def solve_vout(self, vin, vdd, vgs_ref):
        """Vout where M1 carries the sink's current."""
        def error(vout):
            return self._m1_current(vin - vout, vout, vdd) - self.sink_current(vout, vgs_ref)
        top = min(vin - 0.1, self.table.axes["vsb"][-1]) if self.k else vin - 0.1
        return brentq(error, 0.05, top, xtol=1e-9)

    def solve_vin(self, vout, vdd, vgs_ref):
        """Vin that puts the output at vout."""
        current = self.sink_current(vout, vgs_ref)
        return vout + brentq(lambda vgs: self._m1_current(vgs, vout, vdd) - current, 0.1, 3.0, xtol=1e-9)

    def small_signal(self, vin, vout, vdd, vgs_ref):
        vsb = vout if self.k else 0.0
        vgs, vds = vin - vout, vdd - vout
        m1 = {quantity: self.table.lookup(quantity, self.m1_l, vgs, vds, vsb) * self._scale(self.m1_w)
              for quantity in ("id", "gm", "gmbs", "gds", "cgs", "cgd")}
        sink = {quantity: self.table.lookup(quantity, self.sink_l, vgs_ref, vout, 0.0) * self._scale(self.sink_w)
                for quantity in ("gds", "cdb")}
        return m1, sink, self.table.lookup("vdsat", self.sink_l, vgs_ref, vout, 0.0), \
            self.table.lookup("vth", self.m1_l, vgs, vds, vsb)

    # RELATIONS
    @staticmethod
    def gain(gm1, gmb1, k, ro1, rob):
        return gm1 / (gm1 + k * gmb1 + 1 / ro1 + 1 / rob)

    @staticmethod
    def output_resistance(gm1, gmb1, k, ro1, rob):
        return 1 / (gm1 + k * gmb1 + 1 / ro1 + 1 / rob)

    @staticmethod
    def bandwidth(cgs, rgs, cgd, rgd, cl, rcl):
        """Open-circuit time-constant estimate of the -3 dB frequency."""
        return 1 / (2 * math.pi * (cgs * rgs + cgd * rgd + cl * rcl))

    def figures(self, vdd, vin=None, rsig=0.0):
        vin = self.bench.vin if vin is None else vin
        vgs_ref = self.reference_vgs()
        vout = self.solve_vout(vin, vdd, vgs_ref)
        m1, sink, vdsat_sink, vth_table = self.small_signal(vin, vout, vdd, vgs_ref)
        gm1, gmb1 = m1["gm"], m1["gmbs"]
        ro1, rob = 1 / m1["gds"], 1 / sink["gds"]

        # Load seen by the source with the gate held: ro1, rob and, with the body on ground, 1/gmb1
        load = 1 / (1 / ro1 + 1 / rob + self.k * gmb1)
        rgs = (rsig + load) / (1 + gm1 * load)
        rgd = rsig
        rcl = 1 / (1 / load + gm1)
        cgs = m1["cgs"] + self.parasitics.in_out
        cl = self.bench.cload + sink["cdb"] + self.parasitics.out

        vsb = vout if self.k else 0.0
        overdrive = (vin - vout) - vth_table
        return {
            "vout": vout,
            "shift_mv": (float(self.fit.vth(vsb)) + overdrive) * 1e3,
            "vth_fit": float(self.fit.vth(vsb)),
            "vth_table": vth_table,
            "overdrive_mv": overdrive * 1e3,
            "eta": float(self.fit.eta(vsb)),
            "idd_ua": (self.bench.iref + m1["id"]) * 1e6,
            "gain": self.gain(gm1, gmb1, self.k, ro1, rob),
            "gain_loss": 1 - self.gain(gm1, gmb1, self.k, ro1, rob),
            "rout_kohm": self.output_resistance(gm1, gmb1, self.k, ro1, rob) / 1e3,
            "bw_mhz": self.bandwidth(cgs, rgs, m1["cgd"], rgd, cl, rcl) / 1e6,
            "floor_v": vdsat_sink,
            "vbn": vgs_ref,
            "gm1_us": gm1 * 1e6,
            "gm_id": gm1 / m1["id"],
        }

    def incremental_gain_min(self, vdd):
        """Least small-signal gain over the output range of the sweep row, which equals dVout/dVin there."""
        vgs_ref = self.reference_vgs()
        least = math.inf
        low, high = self.bench.sweep_vout
        for index in range(SWEEP_POINTS):
            vout = low + (high - low) * index / (SWEEP_POINTS - 1)
            vin = self.solve_vin(vout, vdd, vgs_ref)
            m1, sink, _, _ = self.small_signal(vin, vout, vdd, vgs_ref)
            least = min(least, self.gain(m1["gm"], m1["gmbs"], self.k, 1 / m1["gds"], 1 / sink["gds"]))
        return least

    def shift_sigma_mv(self, avt, vdd, vin=None, ref_units=1, sink_units=2):
        """Pelgrom estimate: M1's threshold and the mirror's current error, referred to the input."""
        vin = self.bench.vin if vin is None else vin
        vgs_ref = self.reference_vgs()
        vout = self.solve_vout(vin, vdd, vgs_ref)
        m1, _, _, _ = self.small_signal(vin, vout, vdd, vgs_ref)
        sink_gm_id = (self.table.lookup("gm", self.sink_l, vgs_ref, vout, 0.0)
                      / self.table.lookup("id", self.sink_l, vgs_ref, vout, 0.0))
        sigma_m1 = avt / math.sqrt(self.m1_w * self.m1_l)
        unit_ref = avt / math.sqrt(self.ref_w / ref_units * self.ref_l)
        unit_sink = avt / math.sqrt(self.sink_w / sink_units * self.sink_l)
        mirror = math.sqrt(unit_ref ** 2 / ref_units + unit_sink ** 2 / sink_units)
        referred = sink_gm_id / (m1["gm"] / m1["id"]) * mirror
        return math.hypot(sigma_m1, referred) * 1e3


# KIT MISMATCH
def threshold_mismatch(library_text, model):
    """Pelgrom coefficient of the model's threshold, V um, from the kit's mismatch parameter."""
    match = re.search(rf"sw_mm_vth0_{re.escape(model)}\s*=\s*([0-9.eE+-]+)", library_text)
    if not match:
        raise FollowerError(f"no threshold mismatch parameter for {model} in the kit")
    return float(match.group(1))


# SIZING
# Each margin is the tolerance to which `aresize predict` holds that kind of figure to ngspice, plus 5% for the
# layout's parasitics. The supply current has no such tolerance and gets 5% for leakage. The shift sigma is a
# first-order Pelgrom estimate from the kit's threshold mismatch alone, and a 40-sample sigma scatters by about 11%,
# so it gets 25%.
MARGINS = {
    "op.idd_ua": ("value", 0.05),
    "ac.gain": ("loss", 0.15),
    "ac.rout_kohm": ("value", 0.15),
    "ac.bw_mhz": ("value", 0.25),
    "sweep.incr_gain_min": ("loss", 0.15),
    "mc.shift_mv": ("value", 0.25),
}
FIGURES = {"op.idd_ua": "idd_ua", "ac.gain": "gain", "ac.rout_kohm": "rout_kohm", "ac.bw_mhz": "bw_mhz",
           "sweep.incr_gain_min": "incr_gain_min"}

# CANDIDATES
M1_LENGTHS = (0.5, 1.0, 2.0)
M1_FINGERS = range(2, 11)
SINK_LENGTHS = (2.0, 4.0, 8.0)
REFERENCE_UNITS = (1, 2)
RATIOS = (1, 2, 3)                  # sink units for each reference unit
MIRROR = "mirror"                   # the array of Mr (R) and Mb (B), one row with a dummy at each end


def candidate_design(cell, m1_length, fingers, sink_length, reference_units, ratio, width, well, body,
                     conditions=BENCH):
    sink_units = reference_units * ratio
    devices = {
        "m1": Device("m1", MODEL, width, m1_length, fingers,
                     {"drain": "vdd", "gate": "in", "source": "out", "body": body}, well=well),
        "mr": Device("mr", MODEL, width, sink_length, reference_units,
                     {"drain": "bn", "gate": "bn", "source": "vss", "body": "vss"}),
        "mb": Device("mb", MODEL, width, sink_length, sink_units,
                     {"drain": "out", "gate": "bn", "source": "vss", "body": "vss"}),
    }
    row = sizing.pattern(reference_units, sink_units)
    table = {"vin": conditions.vin, "iref": conditions.iref, "cload": conditions.cload,
             "sweep_vout": list(conditions.sweep_vout)}
    return Design(cell, ("in", "out", "bn", "vdd", "vss"), (0.0, 1.8), devices, Path(f"designs/{cell}.toml"),
                  bench=table, arrays={MIRROR: design_file.Array(MIRROR, (row,), {"R": "mr", "B": "mb"})})


def gate_area(design):
    """Gate area with the array's dummies, by which the sizer orders the candidates, since each dummy is drawn at the
    size of its neighbour."""
    return sizing.area(design) + sum(device.width * device.length for array in design.arrays.values()
                                     for device in netlist.dummies(design, array))


def candidates(width):
    return [candidate_design(NAME, *choice, width, "isolated", "out")
            for choice in itertools.product(M1_LENGTHS, M1_FINGERS, SINK_LENGTHS, REFERENCE_UNITS, RATIOS)
            if sizing.symmetric_orders(choice[3], choice[3] * choice[4])]


def grounded(design):
    """The grounded-bulk variant: the same sizes with M1 in the substrate."""
    m1 = design.devices["m1"]
    variant = Device(m1.name, m1.model, m1.width, m1.length, m1.count, m1.nets | {"body": "vss"}, well="substrate")
    return Design("follower_gb", design.ports, design.fit_vsb, design.devices | {"m1": variant},
                  Path("designs/follower_gb.toml"), bench=design.bench, arrays=design.arrays)


def topology(design):
    """k of M1: 0 where its body is its source, 1 otherwise."""
    m1 = design.devices["m1"]
    return 0 if m1.nets["body"] == m1.nets["source"] else 1


class Model:
    """The follower's relations at every corner that the sizer asks for, from the NMOS tables."""

    def __init__(self, tables_folder, corner_entries):
        library = corners.library()
        self.avt = threshold_mismatch((library.parent / "continuous" / "models_global.spice").read_text(), MODEL)
        self.tables = {name: tables.load(tables_folder, "nfet", corners.table_corner(process, temp))
                       for name, (process, temp, _, _) in corner_entries.items()}
        self.width = next(iter(self.tables.values())).width
        self._fits = {}

    def relation(self, design, corner):
        table = self.tables[corner]
        length = design.devices["m1"].length
        if (corner, length) not in self._fits:
            self._fits[(corner, length)] = body_fit.fit_table(table, length, design.fit_vsb)
        return Follower.from_design(design, table, self._fits[(corner, length)], topology(design))

    def value(self, design, corner, vdd, figure):
        relation = self.relation(design, corner)
        if figure == "sweep.incr_gain_min":
            return relation.incremental_gain_min(vdd)
        return relation.figures(vdd)[FIGURES[figure]]

    def mismatch(self, design, corner, vdd, figure):
        return self.relation(design, corner).shift_sigma_mv(
            self.avt, vdd, ref_units=design.devices["mr"].count, sink_units=design.devices["mb"].count)


def design_text(design, evaluator):
    """The design file: sizes first, then the margins aimed at and the predicted figures at every point."""
    model = evaluator.model
    points = {}
    supplies = sorted({vdd for row in evaluator.rows for vdd in row.supplies})
    for corner, corner_vdd in evaluator.corners:
        relation = model.relation(design, corner)
        for vdd in supplies or (corner_vdd,):
            figures = relation.figures(vdd)
            figures["incr_gain_min"] = relation.incremental_gain_min(vdd)
            points[(corner, vdd)] = figures
    mismatch = {}
    for row in evaluator.rows:
        if row.samples:
            corner, vdd = evaluator.corners[0]
            mismatch[row.name] = model.mismatch(design, corner, vdd, row.figure)

    lines = ["# Generated by `aresize size follower` from aresize's tables and signoff/follower.limits.toml; "
             "rerun it rather than edit.",
             f'cell = "{design.cell}"',
             'ports = ["in", "out", "bn", "vdd", "vss"]',
             f"fit_vsb = [{design.fit_vsb[0]:g}, {design.fit_vsb[1]:g}]   # V, body-effect fit range that the cell uses",
             ""]
    for device in design.devices.values():
        lines += sizing.device_text(device) + [""]
    array = design.arrays[MIRROR]
    lines += [f"[array.{MIRROR}]", f'pattern = "{mirror_row(design)}"      # one letter a unit, a dummy at each end']
    lines += [f'{letter} = "{name}"' for letter, name in array.letters.items()] + [""]
    lines += bench_lines(bench(design))

    lines += ["[sizing]",
              'objective = "least gate area that meets every binding row with its margin"',
              f"table_width = {model.width:g}   # um, every finger and unit",
              f"gate_area_um2 = {gate_area(design):g}   # the dummies included",
              "margins = { " + ", ".join(f'"{figure}" = {margin:g}' for figure, (_, margin) in MARGINS.items()) + " }",
              'why = "predict tolerance of each figure plus 5% for parasitics; 5% for leakage on the supply '
              'current; 25% on the Pelgrom shift sigma, whose 40-sample estimate scatters by about 11%"',
              ""]
    for name, value in mismatch.items():
        lines += ["[predicted_mismatch]", f'corner = "{evaluator.corners[0][0]}"', f"{name}_mv = {value:.3f}", ""]
    for (corner, vdd), figures in points.items():
        lines += ["[[predicted]]", f'corner = "{corner}"', f"vdd = {vdd:g}"]
        lines += [f"{key} = {figures[key]:.5g}" for key in
                  ("idd_ua", "gain", "rout_kohm", "bw_mhz", "incr_gain_min", "shift_mv", "vout", "vbn", "floor_v")]
        lines.append("")
    return "\n".join(lines)


def outputs(design, evaluator):
    """{cell: design-file text} of the chosen follower and its grounded-bulk variant."""
    return {variant.cell: design_text(variant, evaluator) for variant in (design, grounded(design))}


# PREDICTIONS
PREDICT_CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")

# Tolerances: the gain is within 0.3% of one, so only its loss can show a dropped or doubled conductance
TOLERANCES = {
    "gain_loss": ("relative", 0.10),
    "shift_mv": ("absolute", 10.0),
    "rout_kohm": ("relative", 0.10),
    "bw_mhz": ("relative", 0.20),
    "vth_mv": ("absolute", 5.0),
}
FIGURE_NAMES = {"gain_loss": "gain loss 1 - Av", "shift_mv": "shift (mV)", "rout_kohm": "Rout (kOhm)",
                "bw_mhz": "bandwidth (MHz)", "vth_mv": "VTH of M1 (mV)"}
ERROR_UNITS = {"shift_mv": "mV", "vth_mv": "mV"}
FORMATS = {"gain_loss": ".4g"}


@dataclass
class Netlist:
    cell: str
    kind: str                       # schematic or extracted
    path: Path
    text: str
    k: int
    m1: str                         # name of one M1 instance
    parasitics: Parasitics


def read_netlist(cell, kind, path, gds=None, ports=None):
    """A schematic or extracted netlist, with its topology factor, an M1 instance and its capacitance on in and out."""
    path = Path(path)
    if not path.exists():
        hint = "; run `signoff extract signoff/follower.toml follower follower_gb`" if kind == "extracted" else ""
        raise predict.PredictError(f"{kind} netlist {path} is missing{hint}")
    if gds is not None:
        if not Path(gds).exists():
            raise predict.PredictError(f"layout {gds} is missing, so the extraction {path} cannot be dated")
        if path.stat().st_mtime < Path(gds).stat().st_mtime:
            raise predict.PredictError(f"extracted netlist {path} is older than its layout {gds}; extract it again")
    text = path.read_text(errors="replace")
    found = predict.subckt_ports(text, cell, path)
    if ports is not None and found != list(ports):
        raise predict.PredictError(f"{path}: ports {' '.join(found)} differ from the schematic's {' '.join(ports)}")
    try:
        k = body_factor(text)
    except FollowerError as error:
        raise predict.PredictError(f"{path}: {error}") from None
    m1 = next(line.split()[0] for line in text.splitlines()
              if len(line.split()) > 5 and line[:1] in "xXmM" and _net(line.split()[2]) == "in")

    parasitics = Parasitics()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][:1] not in "cC":
            continue
        if len(words) < 4:
            raise predict.PredictError(f"{path}: cannot read the capacitor line '{line.strip()}'")
        nets = {_net(words[1]), _net(words[2])}
        value = predict.number(words[3])
        if nets == {"in", "out"}:
            parasitics.in_out += value
        elif "out" in nets and len(nets) == 2:
            parasitics.out += value
    return Netlist(cell, kind, path, text, k, m1, parasitics)


def predict_items(root, cells=CELLS):
    root = Path(root)
    found = []
    for cell in cells:
        schematic = read_netlist(cell, "schematic", root / "cells" / f"{cell}.spice")
        ports = predict.subckt_ports(schematic.text, cell, schematic.path)
        found.append(schematic)
        found.append(read_netlist(cell, "extracted", root / "build" / "extracted" / f"{cell}.spice",
                                  gds=root / "build" / "gds" / f"{cell}.gds", ports=ports))
    return found


def _renamed(item):
    if item.kind == "schematic":
        return item.text, item.cell
    name = f"{item.cell}_extracted"
    text = re.sub(rf"^(\.subckt\s+){re.escape(item.cell)}\b", rf"\g<1>{name}", item.text,
                  flags=re.MULTILINE | re.IGNORECASE)
    return re.sub(rf"^(\.ends)\s+{re.escape(item.cell)}\b", r"\1", text, flags=re.MULTILINE | re.IGNORECASE), name


def predict_deck(corner, vdd, library, items, designs, folder):
    """One deck a corner: each netlist in a gain and a current-driven copy, read by one model load."""
    lines = [f"aresize predict, corner {corner.name}", f".lib {library} {corner.process}", f".temp {corner.temp}"]
    for index, item in enumerate(items):
        text, name = _renamed(item)
        include = (Path(folder) / f"{name}.spice").resolve()
        include.write_text(text)
        lines.append(f".include {include}")
    control = ["op"]
    for index, item in enumerate(items):
        _, name = _renamed(item)
        conditions = bench(designs[item.cell])
        lines += [f"Vdda{index} vdda{index} 0 {vdd}", f"Vina{index} ina{index} 0 dc {conditions.vin} ac 1",
                  f"Ibna{index} vdda{index} bna{index} {conditions.iref}",
                  f"Xa{index} ina{index} outa{index} bna{index} vdda{index} 0 {name}",
                  f"Cla{index} outa{index} 0 {conditions.cload}",
                  f"Vddb{index} vddb{index} 0 {vdd}", f"Vinb{index} inb{index} 0 dc {conditions.vin} ac 0",
                  f"Ibnb{index} vddb{index} bnb{index} {conditions.iref}",
                  f"Xb{index} inb{index} outb{index} bnb{index} vddb{index} 0 {name}",
                  f"Clb{index} outb{index} 0 {conditions.cload}", f"Itest{index} 0 outb{index} dc 0 ac 1"]
        control += [f"let shift_{index} = (v(ina{index}) - v(outa{index})) * 1e3",
                    f"let vth_{index} = @m.xa{index}.{item.m1.lower()}.m{MODEL}[vth]",
                    f'echo "shift_{index} = $&shift_{index}"', f'echo "vth_{index} = $&vth_{index}"']
    control.append("ac dec 50 100 1g")
    for index, _ in enumerate(items):
        control += [f"meas ac gain_{index} find vm(outa{index}) at=1k",
                    f"meas ac rout_{index} find vm(outb{index}) at=1k",
                    f"let corner_{index} = db(gain_{index}) - 3.0103",
                    f"meas ac bw_{index} when vdb(outa{index})=corner_{index} fall=1",
                    f'echo "gain_{index} = $&gain_{index}"', f'echo "rout_{index} = $&rout_{index}"',
                    f'echo "bw_{index} = $&bw_{index}"']
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


def simulated(values, items, log):
    results = []
    for index, item in enumerate(items):
        try:
            results.append({"shift_mv": values[f"shift_{index}"], "vth_mv": abs(values[f"vth_{index}"]) * 1e3,
                            "gain_loss": 1 - values[f"gain_{index}"], "rout_kohm": values[f"rout_{index}"] / 1e3,
                            "bw_mhz": values[f"bw_{index}"] / 1e6})
        except KeyError as missing:
            raise predict.PredictError(f"{log}: no value {missing} for {item.cell} {item.kind}") from None
    return results


def predict_tables(folder, corner_name, root="."):
    return tables.load(folder, "nfet", corner_name)


def predicted(design, table, item, vdd):
    m1 = design.devices["m1"]
    relation = Follower.from_design(design, table, body_fit.fit_table(table, m1.length, design.fit_vsb), item.k,
                                    item.parasitics if item.kind == "extracted" else None)
    figures = relation.figures(vdd)
    figures["vth_mv"] = figures["vth_fit"] * 1e3
    return figures


def figures_for(item):
    """vth is compared where the body is on ground, because only there is the fit in play."""
    return [figure for figure in TOLERANCES if figure != "vth_mv" or item.k == 1]


def report_intro(designs):
    conditions = bench(designs[CELLS[0]])
    return ("Each figure is predicted from aresize's own tables and body-effect fit at the bias point that the tables "
            "give, and simulated by ngspice .op and .ac on the schematic and on the extracted netlist of both cells, "
            f"at Vin = {conditions.vin:g} V with a {conditions.iref * 1e6:g} uA reference and "
            f"{conditions.cload * 1e12:g} pF on out, at each corner's own supply. For the extracted netlists, the "
            "wiring capacitance on out is added to CL and that between in and out to Cgs. The threshold is compared "
            "where the body is on ground.")


# FLOORPLAN
# M1 on the left, in its deep n-well island (follower) or in a p+ ring on vss (follower_gb), and the mirror row on the
# right in its p+ guard ring on vss. M1 stands level with the mirror's row and shares its two channels, mirror_0 over
# the gates and mirror_1 under the sources and drains, whose met2 tracks cross the sides of the rings between them.
SIDE = 600                          # a ring's inner edge to the diffusion beside it
RING_GAP = 1000                     # M1's island or ring to the guard ring
SCRATCH = 100000                    # half the height of the rooms that give M1's pins their x
LABELLED = {"in": 0, "bn": 0, "out": -1, "vdd": -1}     # port: its track's channel, counted from the top


@dataclass
class Drawing:
    m1: p.Mos
    array: object                   # aresize.layout.arrays.Array, its units drawn
    guard: p.Ring                   # p+ ring on vss around the mirror row
    body: p.Ring                    # p+ ring around M1
    island: p.Island                # deep n-well, None in the substrate
    routed: object                  # aresize.layout.channel.Routed


def clearances():
    """{name: (drawn, least allowed)} for the spacings chosen here, in the primitives and in the channels."""
    least = 2 * channel.EDGE        # height of a channel of one track
    return p.clearances() | channel.clearances() | {
        "M1 diffusion to its p+ ring": (SIDE, r.NDIFF_TO_PTAP_MV),
        "Magic's p-well closing over M1's sides to its ring": (r.MAGIC_PWELL_CLOSE,
                                                               SIDE - 2 * r.MAGIC_PWELL_HALO + r.GRID),
        "M1 diffusion to the n-well": (SIDE + p.TAP + r.PTAP_TO_NWELL_MV, r.NDIFF_TO_NWELL_MV),
        "diffusion to a p+ ring across a channel": (p.ENDCAP + least, r.NDIFF_TO_PTAP_MV),
        "poly to a p+ ring across a channel": (least, r.POLY_TO_TAP),
        "poly contact to a ring's psdm across a channel": (least + (p.GATE_BAR - r.LICON) // 2 - r.IMPLANT_OVER_DIFF,
                                                           r.POLY_LICON_TO_PSDM),
        "guard ring to the n-well": (RING_GAP, r.PTAP_TO_NWELL_MV),
    }


def draw(design, canvas):
    _check(design)
    m1 = design.devices["m1"]
    array = layout_arrays.plan(design, design.arrays[MIRROR])
    terminals = m1_terminals(m1)
    required = wired_terminals(design)

    # ROOMS ACROSS
    # M1 and its rings are drawn once in a scratch layout, which gives its pins their x before any height is known.
    mos, body, island = _draw_m1(p.scratch(), m1, terminals, -SCRATCH, SCRATCH, 0)
    footprint = island.outline if island else body.outer
    stack = layout_arrays.Stack(array, footprint.right + RING_GAP + p.TAP + SIDE)

    guard_left, guard_right = stack.left - SIDE, stack.right + SIDE
    span = (body.inner.left, guard_right)
    first = channel.plan(_channels(stack.pins(0, 0), _m1_pins(stack.names, m1, mos, body, island)), required, span)

    # ROW, CHANNELS AND RINGS
    content, bounds = stack.place(canvas, first, 0)
    mos, body, island = _draw_m1(canvas, m1, terminals, content.bottom, content.top, array.rows[0].top)
    guard = p.ring(canvas, db.Box(guard_left, content.bottom, guard_right, content.top), "p")

    # ROUTES WITH THE DRAWN PINS
    pins = stack.pins(guard.met1("top").center().y, guard.met1("bottom").center().y)
    second = channel.plan(_channels(pins, _m1_pins(stack.names, m1, mos, body, island)), required, span)
    routed = channel.draw(canvas, second, bounds)

    # PORT LABELS ON METAL
    for net, index in LABELLED.items():
        channel.label_track(canvas, routed, net, stack.names[index])
    vss = guard.met1("bottom").center()
    canvas.label("met1", r.snap(vss.x), r.snap(vss.y), array.body)

    # THICK OXIDE OVER EVERYTHING
    canvas.box("hvi", p.grown(canvas.bbox("diff", "tap", "poly", "nwell"), r.HVI_OVER_DIFF))
    return Drawing(mos, array, guard, body, island, routed)


def m1_terminals(device):
    """M1's columns from the left, alternating from a source."""
    return [("source", "drain")[index % 2] for index in range(device.count + 1)]


def wired_terminals(design):
    """{(device, instance, terminal): net} that the routes must reach. A column of M1 is owned by the instance on its
    left, the first by the instance on its right."""
    found = layout_arrays.wired_terminals(design, design.arrays[MIRROR].letters.values())
    m1 = design.devices["m1"]
    found[("m1", 1, "gate")] = m1.nets["gate"]
    for index, terminal in enumerate(m1_terminals(m1)):
        found[("m1", max(index, 1), terminal)] = m1.nets[terminal]
    return found


def _draw_m1(canvas, device, terminals, bottom, top, row_top):
    """(transistor, p+ ring, island or None) of M1, its diffusion top at row_top and its ring's inner edges at bottom
    and top."""
    width = r.nm(device.width)
    mos = p.mos(canvas, "n", 0, row_top - width, width, r.nm(device.length), terminals)
    inner = db.Box(mos.diff.left - SIDE, bottom, mos.diff.right + SIDE, top)
    if device.well == "isolated":
        island = p.island(canvas, inner)
        return mos, island.body, island
    return mos, p.ring(canvas, inner, "p"), None


def _m1_pins(names, device, mos, body, island):
    """{channel: pins} of M1's columns and gate, and of the rings around it, each ring joined at its right side."""
    nets = device.nets
    below = [Pin(nets[terminal], strip.center().x, "top", strip.bottom, ("m1", max(index, 1), terminal))
             for index, (terminal, strip) in enumerate(mos.columns)]
    below.append(Pin(nets["body"], body.met1("right").center().x, "bottom", body.met1("bottom").center().y))
    if island:
        well = island.well
        below.append(Pin(design_file.SUPPLY, well.met1("right").center().x, "bottom", well.met1("bottom").center().y))
    x = layout_arrays.clear_x(nets["gate"], mos.gate_bar.left + channel.STUB // 2,
                              mos.gate_bar.right - channel.STUB // 2, [])
    return {names[0]: [Pin(nets["gate"], x, "bottom", mos.gate_bar.top, ("m1", 1, "gate"))], names[-1]: below}


def _channels(*groups):
    pins = {}
    for group in groups:
        for name, found in group.items():
            pins.setdefault(name, []).extend(found)
    return [channel.Channel(name, found) for name, found in pins.items()]


def _check(design):
    """Refuses a design that this floorplan cannot draw."""
    where = f"{design.path}"
    for device in design.devices.values():
        for size in (device.width, device.length):
            try:
                r.nm(size)
            except ValueError as error:
                raise DesignError(f"{where} [device.{device.name}]: {error}") from None
    mirror_row(design)
    m1 = design.devices["m1"]
    widest = max(design.devices[name].width for name in design.arrays[MIRROR].letters.values())
    if m1.width > widest:
        raise DesignError(f"{where} [device.m1]: M1 stands in the mirror's row, so its fingers of {m1.width:g} um "
                          f"may be no wider than the row's {widest:g} um units")


# VERILOG-A MODEL
MODEL_TOLERANCES = {"shift_mv": ("absolute", 5.0), "gain": ("relative", 0.005), "bw_mhz": ("relative", 0.10),
                    "idd_ua": ("relative", 0.02)}


def operating_point(design_path, corner="tt", vdd=3.0):
    """The sizer's predicted figures at one corner and supply, from the design file."""
    try:
        data = tomllib.loads(Path(design_path).read_text())
    except FileNotFoundError:
        raise verilog_a.ModelError(f"design file {design_path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise verilog_a.ModelError(f"{design_path}: not a readable design file ({error})") from None
    for entry in data.get("predicted", []):
        if entry.get("corner") == corner and abs(float(entry.get("vdd", -1)) - vdd) < 1e-9:
            return data["cell"], entry
    raise verilog_a.ModelError(f"{design_path}: no predicted figures at {corner}, {vdd:g} V; "
                               "rerun `aresize size follower`")


def model_text(design_path, corner="tt", vdd=3.0):
    cell, point = operating_point(design_path, corner, vdd)
    conditions = bench(design_file.load(design_path))
    for key in ("shift_mv", "gain", "rout_kohm", "bw_mhz", "idd_ua", "vbn"):
        if key not in point:
            raise verilog_a.ModelError(f"{design_path}: the predicted figures at {corner} lack {key}")
    rout = point["rout_kohm"] * 1e3

    # The pole into the bench's load sets the output's own capacitance
    cout = 1 / (2 * math.pi * rout * point["bw_mhz"] * 1e6) - conditions.cload
    if cout <= 0:
        raise verilog_a.ModelError(f"{design_path}: Rout {point['rout_kohm']:g} kOhm and {point['bw_mhz']:g} MHz "
                                   "leave no room for the output's own capacitance")
    sink = (point["idd_ua"] * 1e-6) - conditions.iref
    return f"""// Generated by `aresize views` from {Path(design_path).as_posix()}, predicted at {corner} and {vdd:g} V; rerun it rather than edit.
`include "disciplines.vams"

module {cell}_va(in, out, bn, vdd, vss);
    inout in, out, bn, vdd, vss;
    electrical in, out, bn, vdd, vss;

    parameter real vin0 = {conditions.vin:g};            // V, input at the bias point
    parameter real shift = {point['shift_mv'] * 1e-3:.6g};       // V, Vin - Vout at vin0
    parameter real gain = {point['gain']:.6g};
    parameter real rout = {rout:.6g};          // Ohm
    parameter real cout = {cout:.6g};       // F, sets the pole with the load
    parameter real iref = {conditions.iref:g};          // A, nominal reference into bn
    parameter real vbn = {point['vbn']:.6g};         // V, bn at iref
    parameter real isink = {sink:.6g};        // A, from vdd at iref

    real bias, drive;

    analog begin
        bias = V(bn, vss) / vbn;
        drive = vin0 - shift + gain * (V(in, vss) - vin0);
        I(out, vss) <+ (V(out, vss) - drive) / rout;
        I(out, vss) <+ cout * ddt(V(out, vss));
        I(bn, vss) <+ iref * bias;
        I(vdd, vss) <+ isink * bias;
    end
endmodule
"""


def comparison_deck(library, process, temp, netlist, osdi, cell, vdd, conditions):
    lines = [f"{cell} against its Verilog-A model", f".lib {library} {process}", f".include {Path(netlist).resolve()}",
             f".temp {temp}", f".model {cell}_model {cell}_va"]
    for index, instance in ((1, f"X1 in1 out1 bn1 vdd1 0 {cell}"), (2, f"N2 in2 out2 bn2 vdd2 0 {cell}_model")):
        lines += [f"Vdd{index} vdd{index} 0 {vdd}", f"Vin{index} in{index} 0 dc {conditions.vin} ac 1",
                  f"Ibn{index} vdd{index} bn{index} {conditions.iref}", instance,
                  f"Cload{index} out{index} 0 {conditions.cload}"]
    control = [f"pre_osdi {Path(osdi).resolve()}", "op"]
    for index in (1, 2):
        control += [f"let shift_mv_{index} = (v(in{index}) - v(out{index})) * 1e3",
                    f"let idd_ua_{index} = -i(Vdd{index}) * 1e6",
                    f'echo "shift_mv_{index} = $&shift_mv_{index}"', f'echo "idd_ua_{index} = $&idd_ua_{index}"']
    control.append("ac dec 50 100 1g")
    for index in (1, 2):
        control += [f"meas ac gain_{index} find vm(out{index}) at=1k",
                    f"let corner_{index} = db(gain_{index}) - 3.0103",
                    f"meas ac bw_{index} when vdb(out{index})=corner_{index} fall=1",
                    f"let bw_mhz_{index} = bw_{index} / 1e6", f'echo "bw_mhz_{index} = $&bw_mhz_{index}"']
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


def compare_model(source, netlist, design_path, folder, corner_name="tt", vdd=3.0):
    """{figure: (transistors, model, met)} from one ngspice run holding both, at one corner."""
    corner = corners.corner(corner_name)
    design = design_file.load(design_path)
    osdi = verilog_a.compile_model(source, Path(folder) / f"{design.cell}.osdi")
    deck = comparison_deck(corners.library(), corner.process, corner.temp, netlist, osdi, design.cell, vdd,
                           bench(design))
    log = spice.run(deck, folder, "compare", raw_file=False)
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log.read_text(), re.MULTILINE))
    result = {}
    for figure in MODEL_TOLERANCES:
        try:
            transistors, model = float(values[f"{figure}_1"]), float(values[f"{figure}_2"])
        except KeyError as missing:
            raise verilog_a.ModelError(f"{log}: no value {missing}") from None
        result[figure] = (transistors, model, verilog_a.within(MODEL_TOLERANCES, figure, model, transistors))
    return result


# HAND-OVER VIEWS
def views(cells_folder, lef_folder, gds_folder):
    """{path: text} of every view of the block, built before any is written."""
    built = {Path(cells_folder) / "follower.va": model_text(Path("designs/follower.toml"))}
    for cell in CELLS:
        design = design_file.load(Path("designs") / f"{cell}.toml")
        directions = {port: PORTS[port][:2] for port in design.ports}
        built[Path(cells_folder) / f"{cell}.sym"] = symbol.symbol_text(Path("cells") / f"{cell}.spice", cell,
                                                                      directions)
        built[Path(lef_folder) / f"{cell}.lef"] = lef.lef_text(Path(gds_folder) / f"{cell}.gds", cell, design.ports,
                                                              directions)
    return built


# DATASHEET
HELD = "They hold on the extracted netlist at every corner of the specification."
STRETCH_NOTE = "These rows gate nothing. The grounded-bulk variant shows what the isolated p-well buys."
PREDICTIONS_NOTE = ("aresize predicts gain loss, shift, Rout and bandwidth from its own tables, and compares them "
                    "with ngspice on the schematic and extracted netlists (doc/predictions.md).")
JUNCTION = Path("doc/junction.md")

# Revision notes, newest first
REVISIONS = [
    "The cell was redrawn on the layout parts that the folded cascode uses: M1 on the shared transistor primitive, "
    "the mirror row as the pattern array [array.mirror] with a dummy at each end, and every wire by the channel "
    "router. Its bounding box went from 482.3 to 548.9 um^2, and that of follower_gb from 276.4 to 336.6 um^2, in "
    "the sign-off runs of 2026-12-25 before and after the redraw.",
    "The mirror row was D B B R R B B D, whose second moments about the centre differ by 4.0 unit pitches squared "
    "(4.25 for Mb against 0.25 for Mr). It is now placed in the symmetric order of least difference, which cancels "
    "a quadratic gradient better with the same area and wiring.",
    "Every ngspice run of aresize now uses the kit's compatibility mode (ngbehavior=hsa), as sign-off does, so "
    "that M1 at L = 1 um and the mirror at L = 2 um get the same model bins in the predictions as in sign-off.",
    "The LEF pins carry ANTENNAGATEAREA and ANTENNADIFFAREA from the drawn layout.",
]


def datasheet_intro(design):
    m1, mr, mb = (design.devices[name] for name in ("m1", "mr", "mb"))
    conditions = bench(design)
    row = mirror_row(design)
    letters = {name: letter for letter, name in design.arrays[MIRROR].letters.items()}
    moments = design_file.second_moments(row)
    return [
        f"The {design.cell} is an NMOS source follower on the 5 V devices for 3.0 to 3.6 V. M1 "
        f"({m1.count} fingers of {m1.width:g}/{m1.length:g} um) sits in its own isolated p-well, tied to "
        f"its source, so the body effect drops out. Mr takes the {conditions.iref * 1e6:g} uA reference on bn, and Mb "
        f"copies it as the {mb.count // mr.count * conditions.iref * 1e6:g} uA sink ({mr.count} and {mb.count} units "
        f"of {mb.width:g}/{mb.length:g} um).",
        "",
        f"The mirror row is placed as {' '.join(row)}, with a dummy at each end. It is mirror-symmetric, so both "
        f"centroids lie on the row's centre, and the second moments about that centre are "
        f"{moments[letters['mb']]:.2f} unit pitches squared for Mb ({letters['mb']}) and "
        f"{moments[letters['mr']]:.2f} for Mr ({letters['mr']}).",
    ]


def datasheet_notes(junction_path=JUNCTION):
    """The junction capacitance range and the least bandwidth with it, from the junction record."""
    try:
        record = junction.read_record(junction_path)
        low = junction.worst(record.rows)
    except junction.JunctionError as error:
        raise datasheet.DatasheetError(str(error)) from None
    capacitances = [row.junction_ff for row in record.rows]
    return [f"The junction of M1's isolated p-well to the deep n-well is {min(capacitances):.1f} to "
            f"{max(capacitances):.1f} fF on out in the kit's diode model, where the extraction holds only its area "
            f"term. With the kit's value the least bandwidth is {low.with_mhz:.3f} MHz at {low.place}, against "
            f"{low.without_mhz:.3f} MHz extracted ({Path(junction_path).as_posix()}, run {record.run}).", ""]


# BENCH DECKS
BENCH_DECKS = ("op.sp", "ac.sp", "sweep.sp", "mc.sp", "gb.sp", "junction/follower.sp")


def bench_values(root):
    """The conditions that the bench templates name, from the follower's design file."""
    path = Path("designs") / f"{NAME}.toml"
    conditions = bench(design_file.load(Path(root) / path))
    values = {"vin": f"{conditions.vin:g}", "iref": benches.spice_number(conditions.iref),
              "cload": benches.spice_number(conditions.cload), "vout_low": f"{conditions.sweep_vout[0]:g}",
              "vout_high": f"{conditions.sweep_vout[1]:g}"}
    return values, [path.as_posix()]
