import argparse
import datetime
import os
import shlex
import sys
from pathlib import Path

from aresize import blocks, corners, output
from aresize import design as design_file
from aresize import netlist

TABLES = Path("build/tables")


def positive(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is below 1")
    return value


def _netlist(arguments):
    designs = [design_file.load(path) for path in arguments.designs]
    texts = {netlist.path(design, arguments.out): netlist.subcircuit(design) for design in designs}
    for path in output.write(texts):
        print(f"wrote {path}")


def _layout(arguments):
    from aresize.layout import cells

    designs = [design_file.load(path) for path in arguments.designs]
    floorplans = [blocks.floorplan(design.cell) for design in designs]
    output.check([Path(arguments.out) / f"{design.cell}.gds" for design in designs])
    for design, draw in zip(designs, floorplans):
        print(f"wrote {cells.write(design, arguments.out, draw)}")


def _tables(arguments):
    from aresize import tables

    names = arguments.corners or [corner.name for corner in corners.all_corners()]
    output.folder(arguments.out)
    tables.build(names, arguments.out, kit=arguments.kit, jobs=arguments.jobs)
    print(f"wrote {len(names) * len(tables.Grid().devices)} tables for {len(names)} corners in {arguments.out}")


def _fit(arguments):
    from aresize import fit, tables

    names = arguments.corners or [corner.name for corner in corners.all_corners()]
    for name in names:
        corners.corner(name)
    output.check([arguments.report])
    vsb_range = design_file.load(arguments.design).fit_vsb if arguments.design else blocks.fit_vsb()
    fits, failures = {}, []
    for device in tables.Grid().devices:
        for name in names:
            table = tables.load(arguments.tables, device, name)
            for length in table.axes["length"]:
                try:
                    fits[(device, name, float(length))] = fit.fit_table(table, float(length), vsb_range)
                except fit.FitError as error:
                    failures.append(str(error))
    if failures:
        raise fit.FitError("body-effect fit refused:\n  " + "\n  ".join(failures))

    command = "aresize " + " ".join(shlex.quote(word) for word in arguments.argv)
    text = fit.report(fits, command, datetime.date.today().isoformat(), vsb_range)
    output.write({arguments.report: text})
    print(f"fitted {len(fits)} device, corner and L combinations over VSB {vsb_range[0]:g} to {vsb_range[1]:g} V; "
          f"wrote {arguments.report}")


def _plots(arguments):
    from aresize import plots, tables

    corners.corner(arguments.corner)
    vsb_range = design_file.load(arguments.design).fit_vsb if arguments.design else blocks.fit_vsb()
    output.folder(arguments.out)
    for device in tables.Grid().devices:
        print(f"wrote {plots.device_plot(tables.load(arguments.tables, device, arguments.corner), vsb_range, arguments.out)}")


def _bench_tables(arguments):
    from aresize import benchmark

    result = benchmark.compare(arguments.corner, arguments.points, arguments.out)
    print(f"table deck, corner {result['corner']}: {result['table_seconds']:.1f} s for "
          f"{result['table_points']} bias points in one ngspice process")
    print(f"one process a point: {result['loop_seconds']:.1f} s for {result['loop_points']} bias points")
    print(f"ratio, loop over table: {result['ratio']:.2f} for the whole times, "
          f"{result['per_point_ratio']:.0f} for the time of one bias point")


def _size(arguments):
    from aresize import sizing

    block = blocks.load(arguments.block)
    if not hasattr(block, "candidates"):
        raise sizing.SizingError(f"the block {block.NAME} has no candidates to size from yet")
    rows = arguments.limits or getattr(block, "ROWS", block.LIMITS)

    # Sizing takes half a minute, so the output is checked first
    output.check([arguments.out / f"{cell}.toml" for cell in block.CELLS])
    jobs = arguments.jobs or os.cpu_count() or 1
    chosen, verdicts, evaluator, tried = sizing.size(block, arguments.tables, rows, jobs)
    texts = {arguments.out / f"{cell}.toml": text for cell, text in block.outputs(chosen, evaluator).items()}
    for path in output.write(texts):
        print(f"wrote {path}")
    print(f"chose the least gate area of {getattr(block, 'gate_area', sizing.area)(chosen):g} um^2 after {tried} "
          "candidates")
    for name, (value, place, slack) in verdicts.items():
        print(f"  {name}: {value:.4g} at {place}, {slack * 100:+.1f}% beyond its margin")


def _benches(arguments):
    from aresize import benches

    block = blocks.load(arguments.block)
    if not hasattr(block, "BENCH_DECKS"):
        raise benches.BenchError(f"the block {block.NAME} has no bench templates")
    decks = benches.build(block)
    for path in output.write({arguments.out / name: text for name, text in decks.items()}):
        print(f"wrote {path}")


def _relations(arguments):
    from aresize import tables

    block = blocks.load(arguments.block)
    if not hasattr(block, "explain"):
        raise blocks.BlockError(f"the block {block.NAME} cannot explain its relations yet")
    limits = getattr(block, "ROWS", block.LIMITS)
    entry, vdd = corner_entry(limits, arguments.corner)
    if arguments.vdd is not None:
        vdd = arguments.vdd
    if vdd is None:
        raise corners.CornerError(f"corner {arguments.corner} is not in {limits.as_posix()}; give --vdd")
    if not 0 < vdd <= tables.Grid().vds[1]:
        raise corners.CornerError(f"--vdd {vdd:g} is not a supply that the tables hold (above 0 and up to "
                                  f"{tables.Grid().vds[1]:g} V)")
    print(block.explain(Path("designs") / f"{block.CELLS[0]}.toml", arguments.tables, arguments.corner, vdd, entry),
          end="")


def corner_entry(limits, name):
    """((process, temperature, res, cap), vdd or None) of a table corner or of a crossing that the block's rows
    name."""
    from aresize import sizing

    try:
        entries = sizing.corner_entries(limits)
        supplies = sizing.corner_supplies(limits)
    except sizing.SizingError as error:
        raise corners.CornerError(str(error)) from None
    if name in entries:
        return entries[name], supplies[name]
    try:
        found = corners.corner(name)
    except corners.CornerError:
        known = [corner.name for corner in corners.all_corners()]
        known += [entry for entry in entries if entry not in known]
        raise corners.CornerError(f"unknown corner '{name}' (known: {', '.join(known)})") from None
    return (found.process, found.temp, "nominal", "nominal"), None


def _check_ring(arguments):
    from aresize import ring

    if ring.main([*arguments.cells, "--gds", str(arguments.gds)]):
        raise ring.RingError("check-ring: the guard ring check failed")


def _check_centroid(arguments):
    from aresize import centroid

    result = centroid.check_block(arguments.block, arguments.gds)
    for line in result.lines():
        print(line)
    return 0 if result.passed else 1


def _views(arguments):
    block = blocks.load(arguments.block)
    if not hasattr(block, "views"):
        raise blocks.BlockError(f"the block {block.NAME} has no hand-over views yet")

    # Every view is built before any is written, so a failure leaves the committed views as they were
    built = block.views(arguments.cells, arguments.lef, arguments.gds)
    for path in output.write(built):
        print(f"wrote {path}")


def _datasheet(arguments):
    from aresize.views import datasheet

    block = blocks.load(arguments.block)
    if not hasattr(block, "datasheet_intro"):
        raise datasheet.DatasheetError(f"the block {block.NAME} has no datasheet yet")
    run_folder = arguments.run_folder or Path("build/signoff") / block.NAME
    out = arguments.out or Path("doc") / f"datasheet_{block.NAME}.md"
    if run_folder.exists() and not run_folder.is_dir():
        raise datasheet.DatasheetError(f"the sign-off run {run_folder} is a file, not a run folder")
    output.check([out])
    command = "aresize " + " ".join(shlex.quote(word) for word in arguments.argv)
    text = datasheet.text(block, getattr(block, "ROWS", block.LIMITS), run_folder,
                          Path("designs") / f"{block.CELLS[0]}.toml", block.PREDICTIONS, command)
    output.write({out: text})
    print(f"wrote {out} from {run_folder}")


def _predict(arguments):
    from aresize import predict

    block = blocks.load(arguments.block)
    if not hasattr(block, "predict_items"):
        raise predict.PredictError(f"the block {block.NAME} has no predictions yet")
    report = arguments.report or block.PREDICTIONS
    output.check([report])
    rows = predict.run(block, corner_names=arguments.corners, jobs=arguments.jobs)
    command = "aresize " + " ".join(shlex.quote(word) for word in arguments.argv)
    text = predict.report(block, rows, command, datetime.date.today().isoformat())
    output.write({report: text})
    print(predict.table_text(block, rows), end="")
    misses = [row for row in rows if not row["met"]]
    for row in misses:
        print(f"miss: {row['cell']} {row['netlist']} {row['corner']} {block.FIGURE_NAMES[row['figure']]}")
    print(f"predict: {len(rows)} comparisons, {len(misses)} misses; wrote {report}")
    if misses:
        print(f"aresize: predict: {len(misses)} predictions miss ngspice beyond their tolerance", file=sys.stderr)
        return 1


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="aresize")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="write cells/NAME.spice from design files")
    command.add_argument("designs", nargs="+", type=Path)
    command.add_argument("--out", type=Path, default=Path("cells"))
    command.set_defaults(run=_netlist)

    command = commands.add_parser("layout", help="draw build/gds/NAME.gds from design files")
    command.add_argument("designs", nargs="+", type=Path)
    command.add_argument("--out", type=Path, default=Path("build/gds"))
    command.set_defaults(run=_layout)

    command = commands.add_parser("tables", help="build device tables, one ngspice process a corner")
    command.add_argument("--corners", nargs="+", help="default: all fifteen")
    command.add_argument("--kit", default="sky130")
    command.add_argument("--jobs", type=positive, help="corners at once (default: one a core)")
    command.add_argument("--out", type=Path, default=TABLES)
    command.set_defaults(run=_tables)

    command = commands.add_parser("fit", help="fit gamma and 2phiF from the tables")
    command.add_argument("--corners", nargs="+", help="default: all fifteen")
    command.add_argument("--design", type=Path, help="gives the VSB range (default: that of the block designs)")
    command.add_argument("--tables", type=Path, default=TABLES)
    command.add_argument("--report", type=Path, default=Path("doc/device_fit.md"))
    command.set_defaults(run=_fit)

    command = commands.add_parser("plots", help="gm/ID and VTH plots of each device")
    command.add_argument("--corner", default="tt")
    command.add_argument("--design", type=Path, help="gives the VSB range (default: that of the block designs)")
    command.add_argument("--tables", type=Path, default=TABLES)
    command.add_argument("--out", type=Path, default=Path("build/plots"))
    command.set_defaults(run=_plots)

    command = commands.add_parser("bench-tables", help="time a table deck against one process a bias point")
    command.add_argument("--corner", default="tt")
    command.add_argument("--points", type=positive, default=20)
    command.add_argument("--out", type=Path, default=Path("build/bench_tables"))
    command.set_defaults(run=_bench_tables)

    command = commands.add_parser("size", help="size a block from the tables and write its design files")
    command.add_argument("block", help=", ".join(blocks.NAMES))
    command.add_argument("--tables", type=Path, default=TABLES)
    command.add_argument("--limits", type=Path, help="default: the block's locked limits")
    command.add_argument("--out", type=Path, default=Path("designs"))
    command.add_argument("--jobs", type=positive, help="processes that judge candidates (default: one a core)")
    command.set_defaults(run=_size)

    command = commands.add_parser("predict", help="compare predictions with ngspice on both netlists of each cell")
    command.add_argument("block", help=", ".join(blocks.NAMES))
    command.add_argument("--corners", nargs="+", help="default: tt and four extremes")
    command.add_argument("--jobs", type=positive, help="corners at once (default: one a corner)")
    command.add_argument("--report", type=Path, help="default: the block's committed report")
    command.set_defaults(run=_predict)

    command = commands.add_parser("benches", help="write a block's bench decks from their templates")
    command.add_argument("block", help=", ".join(blocks.NAMES))
    command.add_argument("--out", type=Path, default=Path("benches"))
    command.set_defaults(run=_benches)

    command = commands.add_parser("relations", help="print a block's operating point and figures at one corner")
    command.add_argument("block", help=", ".join(blocks.NAMES))
    command.add_argument("--corner", required=True)
    command.add_argument("--vdd", type=float, help="default: the corner's supply in the block's limits")
    command.add_argument("--tables", type=Path, default=TABLES)
    command.set_defaults(run=_relations)

    command = commands.add_parser("check-ring", help="check the p+ guard ring around the mirror row of each cell")
    command.add_argument("cells", nargs="+")
    command.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder that holds CELL.gds")
    command.set_defaults(run=_check_ring)

    command = commands.add_parser("check-centroid", help="check that the input pair of a block shares one centroid")
    command.add_argument("block", help="folded_cascode")
    command.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder that holds BLOCK.gds")
    command.set_defaults(run=_check_centroid)

    command = commands.add_parser("views", help="write the hand-over views of a block")
    command.add_argument("block", help=", ".join(blocks.NAMES))
    command.add_argument("--cells", type=Path, default=Path("cells"), help="for the model and the symbols")
    command.add_argument("--gds", type=Path, default=Path("build/gds"))
    command.add_argument("--lef", type=Path, default=Path("lef"))
    command.set_defaults(run=_views)

    command = commands.add_parser("datasheet", help="write a block's datasheet from its last sign-off run")
    command.add_argument("block", help=", ".join(blocks.NAMES))
    command.add_argument("--run", dest="run_folder", type=Path, help="default: build/signoff/BLOCK")
    command.add_argument("--out", type=Path, help="default: doc/datasheet_BLOCK.md")
    command.set_defaults(run=_datasheet)

    arguments = parser.parse_args(argv)
    arguments.argv = argv
    from aresize.benches import BenchError
    from aresize.benchmark import BenchmarkError
    from aresize.centroid import CentroidError
    from aresize.fit import FitError
    from aresize.predict import PredictError
    from aresize.ring import RingError
    from aresize.sizing import SizingError
    from aresize.views.datasheet import DatasheetError
    from aresize.views.lef import LefError
    from aresize.views.symbol import SymbolError
    from aresize.views.verilog_a import ModelError
    from aresize.spice import SpiceError
    from aresize.tables import TableError

    try:
        code = arguments.run(arguments)
    except (design_file.DesignError, corners.CornerError, TableError, FitError, SpiceError, blocks.BlockError,
            PredictError, SizingError, ModelError, DatasheetError, LefError, SymbolError, RingError,
            BenchmarkError, BenchError, CentroidError, output.OutputError) as error:
        print(f"aresize: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"aresize: {error.filename or ''}: {error.strerror or error}", file=sys.stderr)
        return 2
    return code or 0
