import klayout.db as db
import pytest

from aresize import centroid
from aresize.cli import main
from aresize.layout import rules as r

CELL = "folded_cascode"
PITCH = 2000                        # nm, gate to gate along x
LENGTH = 500                        # nm, gate length
WIDTH = 2000                        # nm, gate width unless given
BAR = 3000                          # nm, from the diffusion's bottom to the inp gate bar
ABBA = (("inp", 0), ("inn", 1), ("inn", 2), ("inp", 3))


class Pair:
    """PMOS-like gates in an n-well, inp contacted to a met1 bar above the row and inn to one below it."""

    def __init__(self, name=CELL):
        self.layout = db.Layout()
        self.layout.dbu = r.DBU
        self.cell = self.layout.create_cell(name)
        self.bars = {}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*r.LAYERS[layer])).insert(db.Box(left, bottom, right, top))

    def gate(self, net, slot, dx=0, dy=0, width=WIDTH, diff=True):
        left, bottom = slot * PITCH + dx, dy
        if diff:
            self.box("diff", left - 400, bottom, left + LENGTH + 400, bottom + width)
        self.box("psdm", left - 525, bottom - 125, left + LENGTH + 525, bottom + width + 125)

        # inp climbs to its contact above the row, inn drops to one below it
        contact = BAR + 200 if net == "inp" else -BAR + 200
        self.box("poly", left, min(bottom - 200, contact - 200), left + LENGTH, max(bottom + width + 200, contact + 370))
        for layer, grow in (("licon", 0), ("li", 80), ("mcon", 0)):
            self.box(layer, left + 165 - grow, contact - grow, left + 335 + grow, contact + 170 + grow)
        bar = self.bars.get(net, db.Box())
        self.bars[net] = bar + db.Box(left, contact - 100, left + LENGTH, contact + 270)

    def row(self, slots=ABBA, shift=(0, 0), widths=None):
        for index, (net, slot) in enumerate(slots):
            dx, dy = shift if net == "inn" else (0, 0)
            self.gate(net, slot, dx, dy, widths[index] if widths else WIDTH)
        return self

    def well(self, left, right):
        self.box("nwell", left, -BAR - 1000, right, BAR + 1500)

    def finish(self, folder, labels=None, well=True):
        if well:
            self.well(-2000, 3 * PITCH + LENGTH + 2000)
        for net, bar in self.bars.items():
            self.box("met1", bar.left, bar.bottom, bar.right, bar.top)
        labels = {"inp": "inp", "inn": "inn"} if labels is None else labels
        for net, text in labels.items():
            center = self.bars[net].center()
            self.cell.shapes(self.layout.layer(*r.LABELS["met1"])).insert(db.Text(text, db.Trans(center.x,
                                                                                                    center.y)))
        self.layout.write(str(folder / f"{CELL}.gds"))
        return folder


