import argparse
import datetime
import json
import shlex
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from aresize import loop, spice

SWEEP_FILE = "loop_sweep.txt"
SWEEP_COLUMNS = ["frequency", "loop_db", "loop_phase"]
FIGURES = ("gain_db", "ugb_khz", "pm_deg")
RUN_TEXTS = ("corner", "folder", "conditions", "netlist", "written")
RECORD_KEY = "Source"               # PNG text chunk that names the runs behind the plot
SIZE = (7.0, 5.6)                   # inches, at DPI
DPI = 90


class LoopPlotError(Exception):
    pass


# ONE RUN OF THE LOOP BENCH
def read_sweep(path):
    """(frequency in Hz, loop gain in dB, phase in degrees) from the loop bench's wrdata with its header line."""
    path = Path(path)
    if not path.is_file():
        raise LoopPlotError(f"{path} not found; the loop bench writes it from benches/templates/*/loop.sp, so run "
                            "the bench again with the current decks")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != SWEEP_COLUMNS:
        raise LoopPlotError(f"{path}: expected the header '{' '.join(SWEEP_COLUMNS)}'")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise LoopPlotError(f"{path}: not a table of frequency, gain and phase ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(SWEEP_COLUMNS) or not np.all(np.isfinite(data)):
        raise LoopPlotError(f"{path}: holds {data.shape[0]} points of {data.shape[1]} columns, not a sweep of "
                            "frequency, gain and phase")
    frequency, gain, phase = data.T
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopPlotError(f"{path}: the frequencies are not positive and rising")
    if not loop.crossings(frequency, gain):
        raise LoopPlotError(f"{path}: the loop gain never crosses 0 dB, so the sweep is cut short")
    return frequency, gain, phase


def _netlist(folder, cell):
    """'extracted' or 'schematic', from the title of the cells that signoff wrote into the run folder."""
    path = folder / "cells.spice"
    lines = path.read_text().splitlines()[:2] if path.is_file() else []
    title = lines[1].lstrip("* ").split(",")[0] if len(lines) == 2 else ""
    if title != cell:
        raise LoopPlotError(f"{folder}: holds no netlist of {cell} ({path.name} missing or of another cell)")
    return "extracted" if "extracted" in lines[1] else "schematic"


def read_run(folder, cell):
    """The sweep, printed figures and conditions of one run folder of the loop bench."""
    folder = Path(folder)
    if not folder.is_dir():
        raise LoopPlotError(f"{folder} is not a run folder of the loop bench")
    deck = folder / "run.sp"
    title = deck.read_text().partition("\n")[0] if deck.is_file() else ""
    if not title.startswith("* run at "):
        raise LoopPlotError(f"{deck}: no title line '* run at ...'; not a deck that signoff wrote")
    log = folder / "run.log"
    written = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc) if log.is_file() else None
    return {
        "corner": folder.name,
        "folder": folder.as_posix(),
        "conditions": title.removeprefix("* run at "),
        "netlist": _netlist(folder, cell),
        "written": f"{written:%Y-%m-%d at %H:%M} UTC" if written else "",
        **spice.printed(log, FIGURES, LoopPlotError),
        "sweep": read_sweep(folder / SWEEP_FILE),
    }


# PLOT
def draw(cell, runs, out, command):
    """Writes the loop gain and phase of each run against frequency, and a record of the runs, into a PNG."""
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for run in runs:
        frequency, gain, phase = run["sweep"]
        conditions = run["conditions"].partition(", ")[2]
        label = f"{run['corner']} ({conditions}): {run['pm_deg']:.1f} deg at {run['ugb_khz']:.0f} kHz"
        line, = gain_axes.semilogx(frequency, gain, label=label)
        phase_axes.semilogx(frequency, phase, color=line.get_color())
        unity = run["ugb_khz"] * 1e3
        gain_axes.axvline(unity, color=line.get_color(), linestyle=":", linewidth=0.8)
        phase_axes.plot([unity], [run["pm_deg"] - 180], "o", color=line.get_color())
    gain_axes.axhline(0, color="black", linewidth=0.6)
    phase_axes.axhline(-180, color="black", linewidth=0.6)
    netlists = sorted({run["netlist"] for run in runs})
    gain_axes.set(ylabel="loop gain (dB)", title=f"{cell}: loop gain and phase, {' and '.join(netlists)} netlist")
    phase_axes.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    gain_axes.legend(fontsize=8)
    figure.tight_layout()

    record = {"cell": cell, "command": command,
              "runs": [{key: value for key, value in run.items() if key != "sweep"} for run in runs]}
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI, metadata={"Software": None, RECORD_KEY: json.dumps(record)})
    plt.close(figure)
    return out


def read_record(path):
    """The cell, command and runs that a loop plot was drawn from."""
    path = Path(path)
    if not path.is_file():
        raise LoopPlotError(f"{path} not found; draw it with 'python3 -m aresize.loop_plot'")
    try:
        with Image.open(path) as image:
            text = image.text.get(RECORD_KEY)
    except (OSError, SyntaxError) as error:
        raise LoopPlotError(f"{path}: not a readable PNG ({error})") from None
    try:
        record = json.loads(text or "")
    except json.JSONDecodeError:
        raise LoopPlotError(f"{path}: holds no record of its runs; draw it again with "
                            "'python3 -m aresize.loop_plot'") from None
    if not isinstance(record, dict) or not isinstance(record.get("runs"), list) or not record["runs"]:
        raise LoopPlotError(f"{path}: its record names no run")
    if not isinstance(record.get("cell"), str) or not isinstance(record.get("command"), str):
        raise LoopPlotError(f"{path}: its record names no cell or command")
    for run in record["runs"]:
        if not (isinstance(run, dict) and all(isinstance(run.get(key), str) for key in RUN_TEXTS)
                and all(isinstance(run.get(key), (int, float)) for key in FIGURES)):
            raise LoopPlotError(f"{path}: its record of a run is garbled ({run})")
    return record


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m aresize.loop_plot",
                                     description="plot an op-amp's loop gain and phase from runs of its loop bench")
    parser.add_argument("cell")
    parser.add_argument("runs", nargs="+", type=Path, help="run folders of the loop bench, such as OUT/spec/loop/tt")
    parser.add_argument("--out", type=Path, help="default: doc/datasheet_CELL_loop.png")
    arguments = parser.parse_args(argv)
    out = arguments.out or Path("doc") / f"datasheet_{arguments.cell}_loop.png"
    command = " ".join(["python3 -m aresize.loop_plot", *map(shlex.quote, argv)])
    try:
        runs = [read_run(folder, arguments.cell) for folder in arguments.runs]
        if out.is_dir():
            raise LoopPlotError(f"cannot write {out}: it is a folder")
        draw(arguments.cell, runs, out, command)
    except LoopPlotError as error:
        print(f"loop_plot: {error}", file=sys.stderr)
        return 2
    print(f"wrote {out} from {', '.join(run['folder'] for run in runs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
