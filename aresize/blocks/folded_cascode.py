import dataclasses
import re
from dataclasses import dataclass
from pathlib import Path

from aresize import benches, corners, design as design_file, loop, rails, spice
from aresize.blocks import follower
from aresize.errors import BlockError
from aresize.views import symbol

NAME = "folded_cascode"
CELLS = ("folded_cascode",)
LIMITS = Path("signoff/folded_cascode.limits.toml")
ROWS = Path("signoff/folded_cascode.toml")

# PORTS: LEF DIRECTION AND USE, DATASHEET DIRECTION AND FUNCTION
PORTS = {
    "inp": ("INPUT", "SIGNAL", "input", "non-inverting input, gate of M1 on the mirror's diode side"),
    "inn": ("INPUT", "SIGNAL", "input", "inverting input, gate of M2, tied to the follower's out in the buffer"),
    "out": ("OUTPUT", "SIGNAL", "output", "drains of M6 and M8 and the top plate of Cout, to the follower's in"),
    "bp": ("INPUT", "SIGNAL", "input", "1 uA reference current out of the PMOS bias diode"),
    "vdd": ("INOUT", "POWER", "supply", "PMOS sources and their n-well"),
    "vss": ("INOUT", "GROUND", "ground", "NMOS sources, substrate and the bottom plate of Cout"),
}


class FoldedCascodeError(BlockError):
    pass


# BENCH CONDITIONS
@dataclass(frozen=True)
class Bench:
    inp: float                      # V on inp
    iref: float                     # A out of bp
    load: Path                      # design file of the follower that the op-amp drives
    cload: float                    # F on the follower's out


BENCH_KEYS = tuple(field.name for field in dataclasses.fields(Bench))


def bench(design):
    """The bench conditions in the design file's [bench] table."""
    table = design.bench
    for key in table:
        if key not in BENCH_KEYS:
            raise FoldedCascodeError(f"{design.path}: unknown key '{key}' in [bench] (known: {', '.join(BENCH_KEYS)})")
    try:
        found = Bench(float(table["inp"]), float(table["iref"]), Path(table["load"]), float(table["cload"]))
    except (KeyError, TypeError, ValueError) as error:
        raise FoldedCascodeError(f"{design.path}: the [bench] table needs inp, iref, load and cload "
                                 f"({error!r})") from None
    if found.iref <= 0 or found.cload <= 0:
        raise FoldedCascodeError(f"{design.path}: the [bench] table holds a reference or load that cannot be")
    return found


def load_of(design, root="."):
    """The follower's design file that [bench] load names, relative to the project's root."""
    path = Path(root) / bench(design).load
    try:
        return design_file.load(path)
    except design_file.DesignError as error:
        raise FoldedCascodeError(f"{design.path}: [bench] load: {error}") from None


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
    """{path: text} of the op-amp's views; it has no layout yet, so no LEF."""
    design = design_file.load(Path("designs") / f"{NAME}.toml")
    directions = {port: PORTS[port][:2] for port in design.ports}
    return {Path(cells_folder) / f"{NAME}.sym": symbol.symbol_text(Path("cells") / f"{NAME}.spice", NAME, directions)}


# SIMULATION
DECKS = {"loop": Path("benches/folded_cascode/loop.sp"), "offset": Path("benches/folded_cascode/offset.sp"),
         "startup": Path("benches/folded_cascode/startup.sp")}
FIGURES = {"loop": ("gain_db", "dc_phase_deg", "ugb_khz", "pm_deg", "idd_ua"), "offset": ("offset_mv",),
           "startup": ("worst_mv", "idd_na", "settle_us", "settle_vdd")}


def deck_text(text, corner, vdd, library, netlists):
    """A bench deck with the model load, temperature, supply and netlists under its title line."""
    title, _, body = text.partition("\n")
    header = [f".lib {library} {corner.process}", f".temp {corner.temp}", f".param vdd={vdd:g}",
              *[f".include {Path(netlist).resolve()}" for netlist in netlists]]
    return "\n".join([title, *header, body])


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
    log = spice.run(deck_text(text, corner, vdd, corners.library(), netlists), folder, bench_name, executable,
                    raw_file=False)

    found = rails.outside(rails.read_voltages(Path(folder) / "loop_op.raw"))
    if found:
        node, value, _ = found[0]
        raise FoldedCascodeError(f"{log}: {node} sits at {value:.3f} V, outside the rails, so the run is void")
    if bench_name == "loop":
        try:
            loop.check(Path(folder) / "loop_gain.txt")
        except loop.LoopError as error:
            raise FoldedCascodeError(str(error)) from None

    values = {}
    for name in FIGURES[bench_name]:
        numbers = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log.read_text(), re.MULTILINE)
        if not numbers:
            raise FoldedCascodeError(f"{log}: no value of {name}")
        values[name] = float(numbers[-1])
    return values
