import dataclasses
from dataclasses import dataclass
from pathlib import Path

from aresize import corners, design as design_file, fit as body_fit, loop, predict, rails, sizing, spice, tables
from aresize.blocks import follower

# BENCH CONDITIONS
# Both op-amps drive the follower as a unity-gain buffer, with the same [bench] table in their design files.
@dataclass(frozen=True)
class Bench:
    inp: float                      # V on inp
    iref: float                     # A out of bp
    load: Path                      # design file of the follower that the op-amp drives
    cload: float                    # F on the follower's out


BENCH = Bench(inp=1.2, iref=1e-6, load=Path("designs/follower.toml"), cload=1e-12)
BENCH_KEYS = tuple(field.name for field in dataclasses.fields(Bench))


def bench(design, error):
    """The bench conditions in the design file's [bench] table."""
    table = design.bench
    for key in table:
        if key not in BENCH_KEYS:
            raise error(f"{design.path}: unknown key '{key}' in [bench] (known: {', '.join(BENCH_KEYS)})")
    try:
        found = Bench(float(table["inp"]), float(table["iref"]), Path(table["load"]), float(table["cload"]))
    except (KeyError, TypeError, ValueError) as cause:
        raise error(f"{design.path}: the [bench] table needs inp, iref, load and cload ({cause!r})") from None
    if found.iref <= 0 or found.cload <= 0:
        raise error(f"{design.path}: the [bench] table holds a reference or load that cannot be")
    return found


def bench_lines(conditions):
    return ["[bench]",
            f"inp = {conditions.inp:g}                          # V on inp, so that the follower's gate sits near "
            "2.0 V",
            f"iref = {conditions.iref:g}                       # A out of bp",
            f'load = "{conditions.load.as_posix()}"     # the follower as the load, with its own reference on bn',
            f"cload = {conditions.cload:g}                      # F on the follower's out",
            ""]


def load_of(design, root, error):
    """The follower's design file that [bench] load names, relative to the project's root."""
    path = Path(root) / bench(design, error).load
    try:
        return design_file.load(path)
    except design_file.DesignError as cause:
        raise error(f"{design.path}: [bench] load: {cause}") from None


def kept_conditions(name, root, error):
    """The bench conditions that sizing keeps: the design file's [bench] where it exists, else the defaults."""
    path = Path(root) / "designs" / f"{name}.toml"
    return bench(design_file.load(path), error) if path.exists() else BENCH


# KIT FILES
FET_MODELS = Path("continuous") / "models_fet.spice"
FET_GLOBALS = Path("continuous") / "models_global.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def kit_text(path, error):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise error(f"the kit's model file {path} is missing") from None


def threshold_mismatch(error, library=None):
    """{kind: Pelgrom coefficient of the threshold, V um} of both 5 V devices, from the kit's mismatch parameters."""
    text = kit_text(Path(library or corners.library()).parent / FET_GLOBALS, error)
    try:
        return {"pmos": follower.threshold_mismatch(text, design_file.PMOS),
                "nmos": follower.threshold_mismatch(text, design_file.NMOS)}
    except follower.FollowerError as cause:
        raise error(str(cause)) from None


# RUNS
def deck_text(text, corner, vdd, library, netlists):
    """A bench deck with the model load, temperature, supply and netlists under its title line."""
    title, _, body = text.partition("\n")
    header = [f".lib {library} {corner.process}", f".temp {corner.temp}", f".param vdd={vdd:g}",
              *[f".include {Path(netlist).resolve()}" for netlist in netlists]]
    return "\n".join([title, *header, body])


def check_run(folder, log, error, loop_gain=True):
    """A run whose operating point leaves the rails, or whose loop gain crosses 0 dB other than once, is void."""
    try:
        found = rails.outside(rails.read_voltages(Path(folder) / "loop_op.raw"))
    except rails.RailError as cause:
        raise error(f"{log}: {cause}") from None
    if found:
        node, value, _ = found[0]
        raise error(f"{log}: {node} sits at {value:.3f} V, outside the rails, so the run is void")
    if loop_gain:
        try:
            loop.check(Path(folder) / "loop_gain.txt")
        except loop.LoopError as cause:
            raise error(str(cause)) from None


def printed(log, names, error):
    """{name: the last value that the log prints as 'name = number'}; a name printed nowhere fails."""
    return spice.printed(log, names, error)


# RELATIONS AT ONE CORNER
def relations(relations_class, design, tables_folder, corner_name, root, entry, warm, error):
    """A block's relations of a design at one corner, with its load from the design file that [bench] names.

    entry gives (process, temperature, res, cap) for a corner that crosses the passives' corners with the
    transistors' own; a table corner's passives are nominal. warm puts every xhigh_po body at the kit's tc1 and tc2.
    """
    load_design = load_of(design, root, error)
    process, temp, res, cap = entry or (corners.corner(corner_name).process, corners.corner(corner_name).temp,
                                        "nominal", "nominal")
    table_corner = corners.table_corner(process, temp)
    nfet = tables.load(tables_folder, "nfet", table_corner)
    pfet = tables.load(tables_folder, "pfet", table_corner)
    passives = tables.PassiveCorner(tables.passives(tables_folder, table_corner), res, cap, warm)
    load_fit = body_fit.fit_table(nfet, load_design.devices["m1"].length, load_design.fit_vsb)
    return relations_class(design, nfet, pfet, passives, load_design, load_fit)


