import csv
import datetime
import json
import re
import tomllib
from pathlib import Path

from aresize import design as design_file, loop_plot

PHASE_MARGIN = "loop.pm_deg"        # the figure whose least value picks the loop plot's second corner
AGREEMENT = 1e-4                    # of a figure, between two prints of one run


class DatasheetError(Exception):
    pass


def _read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"limits file {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not a readable limits file ({error})") from None


def _limits(path):
    """A limits file, or a configuration with the rows of the file that it includes ahead of its own."""
    data = _read(path)
    if "include" in data:
        included = _read(data["include"])
        data = {"spec": included.get("spec", []) + data.get("spec", [])}
    return data


def read_values(path):
    """{row: [(place, value, unit)]} from signoff's spec/values.csv."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} not found; run the block's sign-off first")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: expected the columns row, where, value and unit")
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}, line {line}: value {record['value']!r} is not a number") from None
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    if not rows:
        raise DatasheetError(f"{path}: holds no values")
    return rows


def read_table(path):
    """{row description: worst as printed} from signoff's spec/table.md."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} not found; run the block's sign-off first")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or [cell.strip() for cell in lines[0].strip("|").split("|")][:3] != ["Row", "Limit", "Worst"]:
        raise DatasheetError(f"{path}: not a specification table")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) < 8:
            raise DatasheetError(f"{path}: cannot read the line '{line}'")
        table[cells[0]] = cells[2]
    return table


def worst(spec, values):
    """The (place, value) that comes nearest the limit or beyond: the greatest of a max row, the least of a min row."""
    if not values:
        raise DatasheetError(f"row {spec['name']} has no values")
    pick = max if "max" in spec else min
    place, value, _ = pick(values, key=lambda entry: entry[1])
    return place, value


def margin(spec, value):
    """Share of the limit left over, negative where the row is missed."""
    if "max" in spec:
        return (spec["max"] - value) / abs(spec["max"])
    return (value - spec["min"]) / abs(spec["min"])


def rows(limits, values, table):
    found = []
    for spec in limits.get("spec", []):
        if spec["name"] not in values:
            raise DatasheetError(f"row {spec['name']} has no values in spec/values.csv")
        place, value = worst(spec, values[spec["name"]])
        printed = table.get(spec.get("about", spec["name"]))
        if printed is None:
            raise DatasheetError(f"row {spec['name']} is missing from spec/table.md")
        if abs(float(printed) - value) > 1e-4 * max(abs(value), 1e-12):
            raise DatasheetError(f"row {spec['name']}: worst {value:.5g} from values.csv against {printed} "
                                 "in table.md")
        found.append({"spec": spec, "place": place, "value": value, "unit": values[spec["name"]][0][2],
                      "margin": margin(spec, value)})
    return found


def _limit_text(spec):
    return f"at most {spec['max']:g}" if "max" in spec else f"at least {spec['min']:g}"


def _table(entries):
    lines = ["| row | figure | limit | worst | unit | where | margin | status |",
             "| --- | --- | --- | ---: | --- | --- | ---: | --- |"]
    for entry in entries:
        spec = entry["spec"]
        lines.append(f"| {spec['name']} | {spec.get('about', spec['figure'])} | {_limit_text(spec)} | {entry['value']:.4g} | "
                     f"{entry['unit']} | {entry['place']} | {entry['margin'] * 100:+.1f}% | "
                     f"{'met' if entry['margin'] >= 0 else 'missed'} |")
    return lines


