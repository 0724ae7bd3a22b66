import difflib
import re

import klayout.db as db
import pytest

from aresize import design as design_file
from aresize.blocks import follower
from aresize.layout import cells, channel
from aresize.layout import rules as r
from aresize.views.lef import LefError, write_lef
from conftest import ROOT

CELLS = ["follower", "follower_gb"]
DIRECTIONS = {port: entry[:2] for port, entry in follower.PORTS.items()}
SHIFT = 250                         # nm, one route made 0.25 um longer


def rebuilt(cell, folder, draw=follower.draw):
    design = design_file.load(ROOT / "designs" / f"{cell}.toml")
    gds = cells.write(design, folder, draw)
    return write_lef(gds, design.cell, design.ports, DIRECTIONS, folder / f"{cell}.lef").read_text()


def committed(cell, folder=ROOT / "lef"):
    path = folder / f"{cell}.lef"
    if not path.is_file():
        pytest.fail(f"committed LEF {path} is missing")
    return path.read_text()


def differences(found, expected):
    return "".join(difflib.unified_diff(expected.splitlines(True), found.splitlines(True), "committed", "rebuilt", n=1))


def lengthened(*arguments, **options):
    """The channel plan with OUT's track, and the label on its middle, reaching SHIFT further right."""
    found = plan(*arguments, **options)
    for extents in found.extents.values():
        if "out" in extents:
            left, right = extents["out"]
            extents["out"] = (left, right + SHIFT)
    return found


plan = channel.plan


# AGAINST THE COMMITTED LEF
@pytest.mark.parametrize("cell", CELLS)
def test_rebuilt_lef_equals_the_committed_one(cell, tmp_path):
    found, expected = rebuilt(cell, tmp_path), committed(cell)
    assert found == expected, differences(found, expected)


# A LONGER ROUTE
@pytest.mark.parametrize("cell", CELLS)
def test_route_lengthened_by_a_quarter_micron_differs(cell, tmp_path, monkeypatch):
    monkeypatch.setattr(channel, "plan", lengthened)
    changed = [line for line in differences(rebuilt(cell, tmp_path), committed(cell)).splitlines()
               if line[:1] in "+-" and "RECT" in line]
    assert changed


# MET3 TRUNKS
@pytest.mark.parametrize("cell", CELLS)
def test_every_met3_trunk_lies_under_a_pin_or_an_obstruction(cell, tmp_path):
    text = rebuilt(cell, tmp_path)
    covered = db.Region()
    for block in re.findall(r"LAYER met3 ;\n((?:\s+RECT .*\n)+)", text):
        for corners in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block):
            covered.insert(db.DBox(*map(float, corners)).to_itype(r.DBU))
    layout = db.Layout()
    layout.read(str(tmp_path / f"{cell}.gds"))
    drawn = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*r.LAYERS["met3"])))
    assert not drawn.is_empty()
    assert (drawn - covered).is_empty()


# MISSING INPUTS
def test_missing_committed_lef_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="committed LEF .* is missing"):
        committed("follower", tmp_path)


def test_missing_layout_fails(tmp_path):
    design = design_file.load(ROOT / "designs" / "follower.toml")
    with pytest.raises(LefError, match="no such layout"):
        write_lef(tmp_path / "follower.gds", design.cell, design.ports, DIRECTIONS, tmp_path / "follower.lef")
