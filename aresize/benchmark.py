import shutil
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


def compare(corner_name, points, folder, seed=1):
    """Times one corner's table deck against one ngspice process for each of a few bias points."""
    corner = corners.corner(corner_name)
    library = corners.library()
    grid = tables.Grid()
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)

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
