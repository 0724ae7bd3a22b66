import dataclasses
import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from aresize import benches, corners, design as design_file, fit as body_fit, loop, predict, rails, sizing
from aresize import spice, tables
from aresize.blocks import follower
from aresize.errors import BlockError
from aresize.design import Design, Device
from aresize.views import symbol

NAME = "miller"
CELLS = ("miller",)
LIMITS = Path("signoff/miller.limits.toml")
NETS = ("tail", "mirror", "first", "zero")

# PORTS: LEF DIRECTION AND USE, DATASHEET DIRECTION AND FUNCTION
PORTS = {
    "inp": ("INPUT", "SIGNAL", "input", "non-inverting input, gate of M2"),
    "inn": ("INPUT", "SIGNAL", "input", "inverting input, gate of M1, tied to the follower's out in the buffer"),
    "out": ("OUTPUT", "SIGNAL", "output", "second-stage output, to the follower's in"),
    "bp": ("INPUT", "SIGNAL", "input", "1 uA reference current out of the PMOS bias diode M8"),
    "vdd": ("INOUT", "POWER", "supply", "sources of M5, M7 and M8 and their n-wells"),
    "vss": ("INOUT", "GROUND", "ground", "sources of the NMOS, substrate of the resistor"),
}


class MillerError(BlockError):
    pass


# BENCH CONDITIONS
STEP = 0.01                         # V, the small step on inp


@dataclass(frozen=True)
class Bench:
    inp: float                      # V on inp
    iref: float                     # A out of bp
    load: Path                      # design file of the follower that the op-amp drives
    cload: float                    # F on the follower's out


BENCH = Bench(inp=1.2, iref=1e-6, load=Path("designs/follower.toml"), cload=1e-12)
BENCH_KEYS = tuple(field.name for field in dataclasses.fields(Bench))


def bench_lines(conditions):
    return ["[bench]",
            f"inp = {conditions.inp:g}                          # V on inp, so that the follower's gate sits near "
            "2.0 V",
            f"iref = {conditions.iref:g}                       # A out of bp",
            f'load = "{conditions.load.as_posix()}"     # the follower as the load, with its own reference on bn',
            f"cload = {conditions.cload:g}                      # F on the follower's out",
            ""]


def bench(design):
    """The bench conditions in the design file's [bench] table."""
    table = design.bench
    for key in table:
        if key not in BENCH_KEYS:
            raise MillerError(f"{design.path}: unknown key '{key}' in [bench] (known: {', '.join(BENCH_KEYS)})")
    try:
        found = Bench(float(table["inp"]), float(table["iref"]), Path(table["load"]), float(table["cload"]))
    except (KeyError, TypeError, ValueError) as error:
        raise MillerError(f"{design.path}: the [bench] table needs inp, iref, load and cload ({error!r})") from None
    if found.iref <= 0 or found.cload <= 0:
        raise MillerError(f"{design.path}: the [bench] table holds a reference or load that cannot be")
    return found


# BENCH DECKS
BENCH_DECKS = ("miller/loop.sp", "miller/step.sp", "miller/range.sp", "miller/offset.sp")


def bench_values(root):
    """The conditions that the bench templates name, from the op-amp's design file and its load's."""
    path = Path("designs") / f"{NAME}.toml"
    conditions = bench(design_file.load(Path(root) / path))
    load = follower.bench(design_file.load(Path(root) / conditions.load))
    values = {"inp": f"{conditions.inp:g}", "inp_stepped": f"{conditions.inp + STEP:g}",
              "iref": benches.spice_number(conditions.iref), "load_iref": benches.spice_number(load.iref),
              "cload": benches.spice_number(conditions.cload)}
    return values, [path.as_posix(), conditions.load.as_posix()]


# RELATIONS
def scale(device, table):
    """Instances in units of the table's device, every finger at the table's width."""
    if abs(device.width - table.width) > 1e-9:
        raise MillerError(f"[device.{device.name}]: width {device.width:g} um differs from the tables' "
                          f"{table.width:g} um, and the kit bins W")
    if not any(abs(device.length - length) < 1e-9 for length in table.axes["length"]):
        raise MillerError(f"[device.{device.name}]: L = {device.length:g} um is not one of the tables' lengths")
    return device.count


@dataclass
class Point:
    """One device at its bias point: terminal voltages as magnitudes, and its figures for all its fingers."""
    vgs: float
    vds: float
    id: float
    gm: float
    gds: float
    vdsat: float
    cgg: float
    cgd: float
    cdb: float


