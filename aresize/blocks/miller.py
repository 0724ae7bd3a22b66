import cmath
import dataclasses
import functools
import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from aresize import benches, corners, design as design_file, fit as body_fit, predict, sizing, spice, tables
from aresize.blocks import follower, opamp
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
BENCH = opamp.BENCH
bench_lines = opamp.bench_lines


def bench(design):
    """The bench conditions in the design file's [bench] table."""
    return opamp.bench(design, MillerError)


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


# OVERLAP CAPACITANCES FROM THE KIT
# The tables hold BSIM4's intrinsic capacitances only, so the gate's overlap with source and drain is read from the
# kit's model cards and taken at each device's bias by BSIM4's capMod 2 expression.
FET_MODELS, FET_GLOBALS, _NUMBER = opamp.FET_MODELS, opamp.FET_GLOBALS, opamp.NUMBER
OVERLAP_PARAMETERS = ("cgso", "cgdo", "cgsl", "cgdl", "cf", "ckappas", "ckappad", "dwc", "xpart")
OVERLAP_SMOOTHING = 0.02            # V, BSIM4's DELTA_1 in the bias-dependent overlap
DRAIN_SHARE = 0.4                   # of the channel charge in saturation, the kit's 40/60 partition at xpart = 0


@dataclass(frozen=True)
class Overlap:
    """A 5 V device's overlap parameters at one process corner, per metre of gate width."""
    source: float                   # F/m, cgso + cf
    drain: float                    # F/m, cgdo + cf
    source_bias: float              # F/m, cgsl
    drain_bias: float               # F/m, cgdl
    source_kappa: float             # V, ckappas
    drain_kappa: float              # V, ckappad

    @staticmethod
    def _capacitance(width_um, constant, bias, kappa, voltage):
        shifted = voltage + OVERLAP_SMOOTHING
        root = math.sqrt(shifted * shifted + 4 * OVERLAP_SMOOTHING)
        depleted = 0.5 * (shifted - root)
        share = (1 - 1 / math.sqrt(1 - 4 * depleted / kappa)) * (0.5 - 0.5 * shifted / root)
        return width_um * 1e-6 * (constant + bias * (1 - share))

    def gate_source(self, width_um, vgs):
        """F between gate and source at VGS (VSG for the PMOS) on width_um of gate."""
        return self._capacitance(width_um, self.source, self.source_bias, self.source_kappa, vgs)

    def gate_drain(self, width_um, vgd):
        """F between gate and drain at VGD (VDG for the PMOS) on width_um of gate."""
        return self._capacitance(width_um, self.drain, self.drain_bias, self.drain_kappa, vgd)


def _kit_text(path):
    return opamp.kit_text(path, MillerError)


