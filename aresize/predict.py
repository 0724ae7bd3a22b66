import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from aresize import corners, design as design_file, fit, follower, spice, tables

CELLS = ("follower", "follower_gb")
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")

# Tolerances: the gain is within 0.3% of one, so only its loss can show a dropped or doubled conductance
TOLERANCES = {
    "gain_loss": ("relative", 0.10),
    "shift_mv": ("absolute", 10.0),
    "rout_kohm": ("relative", 0.10),
    "bw_mhz": ("relative", 0.20),
    "vth_mv": ("absolute", 5.0),
}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PredictError(Exception):
    pass


# NETLISTS
@dataclass
class Netlist:
    cell: str
    kind: str                       # schematic or extracted
    path: Path
    text: str
    k: int
    m1: str                         # name of one M1 instance
    parasitics: follower.Parasitics


def _number(word):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise PredictError(f"cannot read the value '{word}'")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _subckt(text, cell, path):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise PredictError(f"{path}: no subcircuit '{cell}'")
    return match.group(1).split()


def read_netlist(cell, kind, path, gds=None, ports=None):
    """A schematic or extracted netlist, with its topology factor, an M1 instance and its capacitance on in and out."""
    path = Path(path)
    if not path.exists():
        hint = "; run `signoff extract signoff/follower.toml follower follower_gb`" if kind == "extracted" else ""
        raise PredictError(f"{kind} netlist {path} is missing{hint}")
    if gds is not None:
        if not Path(gds).exists():
            raise PredictError(f"layout {gds} is missing, so the extraction {path} cannot be dated")
        if path.stat().st_mtime < Path(gds).stat().st_mtime:
            raise PredictError(f"extracted netlist {path} is older than its layout {gds}; extract it again")
    text = path.read_text(errors="replace")
    found = _subckt(text, cell, path)
    if ports is not None and found != list(ports):
        raise PredictError(f"{path}: ports {' '.join(found)} differ from the schematic's {' '.join(ports)}")
    try:
        k = follower.body_factor(text)
    except follower.FollowerError as error:
        raise PredictError(f"{path}: {error}") from None
    m1 = next(line.split()[0] for line in text.splitlines()
              if len(line.split()) > 5 and line[:1] in "xXmM" and follower._net(line.split()[2]) == "in")

    parasitics = follower.Parasitics()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][:1] not in "cC":
            continue
        if len(words) < 4:
            raise PredictError(f"{path}: cannot read the capacitor line '{line.strip()}'")
        nets = {follower._net(words[1]), follower._net(words[2])}
        value = _number(words[3])
        if nets == {"in", "out"}:
            parasitics.in_out += value
        elif "out" in nets and len(nets) == 2:
            parasitics.out += value
    return Netlist(cell, kind, path, text, k, m1, parasitics)


def netlists(root, cells=CELLS):
    root = Path(root)
    found = []
    for cell in cells:
        schematic = read_netlist(cell, "schematic", root / "cells" / f"{cell}.spice")
        ports = _subckt(schematic.text, cell, schematic.path)
        found.append(schematic)
        found.append(read_netlist(cell, "extracted", root / "build" / "extracted" / f"{cell}.spice",
                                  gds=root / "build" / "gds" / f"{cell}.gds", ports=ports))
    return found


# SIMULATION
def _renamed(item):
    if item.kind == "schematic":
        return item.text, item.cell
    name = f"{item.cell}_extracted"
    text = re.sub(rf"^(\.subckt\s+){re.escape(item.cell)}\b", rf"\g<1>{name}", item.text,
                  flags=re.MULTILINE | re.IGNORECASE)
    return re.sub(rf"^(\.ends)\s+{re.escape(item.cell)}\b", r"\1", text, flags=re.MULTILINE | re.IGNORECASE), name