class Relations:
    """The op-amp with its follower load at one corner: operating point from the tables, then its figures."""

    def __init__(self, design, nfet, pfet, passives, load_design, load_fit, load_points=None, operating_points=None):
        self.design, self.nfet, self.pfet, self.passives = design, nfet, pfet, passives
        self.load_points = {} if load_points is None else load_points
        self.operating_points = {} if operating_points is None else operating_points
        self.bench = bench(design)
        self.devices = design.devices
        for name in ("m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8"):
            scale(self.devices[name], self._table(name))
        # The follower drives this bench's load, not its own bench's
        load = follower.Follower.from_design(load_design, nfet, load_fit, follower.topology(load_design))
        self.load = dataclasses.replace(load, bench=dataclasses.replace(load.bench, cload=self.bench.cload))

    def buffer(self, vdd):
        """The follower at the gate voltage that puts its out at inp, which no size of the op-amp moves."""
        key = (vdd, self.bench.inp, self.bench.cload)
        if key not in self.load_points:
            reference = self.load.reference_vgs()
            gate = self.load.solve_vin(self.bench.inp, vdd, reference)
            m1, _, _, _ = self.load.small_signal(gate, self.bench.inp, vdd, reference)
            figures = self.load.figures(vdd, vin=gate)
            self.load_points[key] = {"gate": gate, "m1": m1, "gain": figures["gain"], "bw_mhz": figures["bw_mhz"]}
        return self.load_points[key]

    def _table(self, name):
        return self.pfet if self.devices[name].kind == "pmos" else self.nfet

    def _point(self, name, vgs, vds):
        device, table = self.devices[name], self._table(name)
        found = {quantity: table.value(quantity, device.length, vgs, vds, 0.0)
                 for quantity in ("id", "gm", "vdsat", "cgg", "cgd", "cdb")}
        found["gds"] = table.output_conductance(device.length, vgs, vds, 0.0)
        units = device.count
        return Point(vgs, vds, found["id"] * units, found["gm"] * units, found["gds"] * units, found["vdsat"],
                     found["cgg"] * units, found["cgd"] * units, found["cdb"] * units)

    def _current(self, name, vgs, vds):
        device = self.devices[name]
        return self._table(name).value("id", device.length, vgs, vds, 0.0) * device.count

    def _vgs(self, name, current, vds=None):
        """VGS (or VSG) at which the device carries the current; a diode where vds is None."""
        device, table = self.devices[name], self._table(name)

        def error(vgs):
            return table.value("id", device.length, vgs, vgs if vds is None else vds, 0.0) * device.count - current
        top = table.axes["vgs"][-1]
        if error(0.05) > 0 or error(top) < 0:
            raise MillerError(f"[device.{name}]: {current * 1e9:.1f} nA lies outside the table at "
                              f"L = {device.length:g} um")
        return brentq(error, 0.05, top, xtol=1e-9)

    def operating_point(self, vdd):
        """{device: Point} and the node voltages, with the loop closed so that the follower's out equals inp."""
        key = (vdd, self.bench.inp, self.bench.iref,
               tuple((name, device.width, device.length, device.count) for name, device in self.devices.items()
                     if device.kind in ("nmos", "pmos")))
        if key not in self.operating_points:
            self.operating_points[key] = self._operating_point(vdd)
        return self.operating_points[key]

    def _operating_point(self, vdd):
        inp, iref = self.bench.inp, self.bench.iref
        nodes = {"vdd": vdd, "inp": inp, "inn": inp}

        # BIAS AND SECOND STAGE
        bias = self._vgs("m8", iref)
        nodes["bp"] = vdd - bias
        nodes["out"] = self.buffer(vdd)["gate"]
        second_load = self._point("m7", bias, vdd - nodes["out"])
        nodes["first"] = self._vgs("m6", second_load.id, nodes["out"])

        # TAIL, WHOSE CURRENT AND NODE SET EACH OTHER
        def tail_error(tail):
            current = self._current("m5", bias, vdd - tail)
            return tail - inp - self._vgs("m2", current / 2, tail - nodes["first"])
        # The tail source keeps 0.2 V at least, which is saturation in weak inversion
        try:
            nodes["tail"] = brentq(tail_error, inp + 0.05, vdd - 0.2, xtol=1e-9)
        except ValueError:
            raise MillerError(f"no tail voltage between {inp + 0.05:.2f} and {vdd - 0.2:.2f} V carries the pair "
                              f"at inp = {inp:g} V and vdd = {vdd:g} V") from None
        tail = self._point("m5", bias, vdd - nodes["tail"])
        nodes["mirror"] = self._vgs("m3", tail.id / 2)

        points = {
            "m1": self._point("m1", nodes["tail"] - inp, nodes["tail"] - nodes["mirror"]),
            "m2": self._point("m2", nodes["tail"] - inp, nodes["tail"] - nodes["first"]),
            "m3": self._point("m3", nodes["mirror"], nodes["mirror"]),
            "m4": self._point("m4", nodes["mirror"], nodes["first"]),
            "m5": tail,
            "m6": self._point("m6", nodes["first"], nodes["out"]),
            "m7": second_load,
            "m8": self._point("m8", bias, bias),
        }
        return points, nodes

    def offset_sigma_mv(self, vdd, avt):
        """Pelgrom estimate of the offset: the pair's threshold mismatch and the mirror's, referred to the input."""
        points, _ = self.operating_point(vdd)
        pair, diode = self.devices["m1"], self.devices["m3"]
        sigma_pair = avt[pair.kind] / math.sqrt(pair.width * pair.length * pair.count)
        sigma_mirror = avt[diode.kind] / math.sqrt(diode.width * diode.length * diode.count)
        referred = points["m3"].gm / points["m1"].gm * sigma_mirror
        return math.sqrt(2 * sigma_pair ** 2 + 2 * referred ** 2) * 1e3

    def figures(self, vdd):
        """The figures that the rows name, with every term that goes into them."""
        points, nodes = self.operating_point(vdd)
        pair, mirror, second, load = points["m2"], points["m4"], points["m6"], points["m7"]

        # FOLLOWER AS THE LOAD
        buffer = self.buffer(vdd)
        follower_m1, follower_gain = buffer["m1"], buffer["gain"]

        # PASSIVES AT THIS CORNER
        rz = self.passives.resistance(self.devices["rz"].model, self.devices["rz"].length)
        cc = self.passives.capacitance(self.devices["cc"].width, self.devices["cc"].length)

        # GAIN AND POLES
        first_gain = pair.gm / (pair.gds + mirror.gds)
        second_gain = second.gm / (second.gds + load.gds)
        a0 = first_gain * second_gain
        c1 = second.cgg + pair.cdb + pair.cgd + mirror.cdb + mirror.cgd
        c2 = second.cdb + load.cdb + load.cgd + follower_m1["cgd"] + (1 - follower_gain) * follower_m1["cgs"]
        fu = pair.gm / (2 * math.pi * cc)
        p2 = second.gm * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2)))
        p_rz = 1 / (2 * math.pi * rz * c1)
        p_follower = buffer["bw_mhz"] * 1e6
        zero = 1 / (2 * math.pi * cc * (1 / second.gm - rz))        # negative in the left half plane

        # The mirror's diode node gives a pole and, through the direct path of M2, a zero at twice its frequency
        diode, inverting = points["m3"], points["m1"]
        c_mirror = diode.cgg + mirror.cgg + diode.cdb + inverting.cdb + inverting.cgd
        p_mirror = diode.gm / (2 * math.pi * c_mirror)

        # LOOP ABOVE THE DOMINANT POLE
        # Each higher pole and the mirror's doublet take magnitude as well as phase, so the loop crosses 0 dB a
        # little below fu; the margin is taken where it crosses. A right-half-plane zero takes phase, a left one
        # gives it back.
        def lags_at(frequency):
            return {"p2": math.degrees(math.atan(frequency / p2)),
                    "rz_c1": math.degrees(math.atan(frequency / p_rz)),
                    "follower": math.degrees(math.atan(frequency / p_follower)),
                    "mirror": math.degrees(math.atan(frequency / p_mirror) - math.atan(frequency / (2 * p_mirror))),
                    "zero": math.copysign(math.degrees(math.atan(frequency / abs(zero))), zero)}

        def magnitude(frequency):
            found = fu * follower_gain / frequency * math.hypot(1, frequency / zero)
            for pole in (p2, p_rz, p_follower, p_mirror):
                found /= math.hypot(1, frequency / pole)
            return found * math.hypot(1, frequency / (2 * p_mirror))

        crossing = brentq(lambda frequency: magnitude(frequency) - 1, fu / 10, fu * 10, xtol=1.0)
        lags = lags_at(crossing)
        margin = 90 - sum(lags.values())

        # RANGES AT THIS BIAS
        vsg1 = nodes["tail"] - self.bench.inp
        ranges = {
            "cm_high": vdd - points["m5"].vdsat - vsg1,
            "cm_low": nodes["mirror"] + points["m1"].vdsat - vsg1,
            "out_high": vdd - load.vdsat,
            "out_low": second.vdsat,
        }
        current = self.bench.iref + points["m5"].id + load.id
        return {
            "gain_db": 20 * math.log10(a0 * follower_gain),
            "a0_db": 20 * math.log10(a0),
            "first_gain": first_gain,
            "second_gain": second_gain,
            "follower_gain": follower_gain,
            "ugb_khz": crossing / 1e3,
            "fu_khz": fu / 1e3,
            "pm_deg": margin,
            "idd_ua": current * 1e6,
            "p2_mhz": p2 / 1e6,
            "p_rz_mhz": p_rz / 1e6,
            "p_follower_mhz": p_follower / 1e6,
            "p_mirror_mhz": p_mirror / 1e6,
            "c_mirror_ff": c_mirror * 1e15,
            "zero_mhz": zero / 1e6,
            "lags_deg": lags,
            "c1_ff": c1 * 1e15,
            "c2_ff": c2 * 1e15,
            "cc_pf": cc * 1e12,
            "rz_kohm": rz / 1e3,
            "gm1_us": pair.gm * 1e6,
            "gm6_us": second.gm * 1e6,
            "ranges": ranges,
            "nodes": nodes,
            "points": points,
        }