@functools.lru_cache(maxsize=None)
def overlap(model, process, library=None):
    """The overlap parameters of the model's bins at a process corner; every bin must give the same."""
    folder = Path(library or corners.library()).parent
    cards = _kit_text(folder / FET_MODELS)
    body = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends", cards, re.MULTILINE | re.DOTALL)
    if body is None:
        raise MillerError(f"{folder / FET_MODELS}: no subcircuit {model}")
    nominal = re.search(rf"sw_tox_hv_nom\s*=\s*({_NUMBER})", _kit_text(folder / FET_GLOBALS))
    parameters = folder / "continuous" / f"parameters_fet_{process}.spice"
    thickness = re.search(rf"^\.param\s+sw_tox_hv_corner\s*=\s*\{{({_NUMBER})\+corner_factor\*({_NUMBER})\}}",
                          _kit_text(parameters), re.MULTILINE)
    if nominal is None or thickness is None:
        raise MillerError(f"the kit gives no sw_tox_hv_nom in {folder / FET_GLOBALS} or no sw_tox_hv_corner in "
                          f"{parameters} in the form base + corner_factor * step")
    ratio = (float(thickness.group(1)) + float(thickness.group(2))) / float(nominal.group(1))

    values = {}
    for name in OVERLAP_PARAMETERS:
        found = set(re.findall(rf"\b{name}\s*=\s*(\{{{_NUMBER}/sw_func_tox_hv_ratio\}}|{_NUMBER})",
                               body.group(0)))
        if len(found) > 1 or (not found and name != "ckappad"):
            raise MillerError(f"{folder / FET_MODELS}: the bins of {model} give "
                              f"{len(found) or 'no'} values of {name}, and the relations take one")
        if found:
            value = found.pop()
            values[name] = float(value[1:].split("/")[0]) / ratio if value.startswith("{") else float(value)
    # BSIM4 takes ckappad as ckappas where the card leaves it out
    values.setdefault("ckappad", values["ckappas"])
    if values["xpart"] != 0 or values["dwc"] != 0:
        raise MillerError(f"{folder / FET_MODELS}: {model} has xpart = {values['xpart']:g} and dwc = "
                          f"{values['dwc']:g}; the relations take the 40/60 partition and the drawn width, "
                          "which need both at 0")
    return Overlap(values["cgso"] + values["cf"], values["cgdo"] + values["cf"], values["cgsl"], values["cgdl"],
                   values["ckappas"], values["ckappad"])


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
    cgs: float
    cgso: float                     # F, overlap with the source, from the kit
    cgdo: float                     # F, overlap with the drain, from the kit

    @property
    def cdg(self):
        """-dQd/dVg in saturation, taken as the drain's share of cgs."""
        return DRAIN_SHARE * self.cgs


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
        self.load_model = load_design.devices["m1"].model

    @functools.cached_property
    def process(self):
        return corners.corner(self.nfet.corner).process

    def buffer(self, vdd):
        """The follower at the gate voltage that puts its out at inp, which no size of the op-amp moves."""
        key = (vdd, self.bench.inp, self.bench.cload)
        if key not in self.load_points:
            reference = self.load.reference_vgs()
            gate = self.load.solve_vin(self.bench.inp, vdd, reference)
            m1, _, _, _ = self.load.small_signal(gate, self.bench.inp, vdd, reference)
            figures = self.load.figures(vdd, vin=gate)

            # Its gate as the op-amp's out sees it, with the overlaps
            vgs, vds = gate - self.bench.inp, vdd - self.bench.inp
            vsb = self.bench.inp if self.load.k else 0.0
            width, kit = self.load.m1_w, overlap(self.load_model, self.process)
            cgg = self.load.table.value("cgg", self.load.m1_l, vgs, vds, vsb) * width / self.load.table.width
            m1 = dict(m1, cgg=cgg, cgso=kit.gate_source(width, vgs), cgdo=kit.gate_drain(width, vgs - vds))
            self.load_points[key] = {"gate": gate, "m1": m1, "gain": figures["gain"], "bw_mhz": figures["bw_mhz"]}
        return self.load_points[key]

    def _table(self, name):
        return self.pfet if self.devices[name].kind == "pmos" else self.nfet

    def _point(self, name, vgs, vds):
        device, table = self.devices[name], self._table(name)
        found = {quantity: table.value(quantity, device.length, vgs, vds, 0.0)
                 for quantity in ("id", "gm", "vdsat", "cgg", "cgd", "cgs")}
        found["gds"] = table.output_conductance(device.length, vgs, vds, 0.0)
        units = device.count
        kit = overlap(device.model, self.process)
        width = device.width * units
        return Point(vgs, vds, found["id"] * units, found["gm"] * units, found["gds"] * units, found["vdsat"],
                     found["cgg"] * units, found["cgd"] * units, found["cgs"] * units, kit.gate_source(width, vgs),
                     kit.gate_drain(width, vgs - vds))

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

        # GAIN
        first_gain = pair.gm / (pair.gds + mirror.gds)
        second_gain = second.gm / (second.gds + load.gds)
        a0 = first_gain * second_gain
        fu = pair.gm / (2 * math.pi * cc)

        # FIRST STAGE, THE PAIR INTO FIRST HELD AT GROUND
        # The tail sits at half of inn. A saturated drain's charge follows its gate (Cdg), so each transconductance
        # falls as gm - s Cdg, and with the overlaps on inn and mirror this puts right-half-plane zeros near
        # gm / Cdg into the pair and the mirror.
        diode, inverting = points["m3"], points["m1"]
        g_mirror = diode.gm + diode.gds + inverting.gds
        c_mirror = (diode.cgg - diode.cgd - diode.cdg + diode.cgso + mirror.cgg + mirror.cgso + mirror.cgdo
                    + inverting.cgdo)

        gm1, cdg1, cgdo1 = inverting.gm, inverting.cdg, inverting.cgdo
        gm2, cdg2 = pair.gm, pair.cdg
        gm4, cdg4, cgdo4 = mirror.gm, mirror.cdg, mirror.cgdo

        def first_stage(s):
            """Amps into first per volt on inn."""
            mirrored = 0.5 * (gm1 - s * cdg1) - s * cgdo1
            return 0.5 * (gm2 - s * cdg2) + (gm4 - s * (cdg4 + cgdo4)) * mirrored / (g_mirror + s * c_mirror)

        # SECOND STAGE, FIRST AND OUT AS A NETWORK
        # Rz and Cc in series, M6's overlap beside them, and the follower's gate on out, whose share on the
        # follower's source moves with out
        g1 = pair.gds + mirror.gds
        g2 = second.gds + load.gds
        c1 = second.cgg + second.cgso + pair.cgdo + mirror.cgdo
        c2 = load.cgdo
        c_in = follower_m1["cgg"] + follower_m1["cgso"] + follower_m1["cgdo"]
        c_follows = follower_m1["cgso"] + (follower_m1["cgs"] if self.load.k
                                           else follower_m1["cgg"] - follower_m1["cgd"])
        p_follower = buffer["bw_mhz"] * 1e6
        gm6, cdg6, cgd6, cgdo6 = second.gm, second.cdg, second.cgd, second.cgdo

        def second_stage(s, follower):
            """Volts on out per amp into first."""
            compensation = s * cc / (1 + s * rz * cc)
            across = s * cgdo6 + compensation
            y11 = g1 + s * c1 + across
            y12 = -s * cgd6 - across
            y21 = gm6 - s * cdg6 - across
            y22 = g2 + s * (c2 + c_in - c_follows * follower) + across
            return -y21 / (y11 * y22 - y12 * y21)

        def stages(frequency):
            s = 2j * math.pi * frequency
            follower = follower_gain / (1 + s / (2 * math.pi * p_follower))
            return first_stage(s), second_stage(s, follower), follower

        # LOOP AT THE CROSSING
        # The margin is 90 degrees less each stage's lag: the first stage's and the follower's from zero, the second
        # stage's beyond the 90 of its integrator. log |T| is nearly straight in log f, so the search runs on both.
        def log_magnitude(log_frequency):
            into_first, onto_out, follower = stages(math.exp(log_frequency))
            return math.log(abs(into_first * onto_out * follower))

        crossing = math.exp(brentq(log_magnitude, math.log(fu / 10), math.log(fu * 10), xtol=1e-7))
        into_first, onto_out, follower = stages(crossing)
        lags = {"first_stage": -math.degrees(cmath.phase(into_first)),
                "second_stage": -math.degrees(cmath.phase(-1j * onto_out)),
                "follower": -math.degrees(cmath.phase(follower))}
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
            "g_mirror_us": g_mirror * 1e6,
            "c_mirror_ff": c_mirror * 1e15,
            "g1_ns": g1 * 1e9,
            "g2_ns": g2 * 1e9,
            "c1_ff": c1 * 1e15,
            "c2_ff": c2 * 1e15,
            "c_in_ff": c_in * 1e15,
            "c_follows_ff": c_follows * 1e15,
            "p_follower_mhz": p_follower / 1e6,
            "lags_deg": lags,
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
    return opamp.threshold_mismatch(MillerError, library)


