import difflib

import pytest

from aresize import design as design_file
from aresize.blocks import follower
from aresize.layout import cells
from aresize.views.lef import LefError, write_lef
from conftest import ROOT

CELLS = ["follower", "follower_gb"]
DIRECTIONS = {port: entry[:2] for port, entry in follower.PORTS.items()}
SHIFT = 250                         # nm, one route moved by 0.25 um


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


class ShiftedRouter(follower.Router):
    """The router with the vertical leg of OUT's route, and the label on it, moved to the right."""

    middle = None

    def join(self, net, layer, start, end, bend="x", vias=(False, False)):
        if net == "out":
            self.middle = end[0]
            end = (end[0] + SHIFT, end[1])
        super().join(net, layer, start, end, bend, vias)

    def wire(self, net, layer, points):
        super().wire(net, layer, [self._moved(net, point) for point in points])

    def label(self, net, layer, x, y):
        super().label(net, layer, *self._moved(net, (x, y)))

    def _moved(self, net, point):
        x, y = point
        return (x + SHIFT, y) if net == "out" and x == self.middle else point


# AGAINST THE COMMITTED LEF
@pytest.mark.parametrize("cell", CELLS)
def test_rebuilt_lef_equals_the_committed_one(cell, tmp_path):
    found, expected = rebuilt(cell, tmp_path), committed(cell)
    assert found == expected, differences(found, expected)


# A MOVED ROUTE
@pytest.mark.parametrize("cell", CELLS)
def test_route_moved_by_a_quarter_micron_differs(cell, tmp_path, monkeypatch):
    monkeypatch.setattr(follower, "Router", ShiftedRouter)
    changed = [line for line in differences(rebuilt(cell, tmp_path), committed(cell)).splitlines()
               if line[:1] in "+-" and "RECT" in line]
    assert changed


# MISSING INPUTS
def test_missing_committed_lef_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="committed LEF .* is missing"):
        committed("follower", tmp_path)


def test_missing_layout_fails(tmp_path):
    design = design_file.load(ROOT / "designs" / "follower.toml")
    with pytest.raises(LefError, match="no such layout"):
        write_lef(tmp_path / "follower.gds", design.cell, design.ports, DIRECTIONS, tmp_path / "follower.lef")
