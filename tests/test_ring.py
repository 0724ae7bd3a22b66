import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from aresize import design as design_file
from aresize import ring
from aresize.blocks import follower
from aresize.layout import cells
from aresize.layout import primitives as p
from aresize.layout import rules as r
from conftest import ROOT

DESIGNS = ROOT / "designs"
CELLS = ["follower", "follower_gb"]
MISSING = "no closed p+ tap loop around the mirror"


class Drawn:
    """A cell drawn in memory, edited by a test and written into its own folder."""

    def __init__(self, cell):
        self.design = design_file.load(DESIGNS / f"{cell}.toml")
        layout = db.Layout()
        layout.dbu = r.DBU
        self.canvas = p.Canvas(layout, layout.create_cell(self.design.cell))
        self.drawing = follower.draw(self.design, self.canvas)
        self.guard = self.drawing.guard

    def cut(self, layer, area):
        shapes = self.canvas.cell.shapes(self.canvas.layers[layer])
        kept = db.Region(shapes) - (area if isinstance(area, db.Region) else db.Region(area))
        shapes.clear()
        shapes.insert(kept)

    def frame(self, grow=0):
        return db.Region(p.grown(self.guard.outer, grow)) - db.Region(p.grown(self.guard.inner, -grow))

    def erase_ring(self, layers=("tap", "licon", "li", "mcon", "met1")):
        for layer in layers:
            self.cut(layer, self.frame())
        if "tap" in layers:
            self.cut("psdm", self.frame(r.IMPLANT_OVER_DIFF))

    def labels(self):
        for number in r.LABELS.values():
            yield from (shape for shape in self.canvas.cell.shapes(self.canvas.layout.layer(*number)).each()
                        if shape.is_text())

    def relabel(self, names):
        for shape in list(self.labels()):
            if shape.text.string in names:
                shape.text_string = names[shape.text.string]

    def move_label(self, name, x, y):
        for shape in list(self.labels()):
            if shape.text.string == name:
                shape.text = db.Text(name, db.Trans(db.Vector(x, y)))

    def last_gate(self):
        return self.drawing.array.units()[-1].mos.gates[0]

    def mirror_gates(self):
        return sum(len(unit.mos.gates) for unit in self.drawing.array.units())

    def check(self, folder):
        path = Path(folder) / f"{self.design.cell}.gds"
        self.canvas.layout.write(str(path))
        return ring.check_ring(path, self.design.cell)


def um(value):
    return f"{value * r.DBU:.3f}".rstrip("0").rstrip(".")


def problems(result):
    assert not result.passed
    return "\n".join(result.problems)


# RING AS DRAWN
@pytest.mark.parametrize("cell", CELLS)
def test_the_drawn_ring_passes(cell, tmp_path):
    path = cells.write(design_file.load(DESIGNS / f"{cell}.toml"), tmp_path, follower.draw)
    result = ring.check_ring(path, cell)
    assert result.passed, result.problems

    guard = Drawn(cell).guard.outer
    assert result.ring == db.DBox(guard.left, guard.bottom, guard.right, guard.top) * r.DBU


