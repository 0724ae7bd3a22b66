import re
import shutil
import subprocess

import pytest

from aresize import corners, spice
from conftest import CASES

PROBE = "sky130_fd_pr__nfet_g5v0d10v5"


def chosen_bin(log_text):
    """(bin name, lmin, gds) from a log holding showmod and the probe's gds."""
    model = re.search(r"^\s*model\s+\S*?:(\S+)\s*$", log_text, re.MULTILINE)
    lmin = re.search(r"^\s*lmin\s+(\S+)\s*$", log_text, re.MULTILINE)
    gds = re.search(r"^gds_us\s*=\s*(\S+)\s*$", log_text, re.MULTILINE)
    if not (model and lmin and gds):
        raise AssertionError("the log holds no showmod output or no gds")
    return model.group(1), float(lmin.group(1)), float(gds.group(1))


def aresize_deck(corner):
    return "\n".join([
        "one device on a bin edge, run by aresize",
        f".lib {corners.library()} {corner.process}",
        f".temp {corner.temp}",
        "Vd d 0 1.0",
        "Vg g 0 1.5",
        f"X1 d g 0 0 {PROBE} w=4 l=1",
        ".control",
        "op",
        f"let gds_us = @m.x1.m{PROBE}[gds] * 1e6",
        'echo "gds_us = $&gds_us"',
        f"showmod m.x1.m{PROBE} : lmin lmax",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def signoff_bin(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    folder = tmp_path_factory.mktemp("binprobe")
    shutil.copytree(CASES / "binprobe", folder, dirs_exist_ok=True)
    done = subprocess.run(["signoff", "sim", "signoff/binprobe.toml", "op", "--schematic"], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return chosen_bin((folder / "build/signoff/binprobe.sim.op/spec/op/ss_cold/run.log").read_text())


# BIN AT L = 1 UM AGAINST SIGNOFF
def test_aresize_picks_the_bin_that_signoff_picks(signoff_bin, tmp_path):
    log = spice.run(aresize_deck(corners.corner("ss_cold")), tmp_path, "bin", raw_file=False)
    name, lmin, gds = chosen_bin(log.read_text())
    assert (name, lmin) == signoff_bin[:2]
    assert lmin == pytest.approx(1e-6)
    assert gds == pytest.approx(signoff_bin[2], rel=1e-3)


def test_plain_mode_would_pick_the_bin_below(signoff_bin, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "COMPATIBILITY", None)
    log = spice.run(aresize_deck(corners.corner("ss_cold")), tmp_path, "bin", raw_file=False)
    name, lmin, gds = chosen_bin(log.read_text())
    assert name != signoff_bin[0] and lmin < 1e-6
    assert gds != pytest.approx(signoff_bin[2], rel=1e-3)


def test_log_without_showmod_fails():
    with pytest.raises(AssertionError, match="no showmod output"):
        chosen_bin("gds_us = 4.9\n")


# PRINTED FIGURES
class Unprinted(Exception):
    pass


def test_the_last_print_of_each_figure_counts(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain_db = 97.5\npm_deg = 6.1e+01\ngain_db = -9.75e1\n")
    assert spice.printed(log, ("gain_db", "pm_deg"), Unprinted) == {"gain_db": -97.5, "pm_deg": 61.0}


@pytest.mark.parametrize("text", ["", "pm_deg = 61\n", "gain_db = 97.5.1\n", "gain_db = nan\n", "gain_db =\n"])
def test_a_figure_not_printed_as_a_number_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(Unprinted, match="no value of gain_db"):
        spice.printed(log, ("gain_db",), Unprinted)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(Unprinted, match="no value of gain_db"):
        spice.printed(tmp_path / "run.log", ("gain_db",), Unprinted)