def deck(corner, vdd, library, items, folder):
    """One deck a corner: each netlist in a gain and a current-driven copy, read by one model load."""
    lines = [f"aresize predict, corner {corner.name}", f".lib {library} {corner.process}", f".temp {corner.temp}"]
    for index, item in enumerate(items):
        text, name = _renamed(item)
        include = (Path(folder) / f"{name}.spice").resolve()
        include.write_text(text)
        lines.append(f".include {include}")
    control = ["op"]
    model = tables.DEVICES["nfet"]
    for index, item in enumerate(items):
        _, name = _renamed(item)
        lines += [f"Vdda{index} vdda{index} 0 {vdd}", f"Vina{index} ina{index} 0 dc {follower.VIN} ac 1",
                  f"Ibna{index} vdda{index} bna{index} {follower.IREF}",
                  f"Xa{index} ina{index} outa{index} bna{index} vdda{index} 0 {name}",
                  f"Cla{index} outa{index} 0 {follower.CLOAD}",
                  f"Vddb{index} vddb{index} 0 {vdd}", f"Vinb{index} inb{index} 0 dc {follower.VIN} ac 0",
                  f"Ibnb{index} vddb{index} bnb{index} {follower.IREF}",
                  f"Xb{index} inb{index} outb{index} bnb{index} vddb{index} 0 {name}",
                  f"Clb{index} outb{index} 0 {follower.CLOAD}", f"Itest{index} 0 outb{index} dc 0 ac 1"]
        control += [f"let shift_{index} = (v(ina{index}) - v(outa{index})) * 1e3",
                    f"let vth_{index} = @m.xa{index}.{item.m1.lower()}.m{model}[vth]",
                    f'echo "shift_{index} = $&shift_{index}"', f'echo "vth_{index} = $&vth_{index}"']
    control.append("ac dec 50 100 1g")
    for index, _ in enumerate(items):
        control += [f"meas ac gain_{index} find vm(outa{index}) at=1k",
                    f"meas ac rout_{index} find vm(outb{index}) at=1k",
                    f"let corner_{index} = db(gain_{index}) - 3.0103",
                    f"meas ac bw_{index} when vdb(outa{index})=corner_{index} fall=1",
                    f'echo "gain_{index} = $&gain_{index}"', f'echo "rout_{index} = $&rout_{index}"',
                    f'echo "bw_{index} = $&bw_{index}"']
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


def simulate(corner, vdd, items, folder, executable=None):
    library = corners.library()
    folder = Path(folder) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    log = spice.run(deck(corner, vdd, library, items, folder), folder, "predict", executable, raw_file=False)
    values = {}
    for name, number in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log.read_text(), re.MULTILINE):
        values[name] = float(number)
    results = []
    for index, item in enumerate(items):
        try:
            results.append({"shift_mv": values[f"shift_{index}"], "vth_mv": abs(values[f"vth_{index}"]) * 1e3,
                            "gain_loss": 1 - values[f"gain_{index}"], "rout_kohm": values[f"rout_{index}"] / 1e3,
                            "bw_mhz": values[f"bw_{index}"] / 1e6})
        except KeyError as missing:
            raise PredictError(f"{log}: no value {missing} for {item.cell} {item.kind}") from None
    return results


# PREDICTION
def predicted(design, table, item, vdd):
    m1 = design.devices["m1"]
    relation = follower.Follower.from_design(design, table, fit.fit_table(table, m1.length, design.fit_vsb), item.k,
                                             item.parasitics if item.kind == "extracted" else None)
    figures = relation.figures(vdd)
    figures["vth_mv"] = figures["vth_fit"] * 1e3
    return figures


def error(figure, prediction, simulation):
    kind, _ = TOLERANCES[figure]
    if kind == "relative":
        if simulation == 0:
            raise PredictError(f"simulated {figure} is zero, so a relative error has no meaning")
        return (prediction - simulation) / abs(simulation)
    return prediction - simulation


def within(figure, prediction, simulation):
    return abs(error(figure, prediction, simulation)) <= TOLERANCES[figure][1]


def figures_for(item):
    """vth is compared where the body is on ground, because only there is the fit in play."""
    return [figure for figure in TOLERANCES if figure != "vth_mv" or item.k == 1]


def worst(rows):
    """The row of greatest error against its tolerance."""
    if not rows:
        raise PredictError("no comparisons to rank")
    return max(rows, key=lambda row: abs(row["error"]) / TOLERANCES[row["figure"]][1])


