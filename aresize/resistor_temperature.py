import argparse
import os
import re
import sys
from pathlib import Path

from aresize import loop, rails, spice, tables

RES_CORNERS = {"typ": "nominal", "low": "low", "high": "high"}     # signoff's SIGNOFF_RES against the kit's files
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
INSTANCE = re.compile(rf"^(X\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_xhigh_po_\w+\s.*?\bl=)({NUMBER})(.*)$",
                      re.IGNORECASE | re.MULTILINE)


WHY = ("* Each xhigh_po length is scaled by the kit's tc1 and tc2 at this temperature, because ngspice 45 applies "
       "neither to the resistor's body, whose value is an expression.")


class ResistorTemperatureError(Exception):
    pass


def scale_netlist(text, temp, res_corner, library=None):
    """The netlist with every xhigh_po instance drawn at the length that its body has at temp, and the changes."""
    try:
        found = tables.resistor_temperature(library)
        rsheet = tables.resistor_sheet(res_corner, library)
    except tables.TableError as error:
        raise ResistorTemperatureError(str(error)) from None
    changes = []

    def scaled(match):
        length = float(match.group(2))
        new = found.scaled_length(length, temp, rsheet)
        changes.append((match.group(1).split()[0], length, new))
        return f"{match.group(1)}{new:.6g}{match.group(3)}"

    text = INSTANCE.sub(scaled, text)
    if not changes:
        raise ResistorTemperatureError("the netlist holds no xhigh_po instance with l=, so nothing would be scaled")
    return text, changes


# COMMAND BENCH
# ngspice 45 applies no tc1 or tc2 to the xhigh_po body, whose value is an expression, so the body's temperature
# is put into its drawn length before the deck runs.
def run_bench(deck, header, netlist, folder, temp, res_corner, executable=None):
    """The figures that the deck prints, with the netlist's resistors scaled to the corner's temperature."""
    for path in (deck, header, netlist):
        if not Path(path).is_file():
            raise ResistorTemperatureError(f"{path} not found")
    folder = Path(folder)
    scaled, changes = scale_netlist(Path(netlist).read_text(), temp, res_corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "scaled.spice").write_text(scaled)

    title, _, body = Path(deck).read_text().partition("\n")
    text = "\n".join([title, WHY, f".include {Path(header).resolve()}", f".include {(folder / 'scaled.spice').resolve()}",
                      body])
    try:
        log = spice.run(text, folder, "loop_rz_temperature", executable, raw_file=False)
        found = rails.outside(rails.read_voltages(folder / "loop_op.raw"))
        if found:
            node, value, _ = found[0]
            raise ResistorTemperatureError(f"{node} sits at {value:.3f} V, outside the rails, so the run is void")
        loop.check(folder / "loop_gain.txt")
    except (spice.SpiceError, rails.RailError, loop.LoopError) as error:
        raise ResistorTemperatureError(str(error)) from None

    printed = re.findall(rf"^(\w+)\s*=\s*({NUMBER})\s*$", log.read_text(), re.MULTILINE)
    if not printed:
        raise ResistorTemperatureError(f"{log}: the deck printed no figure")
    figures = dict(printed)
    name, length, new = changes[0]
    figures["rz_length_um"] = f"{new:.6g}"
    figures["rz_scale"] = f"{(new - tables.resistor_temperature().length_offset) / (length - tables.resistor_temperature().length_offset):.6g}"
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aresize.resistor_temperature",
                                     description="run a loop deck with the xhigh_po bodies at the corner's temperature "
                                                 "(a signoff command bench)")
    parser.add_argument("deck", help="the loop bench, e.g. benches/miller/loop.sp")
    arguments = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_RES")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ResistorTemperatureError(f"{', '.join(missing)} not set; signoff sets them for a command bench")
        try:
            temp = float(os.environ["SIGNOFF_TEMP"])
        except ValueError:
            raise ResistorTemperatureError(f"SIGNOFF_TEMP '{os.environ['SIGNOFF_TEMP']}' is not a number") from None
        res = os.environ["SIGNOFF_RES"]
        if res not in RES_CORNERS:
            raise ResistorTemperatureError(f"SIGNOFF_RES '{res}' is not one of {', '.join(RES_CORNERS)}")
        figures = run_bench(arguments.deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            os.environ["SIGNOFF_DIR"], temp, RES_CORNERS[res])
    except ResistorTemperatureError as error:
        print(f"resistor_temperature: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