def threshold_mismatch(library=None):
    """{kind: Pelgrom coefficient of the threshold, V um} of both 5 V devices, from the kit's mismatch parameters."""
    text = (Path(library or corners.library()).parent / "continuous" / "models_global.spice").read_text()
    try:
        return {"pmos": follower.threshold_mismatch(text, PMOS), "nmos": follower.threshold_mismatch(text, NMOS)}
    except follower.FollowerError as error:
        raise MillerError(str(error)) from None


def load_of(design, root="."):
    """The follower's design file that [bench] load names, relative to the project's root."""
    path = Path(root) / bench(design).load
    try:
        return design_file.load(path)
    except design_file.DesignError as error:
        raise MillerError(f"{design.path}: [bench] load: {error}") from None


def relations(design, tables_folder, corner_name, root=".", entry=None):
    """The relations of a design at one corner, with its load from the design file that [bench] names.

    entry gives (process, temperature, res, cap) for a corner that crosses the passives' corners with the
    transistors' own; a table corner's passives are nominal.
    """
    load_design = load_of(design, root)
    process, temp, res, cap = entry or (corners.corner(corner_name).process, corners.corner(corner_name).temp,
                                        "nominal", "nominal")
    table_corner = corners.table_corner(process, temp)
    nfet = tables.load(tables_folder, "nfet", table_corner)
    pfet = tables.load(tables_folder, "pfet", table_corner)
    passives = tables.PassiveCorner(tables.passives(tables_folder, table_corner), res, cap)
    load_fit = body_fit.fit_table(nfet, load_design.devices["m1"].length, load_design.fit_vsb)
    return Relations(design, nfet, pfet, passives, load_design, load_fit)


