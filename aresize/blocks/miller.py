from dataclasses import dataclass
from pathlib import Path

from aresize import benches, design as design_file
from aresize.blocks import BlockError, follower

NAME = "miller"
CELLS = ("miller",)
LIMITS = Path("signoff/miller.limits.toml")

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


def bench(design):
    """The bench conditions in the design file's [bench] table."""
    table = design.bench
    try:
        found = Bench(float(table["inp"]), float(table["iref"]), Path(table["load"]), float(table["cload"]))
    except (KeyError, TypeError, ValueError) as error:
        raise MillerError(f"{design.path}: the [bench] table needs inp, iref, load and cload ({error!r})") from None
    if found.iref <= 0 or found.cload <= 0:
        raise MillerError(f"{design.path}: the [bench] table holds a reference or load that cannot be")
    return found


# BENCH DECKS
BENCH_DECKS = ("miller/loop.sp", "miller/step.sp", "miller/range.sp")


def bench_values(root):
    """The conditions that the bench templates name, from the op-amp's design file and its load's."""
    path = Path("designs") / f"{NAME}.toml"
    conditions = bench(design_file.load(Path(root) / path))
    load = follower.bench(design_file.load(Path(root) / conditions.load))
    values = {"inp": f"{conditions.inp:g}", "inp_stepped": f"{conditions.inp + STEP:g}",
              "iref": benches.spice_number(conditions.iref), "load_iref": benches.spice_number(load.iref),
              "cload": benches.spice_number(conditions.cload)}
    return values, [path.as_posix(), conditions.load.as_posix()]
