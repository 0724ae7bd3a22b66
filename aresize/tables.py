import bisect
import functools
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from spicelib import RawRead

from aresize import corners, spice

DEVICES = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdb", "isub")
AXES = ("length", "vsb", "vgs", "vds")

# BSIM reports these as transcapacitances -dQ/dV, negative in normal operation
NEGATED = ("cgs", "cgd", "cdb")

# Interpolated as logarithms, because they grow exponentially with VGS in weak inversion
LOGARITHMIC = ("id", "gm", "gds", "gmbs", "isub")
FLOOR = 1e-30


# Passives measured in the same deck
RESISTORS = {f"sky130_fd_pr__res_xhigh_po_{name}": width
             for name, width in (("0p35", 0.35), ("0p69", 0.69), ("1p41", 1.41), ("2p85", 2.85), ("5p73", 5.73))}
RESISTOR_LENGTHS = (1.0, 10.0, 100.0)                            # um, the ends set the line and the middle checks it
RESISTOR_BIAS = 0.1                                              # V, r0 to r1
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
CAPACITOR_SIZES = ((2.0, 2.0), (40.0, 40.0), (2.0, 40.0))        # um, w and l; the squares set the fit
LINE_LIMIT = 0.005                                               # largest miss of the middle point on the fit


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


def passives_path(folder, corner_name):
    return Path(folder) / f"passives_{corner_name}.npz"


# DECK
def _instance(device, length_index, vsb_index):
    return f"x{device[0]}{length_index}_{vsb_index}"


def _probe(device, length_index, vsb_index):
    return f"@m.{_instance(device, length_index, vsb_index)}.m{DEVICES[device]}"