# PREDICT STIMULUS
LOOP_DECK = Path("benches/miller/loop.sp")
LOOP_FIGURES = ("gain_db", "ugb_khz", "pm_deg", "idd_ua")


def loop_deck(corner, vdd, library, netlists, root="."):
    """The committed loop bench with the model load, temperature, supply and netlists under its title line."""
    path = Path(root) / LOOP_DECK
    if not path.exists():
        raise MillerError(f"loop bench {path} not found; run `aresize benches miller`")
    title, _, body = path.read_text().partition("\n")
    header = [f".lib {library} {corner.process}", f".temp {corner.temp}", f".param vdd={vdd:g}",
              *[f".include {Path(netlist).resolve()}" for netlist in netlists]]
    return "\n".join([title, *header, body])


def simulate_loop(corner, vdd, netlists, folder, root=".", executable=None):
    """loop.gain_db, ugb_khz, pm_deg and idd_ua from one run of the loop bench; a run off the rails is void."""
    deck = loop_deck(corner, vdd, corners.library(), netlists, root)
    log = spice.run(deck, folder, "loop", executable, raw_file=False)
    found = rails.outside(rails.read_voltages(Path(folder) / "loop_op.raw"))
    if found:
        node, value, _ = found[0]
        raise MillerError(f"{log}: {node} sits at {value:.3f} V, outside the rails, so the run is void")
    try:
        loop.check(Path(folder) / "loop_gain.txt")
    except loop.LoopError as error:
        raise MillerError(str(error)) from None
    values = {}
    for name in LOOP_FIGURES:
        numbers = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log.read_text(), re.MULTILINE)
        if not numbers:
            raise MillerError(f"{log}: no value of {name}")
        values[name] = float(numbers[-1])
    return values


# SIZING
# The table has no binding row, so the sizer aims at its stretch rows and at our own supply row at 3.6 V in
# signoff/miller.toml. Each margin is the tolerance to which `aresize predict miller` holds that figure to ngspice;
# the offset sigma, a first-order Pelgrom sum whose 40-sample measure scatters by about 11%, gets 25%.
ROWS = Path("signoff/miller.toml")
STRETCH = True
MARGINS = {
    "loop.gain_db": ("offset", 1.5),
    "loop.ugb_khz": ("value", 0.10),
    "loop.pm_deg": ("offset", 5.0),
    "loop.idd_ua": ("value", 0.03),
    "offset.offset_mv": ("value", 0.25),
}
FIGURES = {"loop.gain_db": "gain_db", "loop.ugb_khz": "ugb_khz", "loop.pm_deg": "pm_deg", "loop.idd_ua": "idd_ua"}
ROW_ORDER = ("offset.offset_mv", "loop.idd_ua", "loop.pm_deg", "loop.ugb_khz", "loop.gain_db")

