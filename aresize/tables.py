import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from spicelib import RawRead

from aresize import corners, spice

DEVICES = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdb")
AXES = ("length", "vsb", "vgs", "vds")

# BSIM reports these as transcapacitances -dQ/dV, negative in normal operation
NEGATED = ("cgs", "cgd", "cdb")

# Interpolated as logarithms, because they grow exponentially with VGS in weak inversion
LOGARITHMIC = ("id", "gm", "gds", "gmbs")
FLOOR = 1e-30


class TableError(Exception):
    pass


def _sweep(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return tuple(round(start + index * step, 6) for index in range(count))


@dataclass(frozen=True)
class Grid:
    lengths: tuple = (0.5, 1.0, 2.0, 4.0, 8.0)   # um
    width: float = 4.0                           # um, reference width of every finger and unit
    vsb: tuple = _sweep(0.0, 1.8, 0.15)
    vgs: tuple = (0.0, 3.6, 0.05)                # start, stop, step
    vds: tuple = (0.0, 3.6, 0.1)
    devices: tuple = ("nfet", "pfet")

    def axis(self, name):
        return {"length": self.lengths, "vsb": self.vsb, "vgs": _sweep(*self.vgs), "vds": _sweep(*self.vds)}[name]


def path(folder, device, corner_name):
    return Path(folder) / f"{device}_{corner_name}.npz"


# DECK
def _instance(device, length_index, vsb_index):
    return f"x{device[0]}{length_index}_{vsb_index}"


def _probe(device, length_index, vsb_index):
    return f"@m.{_instance(device, length_index, vsb_index)}.m{DEVICES[device]}"


def deck(corner, grid, library):
    """One deck a corner: every device, length and VSB as its own instance under shared VGS and VDS sweeps."""
    lines = [f"aresize device tables, corner {corner.name}",
             f".lib {library} {corner.process}",
             f".temp {corner.temp}",
             "Vgs g 0 0",
             "Vds d 0 0",
             "* PMOS terminals mirror the NMOS ones below ground",
             "Egp gp 0 g 0 -1",
             "Edp dp 0 d 0 -1"]
    saves = []
    for device in grid.devices:
        gate, drain, sign = ("g", "d", -1) if device == "nfet" else ("gp", "dp", 1)
        for length_index, length in enumerate(grid.lengths):
            for vsb_index, vsb in enumerate(grid.vsb):
                name = _instance(device, length_index, vsb_index)
                lines.append(f"Vb{name[1:]} b{name[1:]} 0 {sign * vsb:g}")
                lines.append(f"{name} {drain} {gate} 0 b{name[1:]} {DEVICES[device]} w={grid.width:g} l={length:g}")
                probe = _probe(device, length_index, vsb_index)
                saves += [f"{probe}[{quantity}]" for quantity in QUANTITIES]
    lines += [".save " + " ".join(saves[start:start + 6]) for start in range(0, len(saves), 6)]
    vgs, vds = grid.vgs, grid.vds
    lines.append(f".dc Vgs {vgs[0]:g} {vgs[1]:g} {vgs[2]:g} Vds {vds[0]:g} {vds[1]:g} {vds[2]:g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# RAW FILE
def _trace(raw, present, probe, quantity):
    names = (f"{probe}[{quantity}]", f"i({probe}[{quantity}])", f"v({probe}[{quantity}])")
    for name in names:
        if name in present:
            return np.real(np.asarray(raw.get_trace(name).get_wave(0)))
    raise TableError(f"trace {names[0]} is missing from the raw file")


def parse(raw_path, corner, grid):
    """{device: {quantity: array over (length, vsb, vgs, vds)}} from one corner's raw file."""
    # Read every trace in one pass, because spicelib's lazy reader keeps a copy of the file for each trace
    try:
        raw = RawRead(str(raw_path), traces_to_read="*", verbose=False)
        present = set(raw.get_trace_names())
        sweep = np.real(np.asarray(raw.get_trace("v(v-sweep)").get_wave(0)))
    except Exception as error:
        raise TableError(f"{raw_path}: not a readable raw file ({type(error).__name__}: {error})") from None

    vgs, vds = np.array(grid.axis("vgs")), np.array(grid.axis("vds"))
    points = len(vgs) * len(vds)
    if sweep.size != points or not np.allclose(sweep, np.tile(vgs, len(vds)), atol=1e-9):
        raise TableError(f"{raw_path}: holds {sweep.size} sweep points, the grid wants {points}")

    shape = (len(vds), len(vgs))
    tables = {}
    for device in grid.devices:
        data = {quantity: np.empty((len(grid.lengths), len(grid.vsb), len(vgs), len(vds))) for quantity in QUANTITIES}
        for length_index in range(len(grid.lengths)):
            for vsb_index in range(len(grid.vsb)):
                probe = _probe(device, length_index, vsb_index)
                for quantity in QUANTITIES:
                    wave = _trace(raw, present, probe, quantity)
                    if wave.size != points or not np.all(np.isfinite(wave)):
                        raise TableError(f"{raw_path}: {probe}[{quantity}] is truncated or not finite")
                    values = wave.reshape(shape).T
                    if quantity in NEGATED:
                        values = -values
                    elif quantity in ("id", "vth"):
                        values = np.abs(values)
                    data[quantity][length_index, vsb_index] = values
        tables[device] = data
    return tables


# BUILD
def build_corner(corner_name, folder, grid=Grid(), kit="sky130", executable=None):
    """Runs one corner's deck and writes one table a device, only once every table is read whole."""
    corner = corners.corner(corner_name)
    library = corners.library(kit)
    folder = Path(folder)
    raw = spice.run(deck(corner, grid, library), folder / "run" / corner.name, "tables", executable)
    tables = parse(raw, corner, grid)

    written = []
    for device, data in tables.items():
        final = path(folder, device, corner.name)
        partial = final.with_suffix(".partial.npz")
        np.savez_compressed(partial, **data, **{axis: np.array(grid.axis(axis)) for axis in AXES},
                            width=grid.width, temp=corner.temp, corner=corner.name, process=corner.process,
                            device=device, model=DEVICES[device], kit=kit)
        written.append((partial, final))
    for partial, final in written:
        os.replace(partial, final)
    return [final for _, final in written]


def build(corner_names, folder, grid=Grid(), kit="sky130", jobs=None, executable=None):
    """Builds corners in parallel, one ngspice process and one run folder a corner."""
    for name in corner_names:
        corners.corner(name)
    corners.library(kit)
    if jobs is not None and (isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1):
        raise TableError(f"jobs must be a whole number of at least 1, got {jobs!r}")
    jobs = jobs or min(len(corner_names), os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(build_corner, name, folder, grid, kit, executable) for name in corner_names}
        failures = []
        for name, future in futures.items():
            try:
                future.result()
            except (spice.SpiceError, TableError, corners.CornerError) as error:
                failures.append(f"{name}: {error}")
    if failures:
        raise TableError("table build failed:\n  " + "\n  ".join(failures))


# LOOKUP
def falling_branch(ratio):
    """Start of the run of gm/ID that falls steadily to the top of the VGS sweep.

    Long devices show a second, higher gm/ID peak in deep subthreshold, at a few fA/um, so the greatest value of
    the whole curve is not the start of the branch used for sizing.
    """
    ratio = np.asarray(ratio, dtype=float)
    start = len(ratio) - 1
    while start > 0 and ratio[start - 1] >= ratio[start]:
        start -= 1
    return start


@dataclass
class Table:
    device: str
    corner: str
    temp: float
    width: float
    axes: dict
    data: dict
    _interpolators: dict = field(default_factory=dict, repr=False)

    @classmethod
    def load(cls, file):
        try:
            with np.load(file) as stored:
                axes = {axis: stored[axis] for axis in AXES}
                data = {quantity: stored[quantity] for quantity in QUANTITIES}
                return cls(str(stored["device"]), str(stored["corner"]), float(stored["temp"]),
                           float(stored["width"]), axes, data)
        except FileNotFoundError:
            raise TableError(f"table {file} not found; run `aresize tables` first") from None
        except (KeyError, ValueError, OSError) as error:
            raise TableError(f"table {file} is not readable ({error})") from None

    def _interpolator(self, quantity):
        if quantity not in self._interpolators:
            if quantity not in self.data:
                raise TableError(f"no quantity '{quantity}' in the tables")
            points = (np.log(self.axes["length"]), self.axes["vsb"], self.axes["vgs"], self.axes["vds"])
            values = self.data[quantity]
            if quantity in LOGARITHMIC:
                values = np.log(np.maximum(values, FLOOR))
            self._interpolators[quantity] = RegularGridInterpolator(points, values)
        return self._interpolators[quantity]

    def _check(self, **request):
        for axis, value in request.items():
            low, high = self.axes[axis][0], self.axes[axis][-1]
            values = np.atleast_1d(value)
            if np.any(values < low - 1e-12) or np.any(values > high + 1e-12):
                raise TableError(f"{self.device} {self.corner}: {axis} = {value} lies outside the table's "
                                 f"{low:g} to {high:g}")

    def lookup(self, quantity, length, vgs, vds, vsb):
        """Interpolated quantity at the bias point, linear in log L and in each voltage, never extrapolated."""
        self._check(length=length, vgs=vgs, vds=vds, vsb=vsb)
        arrays = np.broadcast_arrays(np.log(length), vsb, vgs, vds)
        value = self._interpolator(quantity)(np.stack([array.ravel() for array in arrays], axis=-1))
        if quantity in LOGARITHMIC:
            value = np.exp(value)
        return float(value[0]) if arrays[0].ndim == 0 else value.reshape(arrays[0].shape)

    def gm_id(self, target, length, vds, vsb):
        """The bias point of a given gm/ID, with current density, VGS, gds/ID and capacitances per width."""
        self._check(length=length, vds=vds, vsb=vsb)
        vgs = np.linspace(self.axes["vgs"][0], self.axes["vgs"][-1], 20 * (len(self.axes["vgs"]) - 1) + 1)
        current = self.lookup("id", length, vgs, vds, vsb)
        gm = self.lookup("gm", length, vgs, vds, vsb)
        ratio = np.where(current > 10 * FLOOR, gm / current, 0.0)

        peak = falling_branch(ratio)
        branch_vgs, branch = vgs[peak:], ratio[peak:]
        if not branch[-1] <= target <= branch[0]:
            raise TableError(f"{self.device} {self.corner}: gm/ID = {target:g} 1/V lies outside the table's "
                             f"{branch[-1]:.3g} to {branch[0]:.3g} at L = {length:g} um")
        bias = float(np.interp(target, branch[::-1], branch_vgs[::-1]))

        found = {quantity: self.lookup(quantity, length, bias, vds, vsb) for quantity in QUANTITIES}
        return {
            "vgs": bias,
            "gm_id": found["gm"] / found["id"],
            "id_w": found["id"] / self.width,
            "gds_id": found["gds"] / found["id"],
            "vth": found["vth"],
            "vdsat": found["vdsat"],
            **{f"{quantity}_w": found[quantity] / self.width for quantity in ("cgg", "cgs", "cgd", "cdb")},
        }


def load(folder, device, corner_name):
    return Table.load(path(folder, device, corner_name))