class Model:
    """An op-amp's relations at every corner that the sizer asks for, tables and load read once.

    A block's subclass names its RELATIONS class and its ERROR, and says in value() how a row's figure is read.
    """
    RELATIONS = None
    ERROR = None

    def __init__(self, tables_folder, corner_entries, root="."):
        self.root = Path(root)
        self.corners = {}
        for name, (process, temp, res, cap) in corner_entries.items():
            table_corner = corners.table_corner(process, temp)
            measured = tables.passives(tables_folder, table_corner)
            self.corners[name] = (tables.load(tables_folder, "nfet", table_corner),
                                  tables.load(tables_folder, "pfet", table_corner),
                                  {False: tables.PassiveCorner(measured, res, cap),
                                   True: tables.PassiveCorner(measured, res, cap, warm=True)})
        self.width = next(iter(self.corners.values()))[0].width
        self.avt = threshold_mismatch(self.ERROR)
        self._figures = {}
        self._loads = {}

    def _load(self, design, corner):
        """The load that the design's own [bench] names, its fit and its operating points, kept per corner."""
        path = bench(design, self.ERROR).load
        if path not in self._loads:
            self._loads[path] = (load_of(design, self.root, self.ERROR), {})
        load_design, fits = self._loads[path]
        if corner not in fits:
            nfet = self.corners[corner][0]
            fits[corner] = (body_fit.fit_table(nfet, load_design.devices["m1"].length, load_design.fit_vsb), {}, {})
        return load_design, fits[corner]

    def relation(self, design, corner, warm=False, inp=None):
        if inp is not None and inp != bench(design, self.ERROR).inp:
            design = dataclasses.replace(design, bench={**design.bench, "inp": inp})
        nfet, pfet, passives = self.corners[corner]
        load_design, (fit, load_points, operating_points) = self._load(design, corner)
        return self.RELATIONS(design, nfet, pfet, passives[warm], load_design, fit, load_points, operating_points)

    def figures(self, design, corner, vdd, warm=False, inp=None):
        key = (corner, vdd, warm, inp, tuple((name, device.model, device.width, device.length, device.count,
                                              device.series) for name, device in design.devices.items()))
        if key not in self._figures:
            self._figures[key] = self.relation(design, corner, warm, inp).figures(vdd)
        return self._figures[key]

    def mismatch(self, design, corner, vdd, figure):
        if figure != "offset.offset_mv":
            raise self.ERROR(f"the sizer has no mismatch relation for {figure}")
        return self.relation(design, corner).offset_sigma_mv(vdd, self.avt)


def design_lines(design, conditions, rows):
    """The generated design file's head: its generator, cell, ports, nets, [bench] and every device."""
    lines = [f"# Generated by `aresize size {design.cell}` from aresize's tables and {rows.as_posix()}; rerun it "
             "rather than edit.",
             f'cell = "{design.cell}"',
             "ports = [" + ", ".join(f'"{port}"' for port in design.ports) + "]",
             "nets = [" + ", ".join(f'"{net}"' for net in design.nets) + "]",
             "",
             *bench_lines(conditions)]
    for device in design.devices.values():
        lines += sizing.device_text(device) + [""]
    return lines


def margins(tolerances, offset_margin, figures=None):
    """The sizer's margin on each loop row, the tolerance to which `aresize predict` holds that figure to ngspice,
    and on the offset row, whose first-order Pelgrom sum gets offset_margin."""
    kinds = {"absolute": "offset", "relative": "value"}
    found = {f"loop.{figure}": (kinds[kind], limit) for figure, (kind, limit) in tolerances.items()
             if figures is None or figure in figures}
    return {**found, "offset.offset_mv": ("value", offset_margin)}


# PREDICTIONS
@dataclass(frozen=True)
class Item:
    cell: str
    kind: str                       # schematic or extracted
    path: Path
    load: Path                      # the follower's schematic netlist, the op-amp's load in every deck
    root: Path
    wiring: dict = dataclasses.field(default_factory=dict)   # F on each node, from the extraction


def predict_items(name, root, error, nodes=None):
    """The op-amp's schematic netlist and its load's, both checked to hold their subcircuit. A laid-out op-amp
    (nodes given) also has its extraction, with the wiring capacitance that it holds on each of nodes."""
    root = Path(root)
    load_cell = load_of(design_file.load(root / "designs" / f"{name}.toml"), root, error).cell
    schematic, load = root / "cells" / f"{name}.spice", root / "cells" / f"{load_cell}.spice"
    ports = {}
    for path in (schematic, load):
        if not path.exists():
            raise predict.PredictError(f"schematic netlist {path} is missing; run `aresize netlist`")
        ports[path] = predict.subckt_ports(path.read_text(errors="replace"), path.stem, path)
    found = [Item(name, "schematic", schematic, load, root)]
    if nodes is not None:
        path = root / "build" / "extracted" / f"{name}.spice"
        text = predict.read_extracted(name, path, root / "build" / "gds" / f"{name}.gds", ports[schematic],
                                      f"signoff extract signoff/{name}.toml {name}")
        found.append(Item(name, "extracted", path, load, root, predict.wiring(text, nodes, path)))
    return found