def test_main_prints_a_pass_line_a_cell(tmp_path, capsys):
    for cell in CELLS:
        cells.write(design_file.load(DESIGNS / f"{cell}.toml"), tmp_path, follower.draw)
    assert ring.main([*CELLS, "--gds", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [f"ring: {cell} pass" for cell in CELLS]


# OPEN RING
@pytest.mark.parametrize("cell", CELLS)
def test_a_one_grid_gap_in_the_tap_fails(cell, tmp_path):
    drawn = Drawn(cell)
    guard = drawn.guard
    y = r.snap(guard.inner.center().y)
    drawn.cut("tap", db.Box(guard.inner.right, y, guard.outer.right, y + r.GRID))
    text = problems(drawn.check(tmp_path))
    assert MISSING in text
    assert f"{um(r.GRID)} um wide, where the tap is missing" in text


def test_a_gap_in_the_psdm_over_the_tap_fails(tmp_path):
    drawn = Drawn("follower")
    guard = drawn.guard
    y = r.snap(guard.inner.center().y)
    drawn.cut("psdm", db.Box(guard.inner.right - r.IMPLANT_OVER_DIFF, y,
                             guard.outer.right + r.IMPLANT_OVER_DIFF, y + r.GRID))
    text = problems(drawn.check(tmp_path))
    assert MISSING in text
    assert "where the tap has no psdm" in text


@pytest.mark.parametrize("cell", CELLS)
def test_m1_ring_alone_does_not_pass(cell, tmp_path):
    drawn = Drawn(cell)
    drawn.erase_ring(("tap", "licon", "li", "mcon"))
    text = problems(drawn.check(tmp_path))
    assert f"{MISSING}: no p+ tap surrounds its {drawn.mirror_gates()} devices" in text


def test_a_loop_around_m1_and_the_mirror_is_not_the_guard_ring(tmp_path):
    drawn = Drawn("follower_gb")
    drawn.erase_ring()
    everything = drawn.canvas.bbox("diff", "tap", "poly")
    p.ring(drawn.canvas, p.grown(everything, 1000), "p")
    text = problems(drawn.check(tmp_path))
    assert f"{MISSING} alone" in text
    assert "encloses M1 too" in text


# CONTACTS
def test_a_ring_without_licon_fails(tmp_path):
    drawn = Drawn("follower")
    drawn.cut("licon", drawn.frame())
    text = problems(drawn.check(tmp_path))
    assert "has no licon on its tap" in text
    assert "not tied to vss" in text


@pytest.mark.parametrize("cell", CELLS)
def test_a_side_without_licon_fails(cell, tmp_path):
    drawn = Drawn(cell)
    guard = drawn.guard
    drawn.cut("licon", db.Box(guard.outer.left, guard.inner.bottom, guard.inner.left, guard.inner.top))
    text = problems(drawn.check(tmp_path))
    assert "has no licon on its left side" in text
    assert "not tied to vss" not in text


def test_a_ring_contacted_to_li_only_fails(tmp_path):
    drawn = Drawn("follower")
    drawn.cut("mcon", drawn.frame())
    text = problems(drawn.check(tmp_path))
    assert "contacted up to li only, with no mcon above it" in text
    assert "is on an unlabelled net, not tied to vss" in text


# ENCLOSURE
def redraw_right_side(drawn, right):
    drawn.erase_ring()
    inner = drawn.guard.inner
    p.ring(drawn.canvas, db.Box(inner.left, inner.bottom, right, inner.top), "p")


@pytest.mark.parametrize("cell", CELLS)
def test_a_ring_one_unit_short_fails(cell, tmp_path):
    drawn = Drawn(cell)
    units = drawn.drawing.array.units()
    redraw_right_side(drawn, r.snap(units[-2].mos.diff.right + (p.UNIT_GAP - p.TAP) // 2))
    text = problems(drawn.check(tmp_path))
    assert f"leaves out 1 of {drawn.mirror_gates()} mirror devices" in text


def test_a_gate_one_grid_past_the_ring_fails(tmp_path):
    drawn = Drawn("follower")
    redraw_right_side(drawn, drawn.last_gate().right - r.GRID)
    text = problems(drawn.check(tmp_path))
    gate = drawn.last_gate().center()
    assert f"leaves out 1 of {drawn.mirror_gates()} mirror devices, gate at ({um(gate.x)}, {um(gate.y)}) um" in text


def test_a_gate_on_the_ring_edge_is_enclosed(tmp_path):
    drawn = Drawn("follower")
    redraw_right_side(drawn, drawn.last_gate().right)
    result = drawn.check(tmp_path)
    assert result.passed, result.problems


# NET OF THE RING
def test_a_ring_on_another_net_fails(tmp_path):
    drawn = Drawn("follower")
    drawn.relabel({"vss": "bn", "bn": "vss"})
    text = problems(drawn.check(tmp_path))
    assert "is on net bn, not tied to vss" in text


@pytest.mark.parametrize("cell", CELLS)
def test_a_ring_cut_off_from_vss_fails(cell, tmp_path):
    drawn = Drawn(cell)
    inner = drawn.guard.inner
    drawn.cut("met1", db.Box(inner.left, inner.bottom, inner.right, inner.bottom + 200))
    drawn.cut("met1", db.Box(inner.left, inner.top - 200, inner.right, inner.top))
    source = drawn.drawing.array.units("R")[0].mos.strips("vss")[0].center()
    drawn.move_label("vss", source.x, source.y)
    text = problems(drawn.check(tmp_path))
    assert "is on an unlabelled net, not tied to vss" in text


def test_a_cell_without_a_vss_label_fails(tmp_path):
    drawn = Drawn("follower")
    drawn.relabel({"vss": "gnd"})
    text = problems(drawn.check(tmp_path))
    assert "cannot be tied to vss: no vss label in the top cell" in text


# INPUTS THAT CANNOT BE JUDGED
def test_a_missing_gds_is_an_error(tmp_path):
    with pytest.raises(ring.RingError, match="no GDS at"):
        ring.check_ring(tmp_path / "follower.gds", "follower")


def test_a_garbled_gds_is_an_error(tmp_path):
    path = tmp_path / "follower.gds"
    path.write_bytes(b"not a stream\n" * 40)
    with pytest.raises(ring.RingError, match="is not a GDSII stream"):
        ring.check_ring(path, "follower")


def test_a_truncated_gds_is_an_error(tmp_path):
    whole = cells.write(design_file.load(DESIGNS / "follower.toml"), tmp_path / "whole", follower.draw)
    path = tmp_path / "follower.gds"
    path.write_bytes(whole.read_bytes()[: whole.stat().st_size // 2])
    with pytest.raises(ring.RingError, match="cannot be read"):
        ring.check_ring(path, "follower")


def test_a_missing_top_cell_is_an_error(tmp_path):
    path = cells.write(design_file.load(DESIGNS / "follower.toml"), tmp_path, follower.draw)
    with pytest.raises(ring.RingError, match="has no cell follower_gb"):
        ring.check_ring(path, "follower_gb")


def test_a_cell_without_mirror_devices_is_an_error(tmp_path):
    drawn = Drawn("follower")
    drawn.cut("diff", drawn.guard.outer)
    with pytest.raises(ring.RingError, match="no mirror device found"):
        drawn.check(tmp_path)


def test_a_cell_without_an_in_label_is_an_error(tmp_path):
    drawn = Drawn("follower")
    drawn.relabel({"in": "vin"})
    with pytest.raises(ring.RingError, match="M1 cannot be told from the mirror"):
        drawn.check(tmp_path)


def test_main_fails_on_a_missing_gds(tmp_path, capsys):
    assert ring.main(["follower", "--gds", str(tmp_path)]) == 1
    assert "ring: follower: cannot judge: no GDS at" in capsys.readouterr().out


# PLANTED FAULT
def test_the_guard_ring_fault_is_caught(tmp_path):
    for folder in ("aresize", "designs"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "guard_ring_missing.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    designs = [f"designs/{cell}.toml" for cell in CELLS]
    subprocess.run([sys.executable, "-m", "aresize", "layout", *designs], cwd=tmp_path, check=True,
                   capture_output=True)

    for cell in CELLS:
        result = ring.check_ring(tmp_path / "build" / "gds" / f"{cell}.gds", cell)
        assert MISSING in problems(result)


# PICKS AMONG LOOPS
@pytest.mark.parametrize("order", [1, -1])
def test_closest_loop_in_either_order(order):
    # (gates inside, -problems, problems, outline): more gates first, then fewer problems
    judged = [(8, -2, ["a", "b"], "whole row"), (3, -1, ["c"], "one end"), (8, -1, ["d"], "whole row, one miss")]
    assert ring._closest(judged[::order])[3] == "whole row, one miss"


@pytest.mark.parametrize("order", [1, -1])
def test_fullest_loop_in_either_order(order):
    loops = [("small", ["g1"], []), ("large", ["g1", "g2", "g3"], []), ("middle", ["g1", "g2"], [])]
    assert ring._fullest(loops[::order])[0] == "large"
