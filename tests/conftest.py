import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"


@pytest.fixture
def patched(tmp_path):
    """Apply a planted-bug patch to a copy of the design files and return the copy's root."""

    def apply(name):
        shutil.copytree(ROOT / "designs", tmp_path / "designs")
        subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / f"{name}.patch")], cwd=tmp_path, check=True)
        return tmp_path

    return apply


# LOOP DECK WITH THE INJECTION AT THE OP-AMP'S OUT
def injected_at_output(text, cell):
    """An op-amp's loop deck with the injection moved from inn to the op-amp's out, ahead of the follower's in."""
    changes = [(f"Xdut inp inn out bp vdda 0 {cell}", f"Xdut inp fout out bp vdda 0 {cell}"),
               ("Xload out fout bn vdd 0 follower", "Xload fin fout bn vdd 0 follower"),
               ("Vinj inn fout dc 0 ac 1", "Vinj fin out dc 0 ac 1"),
               ("Iinj 0 fout dc 0 ac 0", "Iinj 0 out dc 0 ac 0"),
               ("let tv = -ac1.v(fout) / ac1.v(inn)", "let tv = -ac1.v(out) / ac1.v(fin)")]
    for old, new in changes:
        assert text.count(old) == 1, f"the loop deck no longer holds '{old}'"
        text = text.replace(old, new)
    return text


# EDGE OF SATURATION IN A SWEEP
def edge(headroom, values):
    """The value where the headroom crosses zero, once and for good, by linear interpolation."""
    crossings = np.flatnonzero((headroom[:-1] > 0) & (headroom[1:] <= 0))
    assert len(crossings) == 1 and np.all(headroom[crossings[0] + 1:] <= 0), "no single edge of saturation"
    index = crossings[0]
    share = headroom[index] / (headroom[index] - headroom[index + 1])
    return values[index] + share * (values[index + 1] - values[index])


def garbled(gds, path):
    """A copy of gds at path with 2000 bytes zeroed a third of the way in."""
    data = Path(gds).read_bytes()
    middle = len(data) // 3
    Path(path).write_bytes(data[:middle] + bytes(2000) + data[middle + 2000:])
    return Path(path)