def load_of(design, root="."):
    """The follower's design file that [bench] load names, relative to the project's root."""
    return opamp.load_of(design, root, MillerError)


def relations(design, tables_folder, corner_name, root=".", entry=None, warm=False):
    """The relations of a design at one corner (opamp.relations); warm puts Rz's body at the kit's tc1 and tc2."""
    return opamp.relations(Relations, design, tables_folder, corner_name, root, entry, warm, MillerError)


# PREDICT STIMULUS
LOOP_DECK = Path("benches/miller/loop.sp")
LOOP_FIGURES = ("gain_db", "ugb_khz", "pm_deg", "idd_ua")


def loop_deck(corner, vdd, library, netlists, root="."):
    """The committed loop bench with the model load, temperature, supply and netlists under its title line."""
    path = Path(root) / LOOP_DECK
    if not path.exists():
        raise MillerError(f"loop bench {path} not found; run `aresize benches miller`")
    return opamp.deck_text(path.read_text(), corner, vdd, library, netlists)


def simulate_loop(corner, vdd, netlists, folder, root=".", executable=None):
    """loop.gain_db, ugb_khz, pm_deg and idd_ua from one run of the loop bench; a run off the rails is void."""
    deck = loop_deck(corner, vdd, corners.library(), netlists, root)
    log = spice.run(deck, folder, "loop", executable, raw_file=False)
    opamp.check_run(folder, log, MillerError)
    return opamp.printed(log, LOOP_FIGURES, MillerError)


