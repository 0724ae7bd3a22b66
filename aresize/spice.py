import os
import re
import shutil
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

# Lines of an ngspice log that void a run
FATAL = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|unknown subckt|unable to find definition",
                   re.IGNORECASE | re.MULTILINE)

COMPATIBILITY = "hsa"               # ngbehavior of the kit's spinit
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(Exception):
    pass


def simulator(executable=None):
    """An ngspice class for spicelib, on the given executable or the one on PATH."""
    name = executable or os.environ.get("ARESIZE_NGSPICE", "ngspice")
    path = shutil.which(name)
    if path is None:
        raise SpiceError(f"ngspice not found: '{name}' is neither a file nor on PATH")

    # The kit's own spinit sets ngbehavior=hsa, and signoff runs in that mode too. M1 at L = 1 um and the mirror at
    # L = 2 um sit on bin edges, where the plain mode picks the bin below.
    class Ngspice(NGspiceSimulator):
        spice_exe = [path]
        _compatibility_mode = COMPATIBILITY

    return Ngspice


def run(deck, folder, name, executable=None, raw_file=True):
    """Runs one deck in batch ngspice, on one thread, and returns the path of its raw file (or of its log)."""
    engine = simulator(executable)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}.sp"
    netlist.write_text(deck)
    raw, log = netlist.with_suffix(".raw"), netlist.with_suffix(".log")
    for stale in (raw, log):
        stale.unlink(missing_ok=True)

    # ngspice is built with OpenMP, and every run must keep to one thread
    os.environ["OMP_NUM_THREADS"] = "1"
    code = engine.run(netlist, exe_log=True, cwd=folder)

    text = log.read_text(errors="replace") if log.exists() else ""
    fatal = [line.strip()[:160] for line in text.splitlines() if FATAL.search(line)]
    if code != 0 or fatal or (raw_file and not raw.exists()) or not text:
        reason = "; ".join(fatal) or (f"exit code {code}" if code else "no raw file or log written")
        raise SpiceError(f"ngspice failed on {netlist}: {reason} (log {log})")
    return raw if raw_file else log


def printed(log, names, error):
    """{name: the last value that a log prints as 'name = number'}; a missing log or a name printed nowhere raises
    error."""
    log = Path(log)
    text = log.read_text() if log.is_file() else ""
    values = {}
    for name in names:
        numbers = re.findall(rf"^{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
        if not numbers:
            raise error(f"{log}: no value of {name}")
        values[name] = float(numbers[-1])
    return values