# CANDIDATES
CURRENT_SOURCE_LENGTH = 4.0         # um, M5, M7 and M8, so that they copy the reference
BRANCHES = ((2, 1, 2), (2, 1, 3), (2, 1, 4), (4, 1, 4), (4, 1, 6), (4, 1, 8))   # units of M8, M5 and M7
PAIR_FINGERS = (1, 2, 4, 8)
PAIR_LENGTHS = (1.0, 2.0, 4.0)
MIRROR_FINGERS = (1, 2, 4)
MIRROR_LENGTHS = (2.0, 4.0, 8.0)
SECOND_FINGERS = (1, 2)
SECOND_LENGTHS = (1.0, 2.0)
CC_SIDES = (6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0, 22.0, 24.0, 26.0)   # um, square MIM
RZ_MODEL = "sky130_fd_pr__res_xhigh_po_0p69"
RZ_LENGTHS = (6.0, 10.0, 14.0, 20.0, 28.0)
PMOS, NMOS = "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5"


def first_corners(names):
    """Hot corners first, where the follower's pole and Rz against 1/gm6 cost the most margin."""
    return sorted(names, key=lambda name: 0 if name.endswith("_hot") else 1)


def candidate_design(branches, pair, mirror, second, cc_side, rz_length, width, conditions=BENCH):
    reference_units, tail_units, load_units = branches
    pair_fingers, pair_length = pair
    mirror_fingers, mirror_length = mirror
    second_fingers, second_length = second

    def mos(name, model, length, count, drain, gate, source, body):
        well = "nwell" if model == PMOS else "substrate"
        return Device(name, model, width, length, count,
                      {"drain": drain, "gate": gate, "source": source, "body": body}, well=well)

    devices = {
        "m1": mos("m1", PMOS, pair_length, pair_fingers, "mirror", "inn", "tail", "tail"),
        "m2": mos("m2", PMOS, pair_length, pair_fingers, "first", "inp", "tail", "tail"),
        "m3": mos("m3", NMOS, mirror_length, mirror_fingers, "mirror", "mirror", "vss", "vss"),
        "m4": mos("m4", NMOS, mirror_length, mirror_fingers, "first", "mirror", "vss", "vss"),
        "m5": mos("m5", PMOS, CURRENT_SOURCE_LENGTH, tail_units, "tail", "bp", "vdd", "vdd"),
        "m6": mos("m6", NMOS, second_length, second_fingers, "out", "first", "vss", "vss"),
        "m7": mos("m7", PMOS, CURRENT_SOURCE_LENGTH, load_units, "out", "bp", "vdd", "vdd"),
        "m8": mos("m8", PMOS, CURRENT_SOURCE_LENGTH, reference_units, "bp", "bp", "vdd", "vdd"),
        "rz": Device("rz", RZ_MODEL, 0.69, rz_length, 1, {"r0": "first", "r1": "zero", "sub": "vss"}, well=""),
        "cc": Device("cc", "sky130_fd_pr__cap_mim_m3_1", cc_side, cc_side, 1, {"c0": "zero", "c1": "out"}, well=""),
    }
    table = {"inp": conditions.inp, "iref": conditions.iref, "load": conditions.load.as_posix(),
             "cload": conditions.cload}
    return Design(NAME, tuple(PORTS), "", None, devices, Path(f"designs/{NAME}.toml"), NETS, table)


def conditions(root="."):
    """The bench conditions that sizing keeps: the design file's [bench] where it exists, else the defaults."""
    path = Path(root) / "designs" / f"{NAME}.toml"
    return bench(design_file.load(path)) if path.exists() else BENCH


def candidates(width, kept=None):
    kept = kept or conditions()
    return [candidate_design(*choice, width, kept)
            for choice in itertools.product(BRANCHES, itertools.product(PAIR_FINGERS, PAIR_LENGTHS),
                                            itertools.product(MIRROR_FINGERS, MIRROR_LENGTHS),
                                            itertools.product(SECOND_FINGERS, SECOND_LENGTHS), CC_SIDES,
                                            RZ_LENGTHS)]