def deck(corner, grid, library):
    """One deck a corner: every device, length and VSB as its own instance under shared VGS and VDS sweeps,
    and the passives at a fixed bias."""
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
    lines += _passive_lines()
    vgs, vds = grid.vgs, grid.vds
    lines.append(f".dc Vgs {vgs[0]:g} {vgs[1]:g} {vgs[2]:g} Vds {vds[0]:g} {vds[1]:g} {vds[2]:g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _resistor(model_index, length_index):
    return f"r{model_index}_{length_index}"


def _capacitor_probe(size_index):
    return f"@c.xc{size_index}.c1[capacitance]"


def _passive_lines():
    """Passives after every device, on nodes of their own, so the device lines and node numbers stay as they were."""
    # Any added node still moves the device figures by rounding in the solver, about 1e-14 of full scale, with
    # the pfet's cgs and cdb at VGS = VDS = 0 (some 1e-17 F) moving more. The body-effect fit does not see it.

    # The body's voltage coefficient moves R by under 0.05% at 0.1 V, and sub and r1 on ground keep the kit's
    # substrate term at exactly one.
    lines = [f"* Passives, every resistor at {RESISTOR_BIAS:g} V from r0 to r1 with r1 and sub on ground"]
    saves = []
    for model_index, model in enumerate(RESISTORS):
        for length_index, length in enumerate(RESISTOR_LENGTHS):
            node = _resistor(model_index, length_index)
            lines.append(f"V{node} {node} 0 {RESISTOR_BIAS:g}")
            lines.append(f"x{node} {node} 0 0 {model} l={length:g}")
            saves.append(f"i(v{node})")

    # The MIM capacitance is read as the inner capacitor's value, so both plates can sit on ground
    for size_index, (width, length) in enumerate(CAPACITOR_SIZES):
        lines.append(f"xc{size_index} 0 0 {CAPACITOR} w={width:g} l={length:g}")
        saves.append(_capacitor_probe(size_index))
    lines += [".save " + " ".join(saves[start:start + 6]) for start in range(0, len(saves), 6)]
    return lines


# RAW FILE
def _trace(raw, present, probe, quantity):
    names = (f"{probe}[{quantity}]", f"i({probe}[{quantity}])", f"v({probe}[{quantity}])")
    for name in names:
        if name in present:
            return np.real(np.asarray(raw.get_trace(name).get_wave(0)))
    raise TableError(f"trace {names[0]} is missing from the raw file")


def _read(raw_path, grid):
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
    return raw, present


def parse(raw_path, corner, grid):
    """{device: {quantity: array over (length, vsb, vgs, vds)}} from one corner's raw file."""
    return _devices(*_read(raw_path, grid), raw_path, grid)


def _devices(raw, present, raw_path, grid):
    vgs, vds = grid.axis("vgs"), grid.axis("vds")
    points = len(vgs) * len(vds)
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
                    elif quantity in ("id", "vth", "isub"):
                        values = np.abs(values)
                    data[quantity][length_index, vsb_index] = values
        tables[device] = data
    return tables


def _constant(raw, present, raw_path, names, points):
    for name in names:
        if name in present:
            wave = np.real(np.asarray(raw.get_trace(name).get_wave(0)))
            break
    else:
        raise TableError(f"{raw_path}: trace {names[0]} is missing from the raw file")
    if wave.size != points or not np.all(np.isfinite(wave)):
        raise TableError(f"{raw_path}: {names[0]} is truncated or not finite")

    # Bias and sizes are fixed over the sweep, so the value may move only within the solver's tolerance
    if np.ptp(wave) > 1e-6 * np.max(np.abs(wave)):
        raise TableError(f"{raw_path}: {names[0]} moves over the sweep, from {wave.min():g} to {wave.max():g}")
    return float(wave[0])


def _line(raw_path, name, size, measured, fitted, unit):
    miss = fitted / measured - 1
    if not abs(miss) <= LINE_LIMIT:
        raise TableError(f"{raw_path}: {name} at {size} um is {measured:.6g} {unit}, {100 * miss:+.2f}% off the "
                         f"fit of the other two sizes, more than {100 * LINE_LIMIT:g}% allowed")


def parse_passives(raw_path, grid):
    """Resistor and MIM figures from one corner's raw file, with the fits that the reader uses."""
    return _passives(*_read(raw_path, grid), raw_path, grid)


def _passives(raw, present, raw_path, grid):
    points = len(grid.axis("vgs")) * len(grid.axis("vds"))

    # Resistors, R = sheet * l + end
    resistance = np.empty((len(RESISTORS), len(RESISTOR_LENGTHS)))
    for model_index in range(len(RESISTORS)):
        for length_index in range(len(RESISTOR_LENGTHS)):
            source = f"v{_resistor(model_index, length_index)}"
            current = _constant(raw, present, raw_path, (f"i({source})", f"{source}#branch"), points)
            resistance[model_index, length_index] = -RESISTOR_BIAS / current if current else np.inf
    if not np.all(np.isfinite(resistance)) or np.any(resistance <= 0):
        raise TableError(f"{raw_path}: a resistor reads no finite positive resistance")
    short, middle, long = RESISTOR_LENGTHS
    sheet = (resistance[:, 2] - resistance[:, 0]) / (long - short)
    end = resistance[:, 0] - sheet * short
    for model_index, model in enumerate(RESISTORS):
        fitted = sheet[model_index] * middle + end[model_index]
        _line(raw_path, model, f"{middle:g}", resistance[model_index, 1], fitted, "Ohm")

    # MIM capacitor, C = area * (w + offset) * (l + offset)
    capacitance = np.array([_constant(raw, present, raw_path, (_capacitor_probe(index),), points)
                            for index in range(len(CAPACITOR_SIZES))])
    if np.any(capacitance <= 0):
        raise TableError(f"{raw_path}: the MIM capacitor reads no positive capacitance")
    (small, _), (large, _), (width, length) = CAPACITOR_SIZES
    root = np.sqrt(capacitance)
    area = ((root[1] - root[0]) / (large - small)) ** 2
    offset = root[0] / np.sqrt(area) - small
    _line(raw_path, CAPACITOR, f"{width:g} x {length:g}", capacitance[2],
          area * (width + offset) * (length + offset), "F")

    return {"models": np.array(list(RESISTORS)), "widths": np.array(list(RESISTORS.values())),
            "lengths": np.array(RESISTOR_LENGTHS), "resistance": resistance, "sheet": sheet, "end": end,
            "bias": RESISTOR_BIAS, "capacitor": CAPACITOR, "capacitor_sizes": np.array(CAPACITOR_SIZES),
            "capacitance": capacitance, "area": area, "offset": offset}


# BUILD
def build_corner(corner_name, folder, grid=Grid(), kit="sky130", executable=None):
    """Runs one corner's deck and writes one table a device and the passives, only once every one is read whole."""
    corner = corners.corner(corner_name)
    library = corners.library(kit)
    folder = Path(folder)
    raw = spice.run(deck(corner, grid, library), folder / "run" / corner.name, "tables", executable)
    contents = _read(raw, grid)
    tables = _devices(*contents, raw, grid)
    measured = _passives(*contents, raw, grid)

    written = []
    for device, data in tables.items():
        final = path(folder, device, corner.name)
        partial = final.with_suffix(".partial.npz")
        np.savez_compressed(partial, **data, **{axis: np.array(grid.axis(axis)) for axis in AXES},
                            width=grid.width, temp=corner.temp, corner=corner.name, process=corner.process,
                            device=device, model=DEVICES[device], kit=kit)
        written.append((partial, final))
    final = passives_path(folder, corner.name)
    partial = final.with_suffix(".partial.npz")
    np.savez_compressed(partial, **measured, temp=corner.temp, corner=corner.name, process=corner.process, kit=kit)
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
    _axes_lists: dict = field(default_factory=dict, repr=False)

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

    def value(self, quantity, length, vgs, vds, vsb):
        """lookup() at one bias point, by the same multilinear interpolation, without its overhead."""
        interpolator = self._interpolator(quantity)
        if quantity not in self._axes_lists:
            self._axes_lists[quantity] = [list(axis) for axis in interpolator.grid]
        cell, weights = [], []
        for name, axis, coordinate in zip(("length", "vsb", "vgs", "vds"), self._axes_lists[quantity],
                                          (math.log(length), vsb, vgs, vds)):
            if not axis[0] - 1e-12 <= coordinate <= axis[-1] + 1e-12:
                shown = length if name == "length" else coordinate
                raise TableError(f"{self.device} {self.corner}: {name} = {shown} lies outside the table's "
                                 f"{self.axes[name][0]:g} to {self.axes[name][-1]:g}")
            index = min(max(bisect.bisect_right(axis, coordinate) - 1, 0), len(axis) - 2)
            cell.append(slice(index, index + 2))
            weights.append((coordinate - axis[index]) / (axis[index + 1] - axis[index]))
        corners_ = interpolator.values[tuple(cell)]
        for weight in weights:
            corners_ = corners_[0] * (1 - weight) + corners_[1] * weight
        found = float(corners_)
        return math.exp(found) if quantity in LOGARITHMIC else found

    def output_conductance(self, length, vgs, vds, vsb, step=0.05):
        """gds plus the slope of the impact-ionisation current against VDS.

        BSIM reports the drain-to-body current isub apart from gds. With the body on the source it loads the drain
        as well; in a 0.25 uA PMOS at ss 85 C, VSD 1.27 V, it adds a third to gds.
        """
        low = max(vds - step, self.axes["vds"][0])
        high = min(vds + step, self.axes["vds"][-1])
        slope = (self.value("isub", length, vgs, high, vsb) - self.value("isub", length, vgs, low, vsb)) / (high - low)
        return self.value("gds", length, vgs, vds, vsb) + slope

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
    if device not in DEVICES:
        raise TableError(f"unknown device '{device}' (known: {', '.join(DEVICES)})")
    return Table.load(path(folder, device, corner_name))


# PASSIVES
def _inside(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise TableError(f"{name} must be a number in um, got {value!r}")
    if not low - 1e-12 <= value <= high + 1e-12:
        raise TableError(f"{name} = {value} um lies outside the measured {low:g} to {high:g} um")


@dataclass(frozen=True)
class Passives:
    corner: str
    temp: float
    sheet: dict               # Ohm/um, by model
    end: dict                 # Ohm, by model
    resistor_lengths: tuple   # um, shortest and longest measured
    area: float               # F/um^2
    offset: float             # um, added to MIM width and length
    capacitor_widths: tuple   # um, narrowest and widest measured
    capacitor_lengths: tuple  # um, shortest and longest measured

    @classmethod
    def load(cls, file):
        try:
            with np.load(file) as stored:
                models = [str(model) for model in stored["models"]]
                sheet, end = stored["sheet"].astype(float), stored["end"].astype(float)
                lengths = stored["lengths"].astype(float)
                resistance = stored["resistance"].astype(float)
                sizes = stored["capacitor_sizes"].astype(float)
                capacitance = stored["capacitance"].astype(float)
                area, offset = float(stored["area"]), float(stored["offset"])
                corner, temp = str(stored["corner"]), float(stored["temp"])
        except FileNotFoundError:
            raise TableError(f"passives {file} not found; run `aresize tables` first") from None
        except (KeyError, ValueError, TypeError, OSError) as error:
            raise TableError(f"passives {file} is not readable ({error})") from None

        if (not models or sheet.shape != (len(models),) or end.shape != (len(models),) or lengths.ndim != 1
                or lengths.size < 2 or resistance.shape != (len(models), lengths.size) or sizes.ndim != 2
                or sizes.shape[1] != 2 or capacitance.shape != (len(sizes),)):
            raise TableError(f"passives {file} is not readable (arrays of the wrong shape)")
        figures = np.concatenate([sheet, end, lengths, resistance.ravel(), sizes.ravel(), capacitance,
                                  [area, offset, temp]])
        if (not np.all(np.isfinite(figures)) or np.any(sheet <= 0) or np.any(resistance <= 0)
                or np.any(sheet * lengths[0] + end <= 0) or np.any(capacitance <= 0) or area <= 0
                or np.any(sizes + offset <= 0)):
            raise TableError(f"passives {file} is not readable (a zero, negative or non-finite figure)")
        return cls(corner, temp, dict(zip(models, sheet.tolist())), dict(zip(models, end.tolist())),
                   (float(lengths.min()), float(lengths.max())), area, offset,
                   (float(sizes[:, 0].min()), float(sizes[:, 0].max())),
                   (float(sizes[:, 1].min()), float(sizes[:, 1].max())))

    def resistance(self, model, length_um):
        """Resistance in Ohm of one xhigh_po resistor at the measured bias."""
        if model not in self.sheet:
            raise TableError(f"unknown resistor '{model}' (known: {', '.join(self.sheet)})")
        _inside("resistor length", length_um, *self.resistor_lengths)
        return self.sheet[model] * length_um + self.end[model]

    def capacitance(self, width_um, length_um):
        """Capacitance in F of one MIM capacitor."""
        _inside("MIM width", width_um, *self.capacitor_widths)
        _inside("MIM length", length_um, *self.capacitor_lengths)
        return self.area * (width_um + self.offset) * (length_um + self.offset)


# The kit's resistor and capacitor corners, each a parameter file beside the nominal one
PASSIVE_CORNERS = {"low": "low", "high": "high", "nominal": "nom"}
PASSIVE_PARAMETERS = {"sw_sky130_fd_pr__res_xhigh_po_rs": "res", "sw_cap_mim_ca": "cap", "sw_cap_mim_dw": "cap"}


@functools.lru_cache(maxsize=None)
def passive_parameter(name, corner_name, library=None):
    """A resistor or capacitor parameter of the kit at one of its corners, with signoff's corner_factor of 1."""
    if name not in PASSIVE_PARAMETERS or corner_name not in PASSIVE_CORNERS:
        raise TableError(f"no parameter {name} at a corner '{corner_name}' (known: {', '.join(PASSIVE_CORNERS)})")
    path = (Path(library or corners.library()).parent / "continuous"
            / f"parameters_{PASSIVE_PARAMETERS[name]}_{PASSIVE_CORNERS[corner_name]}.spice")
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TableError(f"the kit's parameter file {path} is missing") from None
    found = re.search(rf"^\.param {name} = \{{([-+.0-9eE]+)\+corner_factor\*([-+.0-9eE]+)\}}", text, re.MULTILINE)
    if found is None:
        raise TableError(f"{path}: no {name} in the form base + corner_factor * step")
    return float(found.group(1)) + float(found.group(2))


# The xhigh_po body's temperature model, read from the combined library because ngspice 45 ignores it
RESISTOR_SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
RESISTOR_MODELS = Path("continuous") / "models_resistors.spice"
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class ResistorTemperature:
    """The xhigh_po body's temperature model in the kit: tc1 = base + per_sheet x rsheet, tc2, about tnom."""
    tc1_base: float
    tc1_per_sheet: float
    tc2: float
    tnom: float
    length_offset: float            # um, l - leff of the body

    def body_scale(self, temp, sheet):
        """R_body(temp) / R_body(tnom) at the sheet resistance rsheet in Ohm/sq."""
        delta = temp - self.tnom
        return 1 + (self.tc1_base + self.tc1_per_sheet * sheet) * delta + self.tc2 * delta ** 2

    def scaled_length(self, length_um, temp, sheet):
        """The drawn length whose body at tnom has the resistance of length_um's body at temp."""
        return (length_um - self.length_offset) * self.body_scale(temp, sheet) + self.length_offset


@functools.lru_cache(maxsize=None)
def resistor_temperature(library=None):
    """tc1, tc2, tnom and the body's length offset of the kit's xhigh_po, read from the combined library."""
    path = Path(library or corners.library()).parent / RESISTOR_MODELS
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TableError(f"the kit's resistor models {path} are missing") from None
    body = re.search(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if body is None:
        raise TableError(f"{path}: no subcircuit sky130_fd_pr__res_xhigh_po")
    model = re.search(rf"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{{({_NUMBER})({_NUMBER})\*{RESISTOR_SHEET}\}}\s+"
                      rf"tc2\s*=\s*({_NUMBER})\s+tnom\s*=\s*({_NUMBER})\s*$", body.group(0), re.MULTILINE)
    offset = re.search(rf"leff\s*=\s*\{{l-({_NUMBER})\}}", body.group(0))
    if model is None or offset is None:
        raise TableError(f"{path}: the body model resbody or leff of sky130_fd_pr__res_xhigh_po is "
                         "not in the form tc1 = {A+B*rsheet} tc2 = C tnom = D, leff = {l-E}")
    return ResistorTemperature(*(float(model.group(index)) for index in range(1, 5)), float(offset.group(1)))


def resistor_sheet(res_corner, library=None):
    """The kit's xhigh_po sheet resistance in Ohm/sq at a resistor corner (nominal, low or high)."""
    return passive_parameter(RESISTOR_SHEET, res_corner, library)


@dataclass(frozen=True)
class PassiveCorner:
    """One table corner's passives at a resistor and capacitor corner of the kit.

    The sheet part of R scales with the kit's sheet resistance, and C with its area capacitance and width offset.
    """
    measured: object
    res: str = "nominal"
    cap: str = "nominal"
    warm: bool = False              # the body's tc1 and tc2 at the table's temperature, which ngspice leaves out

    def resistance(self, model, length_um):
        parameter = "sw_sky130_fd_pr__res_xhigh_po_rs"
        if self.warm:
            length_um = resistor_temperature().scaled_length(length_um, self.measured.temp, resistor_sheet(self.res))
        scale = passive_parameter(parameter, self.res) / passive_parameter(parameter, "nominal")
        end = self.measured.end[model]
        return (self.measured.resistance(model, length_um) - end) * scale + end

    def capacitance(self, width_um, length_um):
        area = passive_parameter("sw_cap_mim_ca", self.cap) / passive_parameter("sw_cap_mim_ca", "nominal")
        shift = (passive_parameter("sw_cap_mim_dw", self.cap) - passive_parameter("sw_cap_mim_dw", "nominal")) * 1e6
        nominal = self.measured.capacitance(width_um, length_um)
        offset = self.measured.offset
        return (nominal * area * (width_um + offset + shift) * (length_um + offset + shift)
                / ((width_um + offset) * (length_um + offset)))


def passives(folder, corner_name):
    file = passives_path(folder, corner_name)
    found = Passives.load(file)
    if found.corner != corner_name:
        raise TableError(f"passives {file} holds corner {found.corner}, not {corner_name}")
    return found