def corner_vdd(limits_path):
    data = tomllib.loads(Path(limits_path).read_text())
    return {entry["name"]: float(entry["vdd"]) for entry in data.get("corner", [])}


def run(root=".", corner_names=CORNERS, tables_folder="build/tables", limits="signoff/follower.limits.toml",
        folder="build/predict", executable=None, jobs=None):
    if jobs is not None and (isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1):
        raise PredictError(f"jobs must be a whole number of at least 1, got {jobs!r}")
    root = Path(root)
    items = netlists(root)
    designs = {cell: design_file.load(root / "designs" / f"{cell}.toml") for cell in CELLS}
    supplies = corner_vdd(root / limits)

    def one(name):
        corner = corners.corner(name)
        if name not in supplies:
            raise PredictError(f"corner {name} is not in {limits}")
        table = tables.load(root / tables_folder, "nfet", name)
        simulated = simulate(corner, supplies[name], items, root / folder, executable)
        rows = []
        for item, simulation in zip(items, simulated):
            prediction = predicted(designs[item.cell], table, item, supplies[name])
            for figure in figures_for(item):
                rows.append({"cell": item.cell, "netlist": item.kind, "corner": name, "figure": figure,
                             "predicted": prediction[figure], "simulated": simulation[figure],
                             "error": error(figure, prediction[figure], simulation[figure]),
                             "met": within(figure, prediction[figure], simulation[figure])})
        return rows

    with ThreadPoolExecutor(max_workers=jobs or len(corner_names)) as pool:
        return [row for rows in pool.map(one, corner_names) for row in rows]


# REPORT
NAMES = {"gain_loss": "gain loss 1 - Av", "shift_mv": "shift (mV)", "rout_kohm": "Rout (kOhm)",
         "bw_mhz": "bandwidth (MHz)", "vth_mv": "VTH of M1 (mV)"}


def _format(figure, value):
    return f"{value:.4g}" if figure == "gain_loss" else f"{value:.2f}"


def _error_text(figure, value):
    return f"{value * 100:+.1f}%" if TOLERANCES[figure][0] == "relative" else f"{value:+.2f} mV"


def table_text(rows):
    lines = ["| cell | netlist | corner | figure | predicted | simulated | error | tolerance | verdict |",
             "| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |"]
    for row in rows:
        kind, limit = TOLERANCES[row["figure"]]
        tolerance = f"{limit * 100:g}%" if kind == "relative" else f"{limit:g} mV"
        lines.append(f"| {row['cell']} | {row['netlist']} | {row['corner']} | {NAMES[row['figure']]} | "
                     f"{_format(row['figure'], row['predicted'])} | {_format(row['figure'], row['simulated'])} | "
                     f"{_error_text(row['figure'], row['error'])} | {tolerance} | "
                     f"{'met' if row['met'] else 'MISS'} |")
    return "\n".join(lines) + "\n"


def report(rows, command, date):
    misses = [row for row in rows if not row["met"]]
    summary = []
    for figure in TOLERANCES:
        chosen = [row for row in rows if row["figure"] == figure]
        if chosen:
            top = worst(chosen)
            summary.append(f"- {NAMES[figure]}: worst {_error_text(figure, top['error'])} at {top['cell']}, "
                           f"{top['netlist']}, {top['corner']}")
    return "\n".join([
        f"<!-- Generated by `{command}` on {date}; rerun it to change this file. -->",
        "# Predictions against ngspice",
        "",
        "Each figure is predicted from aresize's own tables and body-effect fit at the bias point that the tables "
        "give, and simulated by ngspice .op and .ac on the schematic and on the extracted netlist of both cells, "
        f"at Vin = {follower.VIN:g} V with a {follower.IREF * 1e6:g} uA reference and {follower.CLOAD * 1e12:g} pF "
        "on out, at each corner's own supply. For the extracted netlists, the wiring capacitance on out is added "
        "to CL and that between in and out to Cgs. The threshold is compared where the body is on ground.",
        "",
        f"{len(rows)} comparisons, {len(misses)} misses. Worst error of each figure against its tolerance:",
        "",
        *summary,
        "",
        table_text(rows),
    ])