class Model:
    """The op-amp's relations at every corner that the sizer asks for, tables and load read once."""

    def __init__(self, tables_folder, corner_entries, root="."):
        self.root = Path(root)
        self.corners = {}
        for name, (process, temp, res, cap) in corner_entries.items():
            table_corner = corners.table_corner(process, temp)
            measured = tables.passives(tables_folder, table_corner)
            self.corners[name] = (tables.load(tables_folder, "nfet", table_corner),
                                  tables.load(tables_folder, "pfet", table_corner),
                                  tables.PassiveCorner(measured, res, cap))
        self.width = next(iter(self.corners.values()))[0].width
        self.avt = threshold_mismatch()
        self._figures = {}
        self._loads = {}

    def _load(self, design, corner):
        """The load that the design's own [bench] names, its fit and its operating points, kept per corner."""
        path = bench(design).load
        if path not in self._loads:
            self._loads[path] = (load_of(design, self.root), {})
        load_design, fits = self._loads[path]
        if corner not in fits:
            nfet = self.corners[corner][0]
            fits[corner] = (body_fit.fit_table(nfet, load_design.devices["m1"].length, load_design.fit_vsb), {}, {})
        return load_design, fits[corner]

    def relation(self, design, corner):
        nfet, pfet, passives = self.corners[corner]
        load_design, (fit, load_points, operating_points) = self._load(design, corner)
        return Relations(design, nfet, pfet, passives, load_design, fit, load_points, operating_points)

    def figures(self, design, corner, vdd):
        key = (corner, vdd, tuple((name, device.model, device.width, device.length, device.count)
                                  for name, device in design.devices.items()))
        if key not in self._figures:
            self._figures[key] = self.relation(design, corner).figures(vdd)
        return self._figures[key]

    def value(self, design, corner, vdd, figure):
        return self.figures(design, corner, vdd)[FIGURES[figure]]

    def mismatch(self, design, corner, vdd, figure):
        if figure != "offset.offset_mv":
            raise MillerError(f"the sizer has no mismatch relation for {figure}")
        return self.relation(design, corner).offset_sigma_mv(vdd, self.avt)


def design_text(design, evaluator):
    """The design file: sizes, bench conditions, the margins aimed at and the predicted figures at every point."""
    lines = ["# Generated by `aresize size miller` from aresize's tables and signoff/miller.toml; rerun it rather "
             "than edit.",
             f'cell = "{design.cell}"',
             "ports = [" + ", ".join(f'"{port}"' for port in design.ports) + "]",
             "nets = [" + ", ".join(f'"{net}"' for net in design.nets) + "]",
             "",
             *bench_lines(bench(design))]
    for device in design.devices.values():
        lines += sizing.device_text(device) + [""]
    lines += ["[sizing]",
              'objective = "least area of gates, MIM and resistor that meets every row with its margin"',
              'rows = "the stretch rows of signoff/miller.limits.toml, which has no binding row, and our own rows in '
              'signoff/miller.toml: the supply current at 3.6 V and the offset sigma"',
              f"table_width = {evaluator.model.width:g}   # um, every finger and unit",
              f"area_um2 = {sizing.area(design):.4g}",
              "margins = { " + ", ".join(f'"{figure}" = {margin:g}' for figure, (_, margin) in MARGINS.items()) + " }",
              'why = "the tolerance to which aresize predict holds each figure to ngspice: 1.5 dB, 10%, 5 degrees '
              'and 3%; 25% on the Pelgrom offset sigma, whose 40-sample estimate scatters by about 11%"',
              ""]
    supplies = sorted({vdd for row in evaluator.rows for vdd in row.supplies})
    for corner, corner_vdd in evaluator.corners:
        for vdd in sorted({corner_vdd, *supplies}):
            figures = evaluator.model.figures(design, corner, vdd)
            lines += ["[[predicted]]", f'corner = "{corner}"', f"vdd = {vdd:g}"]
            lines += [f"{key} = {figures[key]:.5g}" for key in ("gain_db", "ugb_khz", "pm_deg", "idd_ua")]
            lines.append("")
    return "\n".join(lines)


def outputs(design, evaluator):
    return {design.cell: design_text(design, evaluator)}


# PREDICTIONS
PREDICTIONS = Path("doc/predictions_miller.md")
PREDICT_CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
TOLERANCES = {
    "gain_db": ("absolute", 1.5),
    "ugb_khz": ("relative", 0.10),
    "pm_deg": ("absolute", 5.0),
    "idd_ua": ("relative", 0.03),
}
FIGURE_NAMES = {"gain_db": "loop gain (dB)", "ugb_khz": "unity-gain frequency (kHz)", "pm_deg": "phase margin (deg)",
                "idd_ua": "supply current (uA)"}
ERROR_UNITS = {"gain_db": "dB", "pm_deg": "deg"}
FORMATS = {"ugb_khz": ".1f", "idd_ua": ".4f"}


@dataclass(frozen=True)
class Item:
    cell: str
    kind: str                       # the schematic; the op-amp is not laid out
    path: Path
    load: Path                      # the follower's netlist, the op-amp's load in the loop bench
    root: Path


