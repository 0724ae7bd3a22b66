import os
from dataclasses import dataclass
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = {"": 27, "_cold": -40, "_hot": 85}

# Combined sky130 library, which ngspice loads several times faster than the kit's ngspice folder
KITS = {"sky130": "sky130A/libs.tech/combined/sky130.lib.spice"}


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


def all_corners():
    return [Corner(process + suffix, process, temp) for suffix, temp in TEMPERATURES.items() for process in PROCESSES]


def table_corner(process, temp):
    """The name of the table corner that holds a process at a temperature."""
    for candidate in all_corners():
        if candidate.process == process and abs(candidate.temp - float(temp)) < 1e-9:
            return candidate.name
    raise CornerError(f"no table corner holds process {process} at {temp} C")


def corner(name):
    for candidate in all_corners():
        if candidate.name == name:
            return candidate
    known = ", ".join(candidate.name for candidate in all_corners())
    raise CornerError(f"unknown corner '{name}' (known: {known})")


def library(kit="sky130"):
    if kit not in KITS:
        raise CornerError(f"unknown kit '{kit}' (known: {', '.join(KITS)})")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    path = Path(root) / KITS[kit]
    if not path.exists():
        raise CornerError(f"model library {path} not found")
    return path
