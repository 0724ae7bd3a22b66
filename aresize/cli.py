import argparse
import sys
from pathlib import Path

from aresize import design as design_file
from aresize import netlist


def _netlist(arguments):
    for path in arguments.designs:
        written = netlist.write(design_file.load(path), arguments.out)
        print(f"wrote {written}")


def _layout(arguments):
    from aresize.layout import cells

    for path in arguments.designs:
        written = cells.write(design_file.load(path), arguments.out)
        print(f"wrote {written}")


def main(argv=None):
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

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except design_file.DesignError as error:
        print(f"aresize: {error}", file=sys.stderr)
        return 2
    return 0