# SIZING
# The table has no binding row, so the sizer aims at its stretch rows and at our own supply row at 3.6 V in
# signoff/miller.toml. Each margin is the tolerance to which `aresize predict miller` holds that figure to ngspice;
# the offset sigma, a first-order Pelgrom sum whose 40-sample measure scatters by about 11%, gets 25%.
ROWS = Path("signoff/miller.toml")
STRETCH = True
TOLERANCES = {
    "gain_db": ("absolute", 1.5),
    "ugb_khz": ("relative", 0.10),
    "pm_deg": ("absolute", 5.0),
    "idd_ua": ("relative", 0.03),
}
MARGINS = opamp.margins(TOLERANCES, 0.25)
MARGINS["loop_warm.pm_deg"] = MARGINS["loop.pm_deg"]
FIGURES = {f"loop.{figure}": figure for figure in TOLERANCES}
WARM_FIGURES = {"loop_warm.pm_deg": "pm_deg"}    # with Rz's body at the kit's tc1 and tc2, which ngspice leaves out
ROW_ORDER = ("offset.offset_mv", "loop_warm.pm_deg", "loop.pm_deg", "loop.ugb_khz", "loop.gain_db", "loop.idd_ua")
SIZING_BATCH = 4096                 # candidates a process judges between looks for a pass, of 142,560 in all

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
    return Design(NAME, tuple(PORTS), None, devices, Path(f"designs/{NAME}.toml"), NETS, table)


def conditions(root="."):
    """The bench conditions that sizing keeps: the design file's [bench] where it exists, else the defaults."""
    return opamp.kept_conditions(NAME, root, MillerError)


def candidates(width, kept=None):
    kept = kept or conditions()
    return [candidate_design(*choice, width, kept)
            for choice in itertools.product(BRANCHES, itertools.product(PAIR_FINGERS, PAIR_LENGTHS),
                                            itertools.product(MIRROR_FINGERS, MIRROR_LENGTHS),
                                            itertools.product(SECOND_FINGERS, SECOND_LENGTHS), CC_SIDES,
                                            RZ_LENGTHS)]


