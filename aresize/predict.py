import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aresize import corners, design as design_file, spice

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PredictError(Exception):
    pass


# NETLISTS
def net(name):
    """The net of an extracted node: Magic's pieces of net X are named X__something."""
    return name.split("__", 1)[0]


def number(word):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise PredictError(f"cannot read the value '{word}'")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subckt_ports(text, cell, path):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise PredictError(f"{path}: no subcircuit '{cell}'")
    return match.group(1).split()


def read_extracted(cell, path, gds, ports, hint):
    """The text of an extracted netlist that is newer than its layout and holds the cell with the schematic's ports."""
    path, gds = Path(path), Path(gds)
    if not path.exists():
        raise PredictError(f"extracted netlist {path} is missing; run `{hint}`")
    if not gds.exists():
        raise PredictError(f"layout {gds} is missing, so the extraction {path} cannot be dated")
    if path.stat().st_mtime < gds.stat().st_mtime:
        raise PredictError(f"extracted netlist {path} is older than its layout {gds}; run `{hint}`")
    text = path.read_text(errors="replace")
    found = subckt_ports(text, cell, path)
    if found != list(ports):
        raise PredictError(f"{path}: ports {' '.join(found)} differ from the schematic's {' '.join(ports)}")
    return text


def capacitors(text, path):
    """(F, node, node) of every capacitor line of a netlist."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][:1] in "cC":
            if len(words) < 4:
                raise PredictError(f"{path}: cannot read the capacitor line '{line.strip()}'")
            try:
                found.append((number(words[3]), words[1], words[2]))
            except PredictError:
                raise PredictError(f"{path}: cannot read the capacitor line '{line.strip()}'") from None
    return found


def wiring(text, nets, path):
    """{net: F} of every capacitor with a terminal on the net or on one of its pieces, whatever holds the other
    terminal. A capacitor between two pieces of one net loads nothing and is left out."""
    found = dict.fromkeys(nets, 0.0)
    seen = set()
    for value, first, second in capacitors(text, path):
        ends = {net(first), net(second)}
        seen |= ends
        if len(ends) == 2:
            for end in ends & found.keys():
                found[end] += value
    for line in text.splitlines():
        words = line.split()
        if words and words[0][:1] not in "*.+cC":
            seen |= {net(word) for word in words[1:] if "=" not in word}
    missing = [name for name in nets if name not in seen]
    if missing:
        raise PredictError(f"{path}: no net {', '.join(missing)} in the netlist")
    return found


# SIMULATION
def simulate(block, corner, vdd, items, designs, folder, executable=None):
    """The block's figures at one corner. A block may give several decks by name, which run in turn in one folder;
    block.simulated() then gets the values that they all print and the first deck's log. A block with
    ITEM_FOLDERS runs each item on its own, in a folder named by its kind, because its decks write files of fixed
    names."""
    folder = Path(folder) / corner.name
    if getattr(block, "ITEM_FOLDERS", False):
        return [found for item in items
                for found in _simulate(block, corner, vdd, [item], designs, folder / item.kind, executable)]
    return _simulate(block, corner, vdd, items, designs, folder, executable)


def _simulate(block, corner, vdd, items, designs, folder, executable):
    library = corners.library()
    folder.mkdir(parents=True, exist_ok=True)
    decks = block.predict_deck(corner, vdd, library, items, designs, folder)
    if isinstance(decks, str):
        decks = {"predict": decks}
    values, logs = {}, []
    for name, deck in decks.items():
        logs.append(spice.run(deck, folder, name, executable, raw_file=False))
        values.update((word, float(number)) for word, number in
                      re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", logs[-1].read_text(), re.MULTILINE))
    return block.simulated(values, items, logs[0])


# COMPARISON
def error(tolerances, figure, prediction, simulation):
    kind, _ = tolerances[figure]
    if kind == "relative":
        if simulation == 0:
            raise PredictError(f"simulated {figure} is zero, so a relative error has no meaning")
        return (prediction - simulation) / abs(simulation)
    return prediction - simulation


def within(tolerances, figure, prediction, simulation):
    return abs(error(tolerances, figure, prediction, simulation)) <= tolerances[figure][1]


def worst(tolerances, rows):
    """The row of greatest error against its tolerance."""
    if not rows:
        raise PredictError("no comparisons to rank")
    return max(rows, key=lambda row: abs(row["error"]) / tolerances[row["figure"]][1])


def corner_vdd(limits_path):
    data = tomllib.loads(Path(limits_path).read_text())
    return {entry["name"]: float(entry["vdd"]) for entry in data.get("corner", [])}


def designs_of(block, root):
    return {cell: design_file.load(Path(root) / "designs" / f"{cell}.toml") for cell in block.CELLS}


def run(block, root=".", corner_names=None, tables_folder="build/tables", folder=None, executable=None, jobs=None):
    if jobs is not None and (isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1):
        raise PredictError(f"jobs must be a whole number of at least 1, got {jobs!r}")
    root = Path(root)
    corner_names = corner_names or block.PREDICT_CORNERS
    folder = folder or Path("build/predict") / block.NAME
    items = block.predict_items(root)
    designs = designs_of(block, root)
    supplies = corner_vdd(root / block.LIMITS)

    def one(name):
        corner = corners.corner(name)
        if name not in supplies:
            raise PredictError(f"corner {name} is not in {block.LIMITS.as_posix()}")
        table = block.predict_tables(root / tables_folder, name, root)
        simulation = simulate(block, corner, supplies[name], items, designs, root / folder, executable)
        rows = []
        for item, simulated in zip(items, simulation):
            prediction = block.predicted(designs[item.cell], table, item, supplies[name])
            for figure in block.figures_for(item):
                rows.append({"cell": item.cell, "netlist": item.kind, "corner": name, "figure": figure,
                             "predicted": prediction[figure], "simulated": simulated[figure],
                             "error": error(block.TOLERANCES, figure, prediction[figure], simulated[figure]),
                             "met": within(block.TOLERANCES, figure, prediction[figure], simulated[figure])})
        return rows

    with ThreadPoolExecutor(max_workers=jobs or getattr(block, "PREDICT_JOBS", len(corner_names))) as pool:
        return [row for rows in pool.map(one, corner_names) for row in rows]


# REPORT
def _format(block, figure, value):
    return format(value, block.FORMATS.get(figure, ".2f"))


def _error_text(block, figure, value):
    if block.TOLERANCES[figure][0] == "relative":
        return f"{value * 100:+.1f}%"
    return f"{value:+.2f} {block.ERROR_UNITS[figure]}"


def table_text(block, rows):
    lines = ["| cell | netlist | corner | figure | predicted | simulated | error | tolerance | verdict |",
             "| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |"]
    for row in rows:
        kind, limit = block.TOLERANCES[row["figure"]]
        tolerance = f"{limit * 100:g}%" if kind == "relative" else f"{limit:g} {block.ERROR_UNITS[row['figure']]}"
        lines.append(f"| {row['cell']} | {row['netlist']} | {row['corner']} | {block.FIGURE_NAMES[row['figure']]} | "
                     f"{_format(block, row['figure'], row['predicted'])} | "
                     f"{_format(block, row['figure'], row['simulated'])} | "
                     f"{_error_text(block, row['figure'], row['error'])} | {tolerance} | "
                     f"{'met' if row['met'] else 'MISS'} |")
    return "\n".join(lines) + "\n"


def report(block, rows, command, date, root="."):
    misses = [row for row in rows if not row["met"]]
    summary = []
    for figure in block.TOLERANCES:
        chosen = [row for row in rows if row["figure"] == figure]
        if chosen:
            top = worst(block.TOLERANCES, chosen)
            summary.append(f"- {block.FIGURE_NAMES[figure]}: worst {_error_text(block, figure, top['error'])} "
                           f"at {top['cell']}, {top['netlist']}, {top['corner']}")
    return "\n".join([
        f"<!-- Generated by `{command}` on {date}; rerun it to change this file. -->",
        "# Predictions against ngspice",
        "",
        block.report_intro(designs_of(block, root)),
        "",
        f"{len(rows)} comparisons, {len(misses)} misses. Worst error of each figure against its tolerance:",
        "",
        *summary,
        "",
        table_text(block, rows),
    ])