def run(folder, capsys, block=CELL):
    code = main(["check-centroid", block, "--gds", str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# COMMON CENTROID
def test_an_abba_row_passes(tmp_path, capsys):
    code, out, _ = run(Pair().row().finish(tmp_path), capsys)
    assert code == 0
    assert f"centroid: {CELL} inp: 2 gates, 2.0000 um^2, at (3.2500, 1.0000) um" in out
    assert f"centroid: {CELL} inn: 2 gates, 2.0000 um^2, at (3.2500, 1.0000) um" in out
    assert f"centroid: {CELL} dx = 0.000 nm, dy = 0.000 nm" in out
    assert out.splitlines()[-1] == f"centroid: {CELL} pass"


# OFFSETS
@pytest.mark.parametrize("swap", [False, True])
def test_unequal_offsets_fail_on_both_axes_in_either_order(tmp_path, capsys, swap):
    labels = {"inp": "inn", "inn": "inp"} if swap else None
    code, out, _ = run(Pair().row(shift=(12, 7)).finish(tmp_path, labels), capsys)
    sign = "" if swap else "-"
    assert code == 1
    assert f"dx = {sign}12.000 nm, dy = {sign}7.000 nm" in out
    assert "the centroids are 12.000 nm apart in x, more than 5 nm" in out
    assert "the centroids are 7.000 nm apart in y, more than 5 nm" in out


@pytest.mark.parametrize("shift, axis, other", [((6, 5), "x", "y"), ((-5, -6), "y", "x")])
def test_each_axis_fails_alone(tmp_path, capsys, shift, axis, other):
    code, out, _ = run(Pair().row(shift=shift).finish(tmp_path), capsys)
    assert code == 1
    assert f"apart in {axis}" in out
    assert f"apart in {other}" not in out


@pytest.mark.parametrize("shift", [(5, 5), (-5, 5), (5, -5)])
def test_an_offset_of_exactly_the_limit_passes(tmp_path, capsys, shift):
    code, out, _ = run(Pair().row(shift=shift).finish(tmp_path), capsys)
    assert code == 0, out


@pytest.mark.parametrize("move, offset", [((11, 0), "dx = -5.500 nm, dy = 0.000 nm"),
                                          ((0, 11), "dx = 0.000 nm, dy = -5.500 nm")])
def test_an_offset_half_a_nanometre_past_the_limit_fails(tmp_path, capsys, move, offset):
    pair = Pair()
    for net, slot in ABBA:
        pair.gate(net, slot, *(move if (net, slot) == ("inn", 2) else (0, 0)))
    code, out, _ = run(pair.finish(tmp_path), capsys)
    assert code == 1
    assert offset in out


def test_centroids_are_weighted_by_gate_area(tmp_path, capsys):
    # By count both nets sit at the row's middle, by area inp sits one pitch to the right
    widths = (1000, 3000, 1000, 3000)
    code, out, _ = run(Pair().row(widths=widths).finish(tmp_path), capsys)
    assert code == 1
    assert f"dx = {PITCH:.3f} nm, dy = 0.000 nm" in out


# THE PAIR'S N-WELL
def test_gates_outside_the_pair_well_are_ignored(tmp_path, capsys):
    pair = Pair().row()
    pair.gate("inp", 8)
    pair.gate("inp", 12)
    pair.well(8 * PITCH - 2000, 8 * PITCH + LENGTH + 2000)
    code, out, _ = run(pair.finish(tmp_path), capsys)
    assert code == 0, out
    assert f"centroid: {CELL} inp: 2 gates" in out


def test_a_pair_split_over_two_wells_fails(tmp_path, capsys):
    pair = Pair().row(slots=(("inp", 0), ("inp", 1), ("inn", 2), ("inn", 3)))
    pair.well(-2000, 2 * PITCH - 800)
    pair.well(2 * PITCH - 200, 3 * PITCH + LENGTH + 2000)
    code, out, _ = run(pair.finish(tmp_path, well=False), capsys)
    assert code == 1
    assert "no n-well holds gates of both inp and inn" in out


def test_two_wells_that_each_hold_both_nets_fail(tmp_path, capsys):
    pair = Pair().row()
    for net, slot in ABBA:
        pair.gate(net, slot + 8)
    pair.well(8 * PITCH - 2000, 11 * PITCH + LENGTH + 2000)
    code, out, _ = run(pair.finish(tmp_path), capsys)
    assert code == 1
    assert "2 n-wells hold gates of both inp and inn" in out


# LABELS ON UPPER METAL
def test_a_label_on_met3_is_traced_down_to_its_gates(tmp_path, capsys):
    pair = Pair().row(shift=(0, 6))
    bar = pair.bars["inn"]
    pair.box("via", bar.left + 10, bar.bottom + 10, bar.left + 160, bar.bottom + 160)
    pair.box("met2", bar.left - 100, bar.bottom - 100, bar.left + 500, bar.bottom + 500)
    pair.box("via2", bar.left, bar.bottom, bar.left + 200, bar.bottom + 200)
    pair.box("met3", bar.left - 100, bar.bottom - 100, bar.left + 500, bar.bottom + 500)
    label = db.Text("inn", db.Trans(bar.left + 400, bar.bottom + 400))
    pair.cell.shapes(pair.layout.layer(*r.LABELS["met3"])).insert(label)

    code, out, _ = run(pair.finish(tmp_path, {"inp": "inp"}), capsys)
    assert code == 1
    assert "dx = 0.000 nm, dy = -6.000 nm" in out


# INPUTS THAT CANNOT BE JUDGED
@pytest.mark.parametrize("content, message", [
    (None, "no GDS at"),
    (b"", "is not a GDSII stream"),
    (b"not a stream\n" * 40, "is not a GDSII stream"),
    ("half", "cannot be read"),
])
def test_a_missing_or_garbled_gds_is_an_error(tmp_path, capsys, content, message):
    path = tmp_path / f"{CELL}.gds"
    if content == "half":
        Pair().row().finish(tmp_path)
        path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    elif content is not None:
        path.write_bytes(content)
    code, out, err = run(tmp_path, capsys)
    assert code == 2 and not out
    assert err.startswith("aresize: ") and message in err and len(err.splitlines()) == 1


def test_a_gds_without_the_cell_is_an_error(tmp_path, capsys):
    pair = Pair("other").row()
    pair.finish(tmp_path)
    code, _, err = run(tmp_path, capsys)
    assert code == 2
    assert f"has no cell {CELL} (cells: other)" in err


def test_a_gds_without_gates_is_an_error(tmp_path, capsys):
    pair = Pair()
    for net, slot in ABBA:
        pair.gate(net, slot, diff=False)
    code, _, err = run(pair.finish(tmp_path), capsys)
    assert code == 2
    assert "no gate lies on the net of 'inp'" in err


@pytest.mark.parametrize("labels, message", [
    ({"inp": "inp"}, "no 'inn' label on metal"),
    ({"inn": "inn"}, "no 'inp' label on metal"),
])
def test_a_missing_label_is_an_error(tmp_path, capsys, labels, message):
    code, _, err = run(Pair().row().finish(tmp_path, labels), capsys)
    assert code == 2
    assert message in err


def test_labels_on_one_net_are_an_error(tmp_path, capsys):
    pair = Pair().row()
    pair.box("met1", PITCH, -BAR, PITCH + 300, BAR + 300)
    code, _, err = run(pair.finish(tmp_path), capsys)
    assert code == 2
    assert "the labels 'inp' and 'inn' are on one net" in err


def test_an_unknown_block_is_an_error(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, block="miller")
    assert code == 2
    assert "no input pair is known for block 'miller'" in err


def test_the_pair_table_names_the_folded_cascode():
    assert centroid.PAIRS == {"folded_cascode": ("inp", "inn")}