class Model(opamp.Model):
    """The op-amp's relations at every corner that the sizer asks for, tables and load read once."""
    RELATIONS = Relations
    ERROR = MillerError

    def value(self, design, corner, vdd, figure):
        if figure in WARM_FIGURES:
            return self.figures(design, corner, vdd, warm=True)[WARM_FIGURES[figure]]
        return self.figures(design, corner, vdd)[FIGURES[figure]]


def design_text(design, evaluator):
    """The design file: sizes, bench conditions, the margins aimed at and the predicted figures at every point."""
    lines = opamp.design_lines(design, bench(design), ROWS)
    lines += ["[sizing]",
              'objective = "least area of gates, MIM and resistor that meets every row with its margin"',
              'rows = "the stretch rows of signoff/miller.limits.toml, which has no binding row, and our own rows in '
              'signoff/miller.toml: the supply current at 3.6 V, the offset sigma and the phase margin with Rz at '
              'the kit\'s temperature coefficients"',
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
            lines.append(f"pm_deg_warm = {evaluator.model.figures(design, corner, vdd, warm=True)['pm_deg']:.5g}")
            lines.append("")
    return "\n".join(lines)


def outputs(design, evaluator):
    return {design.cell: design_text(design, evaluator)}


# PREDICTIONS
PREDICTIONS = Path("doc/predictions_miller.md")
PREDICT_CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
FIGURE_NAMES = {"gain_db": "loop gain (dB)", "ugb_khz": "unity-gain frequency (kHz)", "pm_deg": "phase margin (deg)",
                "idd_ua": "supply current (uA)"}
ERROR_UNITS = {"gain_db": "dB", "pm_deg": "deg"}
FORMATS = {"ugb_khz": ".1f", "idd_ua": ".4f"}


def predict_items(root):
    return opamp.predict_items(NAME, root, MillerError)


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
    opamp.check_run(Path(log).parent, log, predict.PredictError)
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
                "The supply current at 3.6 V, the offset sigma and the phase margin with Rz at the kit's temperature "
                "coefficients are rows of our own.")
PREDICTIONS_NOTE = ("aresize predicts loop gain, unity-gain frequency, phase margin and supply current from its own "
                    "tables, and compares them with ngspice in the loop bench (doc/predictions_miller.md).")