def predict_items(root):
    root = Path(root)
    conditions = bench(design_file.load(root / "designs" / f"{NAME}.toml"))
    load_cell = design_file.load(root / conditions.load).cell
    found = []
    for path in (root / "cells" / f"{NAME}.spice", root / "cells" / f"{load_cell}.spice"):
        if not path.exists():
            raise predict.PredictError(f"schematic netlist {path} is missing; run `aresize netlist`")
        predict.subckt_ports(path.read_text(errors="replace"), path.stem, path)
    return [Item(NAME, "schematic", root / "cells" / f"{NAME}.spice", root / "cells" / f"{load_cell}.spice", root)]


def predict_tables(folder, corner_name, root="."):
    """The tables, passives and load that the relations read at one corner."""
    load_design = load_of(design_file.load(Path(root) / "designs" / f"{NAME}.toml"), root)
    nfet = tables.load(folder, "nfet", corner_name)
    fit = body_fit.fit_table(nfet, load_design.devices["m1"].length, load_design.fit_vsb)
    return nfet, tables.load(folder, "pfet", corner_name), tables.passives(folder, corner_name), load_design, fit


def predict_deck(corner, vdd, library, items, designs, folder):
    item = items[0]
    return loop_deck(corner, vdd, library, [item.path, item.load], item.root)


def simulated(values, items, log):
    """The loop bench's figures; a run whose operating point leaves the rails, or that printed none, is void."""
    try:
        found = rails.outside(rails.read_voltages(Path(log).parent / "loop_op.raw"))
    except rails.RailError as error:
        raise predict.PredictError(f"{log}: {error}") from None
    if found:
        node, value, _ = found[0]
        raise predict.PredictError(f"{log}: {node} sits at {value:.3f} V, outside the rails, so the run is void")
    try:
        loop.check(Path(log).parent / "loop_gain.txt")
    except loop.LoopError as error:
        raise predict.PredictError(str(error)) from None
    try:
        return [{figure: values[figure] for figure in TOLERANCES}]
    except KeyError as missing:
        raise predict.PredictError(f"{log}: no value {missing} for {items[0].cell}") from None


def predicted(design, context, item, vdd):
    nfet, pfet, passives, load_design, fit = context
    return Relations(design, nfet, pfet, passives, load_design, fit).figures(vdd)


def figures_for(item):
    return list(TOLERANCES)


def report_intro(designs):
    conditions = bench(designs[NAME])
    return ("Each figure is predicted from aresize's own tables at the operating point that they give, with the "
            f"follower of {conditions.load.as_posix()} as the load, and simulated by ngspice in the loop bench "
            "(benches/miller/loop.sp, the deck that signoff runs, in the kit's hsa mode) on the schematic netlists, "
            f"at inp = {conditions.inp:g} V with a {conditions.iref * 1e6:g} uA reference and "
            f"{conditions.cload * 1e12:g} pF on the follower's out, at each corner's own supply. A run whose operating "
            "point leaves the rails by more than 0.1 V is void.")


# HAND-OVER VIEWS
def views(cells_folder, lef_folder, gds_folder):
    """{path: text} of the op-amp's views; it has no layout yet, so no LEF."""
    design = design_file.load(Path("designs") / f"{NAME}.toml")
    directions = {port: PORTS[port][:2] for port in design.ports}
    return {Path(cells_folder) / f"{NAME}.sym": symbol.symbol_text(Path("cells") / f"{NAME}.spice", NAME, directions)}


# DATASHEET
HELD = ("They hold on the schematic, with the follower's schematic as the load, at every corner of "
        "signoff/miller.toml, the kit's resistor and capacitor crossings among them.")
STRETCH_NOTE = ("Stretch rows gate nothing in signoff, so a [[goal]] on the worst figure of each fails CI on a miss. "
                "The supply current at 3.6 V and the offset sigma are rows of our own.")
PREDICTIONS_NOTE = ("aresize predicts loop gain, unity-gain frequency, phase margin and supply current from its own "
                    "tables, and compares them with ngspice in the loop bench (doc/predictions_miller.md).")
REVISIONS = [
    "First release, sized by `aresize size miller` and held at schematic level. It replaces the hand-written starting "
    "design of 806.5 um^2.",
]


def _fingers(device):
    return f"{device.count} finger{'' if device.count == 1 else 's'} of {device.width:g}/{device.length:g} um"


