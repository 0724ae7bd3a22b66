import math
import tomllib

import pytest

from aresize import design as design_file, sizing
from aresize.blocks import miller
from conftest import ROOT

TABLES = ROOT / "build" / "tables"
COMMITTED = ROOT / "designs" / "miller.toml"
ROWS = ROOT / "signoff" / "miller.toml"
FIGURES = ("gain_db", "ugb_khz", "pm_deg", "idd_ua", "pm_deg_warm")
HIGH_SUPPLY = 3.6                   # V, the supply of our own current row


def predicted(text):
    """{(corner, vdd): {figure: value}} of the [[predicted]] tables; none, a gap or a repeat fails."""
    entries = tomllib.loads(text).get("predicted")
    if not entries:
        pytest.fail("the design file holds no [[predicted]] table")
    found = {}
    for entry in entries:
        if set(entry) != {"corner", "vdd", *FIGURES}:
            pytest.fail(f"[[predicted]] entry {entry} does not hold exactly corner, vdd and {', '.join(FIGURES)}")
        values = [entry["vdd"], *(entry[figure] for figure in FIGURES)]
        if (not isinstance(entry["corner"], str)
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                           for value in values)):
            pytest.fail(f"[[predicted]] entry {entry} holds a corner or figure that is not readable")
        point = (entry["corner"], float(entry["vdd"]))
        if point in found:
            pytest.fail(f"[[predicted]] entry for {point} appears twice")
        found[point] = {figure: float(entry[figure]) for figure in FIGURES}
    return found


def printed_step(value):
    """Half a unit in the fifth significant digit, the precision at which the sizer prints each figure."""
    return 0.5 * 10.0 ** (math.floor(math.log10(abs(value))) - 4)


def within_print(printed, computed):
    return abs(computed - printed) <= printed_step(printed) * (1 + 1e-9)


@pytest.fixture(scope="module")
def committed_text():
    return COMMITTED.read_text()


@pytest.fixture(scope="module")
def points():
    """Every corner of the op-amp's rows at its own supply and at 3.6 V, with the passives' corner of each."""
    entries = sizing.corner_entries(ROWS)
    _, corner_list = sizing.binding_rows(ROWS, miller.MARGINS, stretch=True)
    return {(corner, vdd): entries[corner] for corner, own in corner_list for vdd in sorted({own, HIGH_SUPPLY})}


@pytest.fixture(scope="module")
def computed(points):
    design = design_file.load(COMMITTED)
    relations = {}
    found = {}
    for (corner, vdd), entry in points.items():
        if corner not in relations:
            relations[corner] = [miller.relations(design, TABLES, corner, ROOT, entry=entry, warm=warm)
                                 for warm in (False, True)]
        figures = relations[corner][0].figures(vdd)
        found[(corner, vdd)] = {figure: figures[figure] for figure in FIGURES[:-1]}
        found[(corner, vdd)]["pm_deg_warm"] = relations[corner][1].figures(vdd)["pm_deg"]
    return found


# THE COMMITTED TABLES
def test_every_corner_is_listed_at_its_own_supply_and_at_3v6(committed_text, points):
    listed = predicted(committed_text)
    assert set(listed) == set(points)
    assert len(points) == 30
    assert {corner for corner, vdd in listed if vdd == HIGH_SUPPLY} == {corner for corner, _ in points}


def test_each_figure_is_what_the_relations_give_now(committed_text, computed):
    misses = [f"{corner} vdd={vdd:g} {figure}: file {value:.5g}, relations {computed[(corner, vdd)][figure]:.7g}"
              for (corner, vdd), values in predicted(committed_text).items()
              for figure, value in values.items() if not within_print(value, computed[(corner, vdd)][figure])]
    assert not misses, "\n".join(misses)


# THE SIZER'S WRITER
@pytest.fixture(scope="module")
def written():
    design = design_file.load(COMMITTED)
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        evaluator = sizing.Evaluator(miller, TABLES, miller.ROWS)
        return miller.design_text(design, evaluator)


def test_writer_puts_out_the_committed_tables(committed_text, written):
    assert predicted(written) == predicted(committed_text)


# PRINTED PRECISION
@pytest.mark.parametrize("printed, computed, inside", [
    (99.062, 99.06249, True), (99.062, 99.06251, False), (99.062, 99.06149, False),
    (1961.0, 1961.049, True), (1961.0, 1960.949, False),
    (3.0054, 3.005449, True), (3.0054, 3.005451, False),
])
def test_just_inside_and_just_past_the_printed_precision(printed, computed, inside):
    assert within_print(printed, computed) == inside


# MISSING AND GARBLED TABLES
def test_file_without_predicted_tables_fails(committed_text):
    head = committed_text.split("[[predicted]]", 1)[0]
    assert "[sizing]" in head
    with pytest.raises(pytest.fail.Exception, match="no \\[\\[predicted\\]\\] table"):
        predicted(head)


@pytest.mark.parametrize("figure, change, message", [
    ("idd_ua", lambda line: "", "does not hold exactly"),
    ("pm_deg_warm", lambda line: "", "does not hold exactly"),
    ("pm_deg", lambda line: line.replace("= ", '= "') + '"', "not readable"),
])
def test_garbled_predicted_table_fails(committed_text, figure, change, message):
    head, first, rest = committed_text.partition("[[predicted]]")
    line = next(line for line in rest.splitlines() if line.startswith(f"{figure} = "))
    garbled = head + first + rest.replace(line + "\n", change(line) + ("\n" if change(line) else ""), 1)
    assert garbled != committed_text
    with pytest.raises(pytest.fail.Exception, match=message):
        predicted(garbled)


def test_repeated_point_fails(committed_text):
    old, new = 'corner = "tt"\nvdd = 3.6\n', 'corner = "tt"\nvdd = 3.3\n'
    assert committed_text.count(old) == 1
    with pytest.raises(pytest.fail.Exception, match="appears twice"):
        predicted(committed_text.replace(old, new))


def test_file_short_of_one_point_differs_from_the_rows(committed_text, points):
    first, rest = committed_text.split("[[predicted]]", 1)
    assert set(predicted(first + "[[predicted]]" + rest.split("[[predicted]]", 1)[1])) != set(points)