def loop_lines(block, entries, values, path=None):
    """The loop plot and the runs that drew it, which must be at tt and at this sign-off's least phase margin."""
    path = Path(path or block.LOOP_PLOT)
    try:
        record = loop_plot.read_record(path)
    except loop_plot.LoopPlotError as error:
        raise DatasheetError(str(error)) from None
    cell = block.CELLS[0]
    if record.get("cell") != cell:
        raise DatasheetError(f"{path} plots {record.get('cell')}, not {cell}")

    # THE CORNERS OF THE PLOT AGAINST THE SIGN-OFF RUN
    margins = [entry for entry in entries if entry["spec"]["figure"] == PHASE_MARGIN]
    if not margins:
        raise DatasheetError(f"no row of {cell} holds {PHASE_MARGIN}, so the corner of least margin is unknown")
    least = margins[0]["place"].split()[0]
    runs = record["runs"]
    corners = [run.get("corner") for run in runs]
    if corners != ["tt", least]:
        raise DatasheetError(f"{path} shows the loop at {', '.join(map(str, corners))}, where the sign-off run "
                             f"asks for tt and {least}, its corner of least phase margin; draw it again")
    signed = {place: value for place, value, _ in values[margins[0]["spec"]["name"]]}
    for run in runs:
        if run.get("netlist") != block.LOOP_NETLIST:
            raise DatasheetError(f"{path}: its {run['corner']} run is on the {run.get('netlist')} netlist, where "
                                 f"{cell} is signed off on the {block.LOOP_NETLIST} one")
        found, expected = run.get("pm_deg"), signed.get(run["corner"])
        if expected is None or abs(found - expected) > AGREEMENT * abs(expected):
            raise DatasheetError(f"{path}: its {run['corner']} run gives a phase margin of {found} deg, where the "
                                 f"sign-off run gives {expected}; draw it again from the current design")

    # signoff sim writes each run into OUT/spec/BENCH/CORNER
    folders = " and ".join(sorted({Path(run["folder"]).parent.parent.parent.as_posix() for run in runs}))
    written = " and ".join(sorted({run["written"] for run in runs}))
    shown = " and ".join(f"{run['pm_deg']:.2f}" for run in runs)
    return [
        f"![Loop gain and phase of the {cell} at tt and {least}]({path.name})",
        "",
        f"The plot gives the loop gain and phase of the loop bench at tt and at {least}, the corner of least phase "
        f"margin, on the {block.LOOP_NETLIST} netlist. It was drawn by `{record['command']}` from the runs that "
        f"`signoff sim` wrote into {folders} on {written}, whose margins of {shown} degrees are those of the sign-off "
        "run.",
    ]


def text(block, limits_path, run_folder, design_path, predictions_path=None, command=None, **notes):
    """The datasheet of a block's first cell from its last sign-off run; notes go to the block's own note lines."""
    command = command or f"aresize datasheet {block.NAME}"
    run_folder = Path(run_folder)
    report_path = run_folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{report_path} not found; run `signoff run signoff/{block.NAME}.toml` first") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path}: not readable ({error})") from None
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)

    limits = _limits(limits_path)
    values = read_values(run_folder / "spec" / "values.csv")
    entries = rows(limits, values, read_table(run_folder / "spec" / "table.md"))
    binding = [entry for entry in entries if not entry["spec"].get("stretch")]
    stretch = [entry for entry in entries if entry["spec"].get("stretch")]

    try:
        design = design_file.load(design_path)
    except design_file.DesignError as error:
        raise DatasheetError(str(error)) from None
    lines = [
        f"<!-- Generated by `{command}` from {run_folder.as_posix()} and {Path(design_path).as_posix()}; "
        "rerun it rather than edit. -->",
        f"# {design.cell}",
        "",
        *block.datasheet_intro(design),
        "",
        f"The figures below come from the sign-off run `signoff run signoff/{block.NAME}.toml` (signoff "
        f"{report.get('version', '?')}, verdict {report.get('verdict', '?')}), whose report was written on "
        f"{stamp:%Y-%m-%d at %H:%M} UTC. {getattr(block, 'DATASHEET_HELD', None) or block.HELD}",
        "",
        "## Ports",
        "",
        "| port | direction | function |",
        "| --- | --- | --- |",
        *[f"| {port} | {block.PORTS[port][2]} | {block.PORTS[port][3]} |" for port in design.ports],
        "",
        "## Specification",
        "",
        *(["The margin is the share of the limit left between it and the worst figure.", "", *_table(binding)]
          if binding else ["The specification has no binding row, so every row is a stretch row, and the margin is "
                           "the share of the limit left between it and the worst figure."]),
        "",
        *block.datasheet_notes(**notes),
        "## Stretch rows",
        "",
        block.STRETCH_NOTE,
        "",
        *_table(stretch),
    ]
    if hasattr(block, "datasheet_layout"):
        lines += ["", "## Layout", "", *block.datasheet_layout(report)]
    if hasattr(block, "LOOP_PLOT"):
        lines += ["", "## Loop gain", "", *loop_lines(block, entries, values)]
    lines += ["", "## Revision notes", "", *[f"- {note}" for note in block.REVISIONS]]
    if predictions_path and Path(predictions_path).exists():
        summary = [line for line in Path(predictions_path).read_text().splitlines()
                   if line.startswith("- ") or re.match(r"^\d+ comparisons", line)]
        lines += ["", "## Predictions", "", block.PREDICTIONS_NOTE, ""]
        for line in summary:
            lines += [line, ""] if not line.startswith("- ") else [line]
    return "\n".join(lines) + "\n"