def datasheet_intro(design):
    devices, conditions = design.devices, bench(design)
    units = {name: devices[name].count for name in ("m5", "m7", "m8")}
    tail = conditions.iref * units["m5"] / units["m8"]
    second = conditions.iref * units["m7"] / units["m8"]
    return [
        f"The {design.cell} is a two-stage Miller op-amp on the 5 V devices for 3.0 to 3.6 V, which drives the "
        f"follower as a unity-gain buffer. Its PMOS input pair (M1 and M2, {_fingers(devices['m1'])} each, every "
        f"side in its own n-well on the tail) loads an NMOS mirror ({_fingers(devices['m3'])} each side). The second "
        f"stage M6 ({_fingers(devices['m6'])}) drives out against M7. A bias diode of {units['m8']} PMOS units takes {conditions.iref * 1e6:g} uA out of bp and sets "
        f"{tail * 1e6:g} uA in the tail and {second * 1e6:g} uA in the second stage. Cc is a "
        f"{devices['cc'].width:g} x {devices['cc'].length:g} um MIM capacitor and Rz a {devices['rz'].length:g} um "
        "length of 0.69 um xhigh_po, from the first stage's output to out.",
    ]


def datasheet_notes():
    return []


# RELATIONS, EXPLAINED
def explain(design_path, tables_folder, corner_name, vdd, entry=None):
    """Every device's operating point and each figure with the terms that make it, as text."""
    design = design_file.load(design_path)
    relation = relations(design, tables_folder, corner_name, entry=entry)
    try:
        figures = relation.figures(vdd)
    except (tables.TableError, MillerError) as error:
        raise MillerError(f"no operating point at vdd = {vdd:g} V at {corner_name}: {error}") from None
    points, nodes, ranges = figures["points"], figures["nodes"], figures["ranges"]
    lines = [f"{design.cell} at {corner_name}, vdd = {vdd:g} V, from the tables in {Path(tables_folder).as_posix()}",
             "",
             "nodes (V): " + ", ".join(f"{name} {value:.4f}" for name, value in nodes.items()),
             "",
             "| device | VGS or VSG (V) | VDS or VSD (V) | id (nA) | gm (uS) | gds with isub (nS) | vdsat (mV) | "
             "cgg (fF) | cgd (fF) | cdb (fF) |",
             "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for name, point in points.items():
        lines.append(f"| {name} | {point.vgs:.4f} | {point.vds:.4f} | {point.id * 1e9:.2f} | {point.gm * 1e6:.4f} | "
                     f"{point.gds * 1e9:.4f} | {point.vdsat * 1e3:.1f} | {point.cgg * 1e15:.2f} | "
                     f"{point.cgd * 1e15:.3f} | {point.cdb * 1e15:.2f} |")
    lags = figures["lags_deg"]
    lines += [
        "",
        f"A0 = gm1 / (gds2 + gds4) x gm6 / (gds6 + gds7) = {figures['first_gain']:.2f} x "
        f"{figures['second_gain']:.2f} = {figures['a0_db']:.2f} dB",
        f"loop gain = A0 x follower gain {figures['follower_gain']:.5f} = {figures['gain_db']:.2f} dB",
        f"fu = gm1 / (2 pi Cc) = {figures['gm1_us']:.4f} uS / (2 pi {figures['cc_pf']:.4f} pF) = "
        f"{figures['fu_khz']:.2f} kHz",
        f"C1 = Cgg6 + Cdb2 + Cgd2 + Cdb4 + Cgd4 = {figures['c1_ff']:.2f} fF, C2 = Cdb6 + Cdb7 + Cgd7 + follower Cgd + "
        f"(1 - Av) Cgs = {figures['c2_ff']:.2f} fF",
        f"p2 = gm6 Cc / (2 pi (C1 C2 + Cc (C1 + C2))) = {figures['p2_mhz']:.3f} MHz with gm6 = "
        f"{figures['gm6_us']:.3f} uS",
        f"pole of Rz = {figures['rz_kohm']:.3f} kOhm with C1: {figures['p_rz_mhz']:.3f} MHz",
        f"zero = 1 / (2 pi Cc (1/gm6 - Rz)) = {figures['zero_mhz']:.3f} MHz "
        f"({'left' if figures['zero_mhz'] < 0 else 'right'} half plane)",
        f"follower's pole {figures['p_follower_mhz']:.3f} MHz, mirror's pole {figures['p_mirror_mhz']:.3f} MHz "
        f"on {figures['c_mirror_ff']:.2f} fF with its zero at twice that",
        f"unity-gain frequency {figures['ugb_khz']:.2f} kHz, where the lags are "
        + ", ".join(f"{name} {value:+.2f}" for name, value in lags.items()) + " degrees",
        f"PM = 90 - sum of the lags = {figures['pm_deg']:.2f} degrees",
        f"Idd = Iref + I5 + I7 = {figures['idd_ua']:.4f} uA",
        f"common mode {ranges['cm_low']:.3f} to {ranges['cm_high']:.3f} V against inp = {nodes['inp']:g} V; "
        f"out {ranges['out_low']:.3f} to {ranges['out_high']:.3f} V against {nodes['out']:.3f} V",
    ]
    return "\n".join(lines) + "\n"
