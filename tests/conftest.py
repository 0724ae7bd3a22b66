import shutil
import subprocess
from pathlib import Path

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