LOOP_PLOT = Path("doc/datasheet_miller_loop.png")
LOOP_NETLIST = "schematic"
REVISIONS = [
    "First release, sized by `aresize size miller` and held at schematic level. It replaces the hand-written starting "
    "design of 806.5 um^2.",
    "Second release, sized again at 559.3 um^2 against 507.3. The loop bench measures the loop gain by double "
    "injection, which read the first release's margin 0.67 degrees lower at tt than the inductor and capacitor break "
    "did (tests/test_miller_loop_break.py, 2026-12-25). The relation now holds the overlap capacitances and each saturated drain's charge, and the sizer holds the "
    "phase margin both with Rz flat in temperature, as ngspice 45 simulates it, and with Rz at the kit's coefficients. "
    "The second stage runs at 1 uA and the tail at 0.25 uA, so the supply current falls from 3.0 to 2.26 uA.",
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
    return ["ngspice 45 applies no temperature coefficient to the xhigh_po body, whose value is an expression, while "
            "the kit's model gives it tc1 = -1.47e-3 - 5e-7 x rsheet and tc2 = 2.7e-6 about 25 C. The row "
            "phase_margin_warm is the phase margin with Rz's drawn length scaled by those coefficients at each "
            "corner's temperature and resistor corner, and stands beside phase_margin, the margin with Rz flat. "
            "Silicon is expected to follow phase_margin_warm.", ""]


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
             "cgg (fF) | cgd (fF) | cgs (fF) | cgso (fF) | cgdo (fF) |",
             "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for name, point in points.items():
        lines.append(f"| {name} | {point.vgs:.4f} | {point.vds:.4f} | {point.id * 1e9:.2f} | {point.gm * 1e6:.4f} | "
                     f"{point.gds * 1e9:.4f} | {point.vdsat * 1e3:.1f} | {point.cgg * 1e15:.2f} | "
                     f"{point.cgd * 1e15:.3f} | {point.cgs * 1e15:.2f} | {point.cgso * 1e15:.3f} | "
                     f"{point.cgdo * 1e15:.3f} |")
    lags = figures["lags_deg"]
    lines += [
        "",
        f"A0 = gm1 / (gds2 + gds4) x gm6 / (gds6 + gds7) = {figures['first_gain']:.2f} x "
        f"{figures['second_gain']:.2f} = {figures['a0_db']:.2f} dB",
        f"loop gain = A0 x follower gain {figures['follower_gain']:.5f} = {figures['gain_db']:.2f} dB",
        f"fu = gm1 / (2 pi Cc) = {figures['gm1_us']:.4f} uS / (2 pi {figures['cc_pf']:.4f} pF) = "
        f"{figures['fu_khz']:.2f} kHz",
        f"Cdg = {DRAIN_SHARE:g} Cgs, the drain's share of the channel charge in saturation; cgso and cgdo are the "
        "kit's overlaps at each device's bias",
        f"mirror: gm3 + gds3 + gds1 = {figures['g_mirror_us']:.4f} uS on Cm = Cgg3 - Cgd3 - Cdg3 + Cgso3 + Cgg4 + "
        f"Cgso4 + Cgdo4 + Cgdo1 = {figures['c_mirror_ff']:.2f} fF",
        "first stage, amps into first per volt on inn: (gm2 - s Cdg2) / 2 + (gm4 - s (Cdg4 + Cgdo4)) "
        "((gm1 - s Cdg1) / 2 - s Cgdo1) / (gm3 + gds3 + gds1 + s Cm)",
        f"C1 = Cgg6 + Cgso6 + Cgdo2 + Cgdo4 = {figures['c1_ff']:.3f} fF, C2 = Cgdo7 = {figures['c2_ff']:.3f} fF, "
        f"g1 = gds2 + gds4 = {figures['g1_ns']:.4f} nS, g2 = gds6 + gds7 = {figures['g2_ns']:.4f} nS",
        f"Rz = {figures['rz_kohm']:.3f} kOhm in series with Cc = {figures['cc_pf']:.4f} pF: Yc = s Cc / (1 + s Rz Cc)",
        f"follower: gain {figures['follower_gain']:.5f}, pole {figures['p_follower_mhz']:.4f} MHz, "
        "Af = gain / (1 + s / (2 pi pole)); "
        f"its gate Cin = Cgg + Cgso + Cgdo = {figures['c_in_ff']:.3f} fF, of which Cf = {figures['c_follows_ff']:.3f} "
        "fF on its source follows out",
        "second stage, volts on out per amp into first: -y21 / (y11 y22 - y12 y21) with y11 = g1 + s (C1 + Cgdo6) + "
        "Yc, y12 = -s (Cgd6 + Cgdo6) - Yc, y21 = gm6 - s (Cdg6 + Cgdo6) - Yc, y22 = g2 + s (C2 + Cgdo6 + Cin - Cf Af) "
        "+ Yc",
        f"unity-gain frequency {figures['ugb_khz']:.2f} kHz, where the lags are "
        + ", ".join(f"{name.replace('_', ' ')} {value:+.2f}" for name, value in lags.items())
        + " degrees, the second stage's beyond 90",
        f"PM = 90 - sum of the lags = {figures['pm_deg']:.2f} degrees",
        f"Idd = Iref + I5 + I7 = {figures['idd_ua']:.4f} uA",
        f"common mode {ranges['cm_low']:.3f} to {ranges['cm_high']:.3f} V against inp = {nodes['inp']:g} V; "
        f"out {ranges['out_low']:.3f} to {ranges['out_high']:.3f} V against {nodes['out']:.3f} V",
    ]
    return "\n".join(lines) + "\n"
