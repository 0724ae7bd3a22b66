import argparse
import os
import sys
from pathlib import Path

import numpy as np
from spicelib import RawRead

MARGIN = 0.1                        # V beyond either rail that voids a run
SUPPLY = "vdd"


class RailError(Exception):
    pass


def read_voltages(path):
    """{node: volts} of every node in an operating-point raw file."""
    path = Path(path)
    if not path.exists():
        raise RailError(f"{path} not found; the deck must write its operating point there")
    try:
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
        voltages = {}
        for name in raw.get_trace_names():
            trace = raw.get_trace(name)
            if trace.whattype != "voltage":
                continue
            wave = np.real(np.asarray(trace.get_wave(0)))
            if wave.size != 1:
                raise RailError(f"{path}: {name} holds {wave.size} points, not one operating point")
            node = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
            voltages[node.lower()] = float(wave[0])
    except RailError:
        raise
    except Exception as error:
        raise RailError(f"{path}: not a readable raw file ({type(error).__name__}: {error})") from None
    if not voltages:
        raise RailError(f"{path}: holds no node voltage")
    if not all(np.isfinite(value) for value in voltages.values()):
        raise RailError(f"{path}: a node voltage is not finite")
    return voltages


def outside(voltages, supply=SUPPLY, margin=MARGIN):
    """[(node, volts, excess)] of the nodes more than margin above the supply node or below ground, worst first."""
    if supply not in voltages:
        raise RailError(f"no node '{supply}' among the {len(voltages)} node voltages, so the upper rail is unknown")
    top = voltages[supply]
    found = []
    for node, value in voltages.items():
        excess = max(value - top, -value)
        if excess > margin:
            found.append((node, value, excess))
    return sorted(found, key=lambda entry: -entry[2])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aresize.rails",
                                     description="void a run whose operating point leaves the rails")
    parser.add_argument("raw", nargs="?", help="operating-point raw file (default: $SIGNOFF_DIR/loop_op.raw)")
    parser.add_argument("--supply", default=SUPPLY, help="node of the upper rail")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    path = arguments.raw or Path(os.environ.get("SIGNOFF_DIR", ".")) / "loop_op.raw"
    try:
        voltages = read_voltages(path)
        found = outside(voltages, arguments.supply)
    except RailError as error:
        print(f"rails: {error}", file=sys.stderr)
        return 2
    if found:
        for node, value, excess in found:
            print(f"rails: {node} = {value:.4f} V lies {excess * 1e3:.0f} mV outside 0 to "
                  f"{voltages[arguments.supply]:g} V", file=sys.stderr)
        print(f"rails: {len(found)} nodes more than {MARGIN * 1e3:.0f} mV outside the rails; the operating point is "
              "not physical, so the run is void", file=sys.stderr)
        return 1
    print(f"rails: {len(voltages)} nodes within {MARGIN * 1e3:.0f} mV of 0 to {voltages[arguments.supply]:g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
