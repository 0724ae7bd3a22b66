import re
import time
from pathlib import Path

import numpy as np

from aresize import corners, spice, tables


def point_deck(corner, library, device, length, vgs, vds, vsb, width):
    model = tables.DEVICES[device]
    sign = -1 if device == "nfet" else 1
    probe = f"@m.x1.m{model}"
    return "\n".join([
        f"aresize single bias point, corner {corner.name}",
        f".lib {library} {corner.process}",
        f".temp {corner.temp}",
        f"Vg g 0 {-sign * vgs:g}",
        f"Vd d 0 {-sign * vds:g}",
        f"Vb b 0 {sign * vsb:g}",
        f"x1 d g 0 b {model} w={width:g} l={length:g}",
        ".save " + " ".join(f"{probe}[{quantity}]" for quantity in tables.QUANTITIES),
        ".op",
        ".end",
    ]) + "\n"


# Files that a run writes, relative to its folder; a folder holding anything else is refused
WRITTEN = re.compile(r"table/run/\w+/tables\.(sp|raw|log|exe\.log)|table/(nfet|pfet|passives)_\w+?(\.partial)?\.npz"
                     r"|points/\d+/point\.(sp|raw|log|exe\.log)")


class BenchmarkError(Exception):
    pass


def clear(folder):
    """Removes what an earlier run wrote into folder, once every file in it is known to be such."""
    folder = Path(folder)
    if folder.is_symlink() or (folder.exists() and not folder.is_dir()):
        raise BenchmarkError(f"{folder} is not a folder")
    if not folder.exists():
        return
    files, folders = [], []
    for path in sorted(folder.rglob("*")):
        relative = path.relative_to(folder).as_posix()
        if path.is_dir() and not path.is_symlink():
            folders.append(path)
        elif path.is_file() and not path.is_symlink() and WRITTEN.fullmatch(relative):
            files.append(path)
        else:
            raise BenchmarkError(f"{folder} holds {relative}, which bench-tables did not write; "
                                 "give an empty or new folder")
    for path in files:
        path.unlink()
    for path in sorted(folders, key=lambda found: len(found.parts), reverse=True):
        if any(path.iterdir()):
            raise BenchmarkError(f"{path} still holds files after clearing")
        path.rmdir()


def compare(corner_name, points, folder, seed=1):
    """Times one corner's table deck against one ngspice process for each of a few bias points."""
    if isinstance(points, bool) or not isinstance(points, int) or points < 1:
        raise BenchmarkError(f"points must be a whole number of at least 1, got {points!r}")
    corner = corners.corner(corner_name)
    library = corners.library()
    grid = tables.Grid()
    folder = Path(folder)
    clear(folder)

    start = time.perf_counter()
    tables.build_corner(corner.name, folder / "table", grid)
    table_seconds = time.perf_counter() - start

    generator = np.random.default_rng(seed)
    axes = {axis: grid.axis(axis) for axis in tables.AXES}
    start = time.perf_counter()
    for index in range(points):
        pick = {axis: values[generator.integers(len(values))] for axis, values in axes.items()}
        deck = point_deck(corner, library, "nfet", pick["length"], pick["vgs"], pick["vds"], pick["vsb"], grid.width)
        spice.run(deck, folder / "points" / f"{index:02d}", "point")
    loop_seconds = time.perf_counter() - start

    table_points = len(grid.devices) * np.prod([len(values) for values in axes.values()])
    return {
        "corner": corner.name,
        "table_seconds": table_seconds,
        "table_points": int(table_points),
        "loop_seconds": loop_seconds,
        "loop_points": points,
        "ratio": loop_seconds / table_seconds,
        "per_point_ratio": (loop_seconds / points) / (table_seconds / table_points),
    }
