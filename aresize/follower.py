import math
import re
from dataclasses import dataclass, field

from scipy.optimize import brentq

from aresize import fit as body_fit

# BENCH CONDITIONS
VIN = 2.0                           # V
IREF = 1e-6                         # A into bn
CLOAD = 1e-12                       # F on out
SWEEP_VOUT = (0.4, 1.8)             # V, range of the incremental-gain row
SWEEP_POINTS = 8


class FollowerError(Exception):
    pass


# TOPOLOGY
def _net(name):
    """The net of an extracted node: Magic's pieces of net X are named X__something."""
    return name.split("__", 1)[0]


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
    parasitics: Parasitics = field(default_factory=Parasitics)

    @classmethod
    def from_design(cls, design, table, fit, k, parasitics=None):
        m1, mr, mb = (design.devices[name] for name in ("m1", "mr", "mb"))
        check_sizes(design, table)
        return cls(table, fit, m1.width * m1.count, m1.length, mr.width * mr.count, mr.length,
                   mb.width * mb.count, mb.length, k, parasitics or Parasitics())

    def _scale(self, width):
        return width / self.table.width

    def reference_vgs(self):
        def error(vgs):
            return self.table.lookup("id", self.ref_l, vgs, vgs, 0.0) * self._scale(self.ref_w) - IREF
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

    def figures(self, vdd, vin=VIN, rsig=0.0):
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
        cl = CLOAD + sink["cdb"] + self.parasitics.out

        vsb = vout if self.k else 0.0
        overdrive = (vin - vout) - vth_table
        return {
            "vout": vout,
            "shift_mv": (float(self.fit.vth(vsb)) + overdrive) * 1e3,
            "vth_fit": float(self.fit.vth(vsb)),
            "vth_table": vth_table,
            "overdrive_mv": overdrive * 1e3,
            "eta": float(self.fit.eta(vsb)),
            "idd_ua": (IREF + m1["id"]) * 1e6,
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
        for index in range(SWEEP_POINTS):
            vout = SWEEP_VOUT[0] + (SWEEP_VOUT[1] - SWEEP_VOUT[0]) * index / (SWEEP_POINTS - 1)
            vin = self.solve_vin(vout, vdd, vgs_ref)
            m1, sink, _, _ = self.small_signal(vin, vout, vdd, vgs_ref)
            least = min(least, self.gain(m1["gm"], m1["gmbs"], self.k, 1 / m1["gds"], 1 / sink["gds"]))
        return least

    def shift_sigma_mv(self, avt, vdd, vin=VIN, ref_units=1, sink_units=2):
        """Pelgrom estimate: M1's threshold and the mirror's current error, referred to the input."""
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
