import pytest

from aresize import design as design_file, sizing
from aresize.blocks import folded_cascode
from conftest import ROOT

TABLES = ROOT / "build" / "tables"
COMMITTED = ROOT / "designs" / "folded_cascode.toml"

# CANDIDATES NEAR THE COMMITTED DESIGN
# Reference units, pair, sink units in series, mirror units in series, cascode length and Cout side, as
# candidate_design takes them; areas are gates and MIM together.
SIZED = (2, (8, 2.0), 2, 1, 4.0, 20.0)              # 1200 um^2, passes
SMALL_COUT = (2, (8, 2.0), 2, 1, 4.0, 18.0)         # 1124 um^2, short of phase margin at ff_hot_ll
SINGLE_SINKS = (2, (8, 2.0), 1, 1, 4.0, 20.0)       # 1072 um^2, short of offset
SHORT_CASCODES = (2, (8, 2.0), 2, 1, 2.0, 20.0)     # 1168 um^2, short of gain at 3.6 V
SHORTER_PAIR = (2, (4, 4.0), 2, 1, 4.0, 20.0)       # 1200 um^2, the same area as SIZED, short of offset
LARGE_COUT = (2, (8, 2.0), 2, 1, 4.0, 22.0)         # 1284 um^2, passes


@pytest.fixture(scope="module")
def evaluator():
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        yield sizing.Evaluator(folded_cascode, TABLES, folded_cascode.ROWS)


@pytest.fixture(scope="module")
def candidate(evaluator):
    kept = folded_cascode.bench(design_file.load(COMMITTED))

    def build(choice):
        return folded_cascode.candidate_design(*choice, evaluator.model.width, kept)
    return build


def sizes(design):
    return {name: (device.model, device.width, device.length, device.count, device.series, device.nets)
            for name, device in design.devices.items()}


# ROWS
def test_rows_are_the_binding_rows_with_inp_on_one():
    rows, corners = sizing.binding_rows(folded_cascode.ROWS, folded_cascode.MARGINS, False,
                                        folded_cascode.CONDITIONS)
    assert [row.name for row in rows] == ["dc_gain", "unity_gain_bandwidth", "phase_margin", "supply_current",
                                          "gain_high_output", "offset_sigma", "dc_gain_high_supply",
                                          "gain_high_output_high_supply"]
    high = next(row for row in rows if row.name == "gain_high_output")
    assert high.conditions == (("inp", 1.4),) and high.supplies == (3.0,)
    assert len(corners) == 15


def test_row_setting_a_condition_the_block_cannot_predict_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "x"\nfigure = "loop.gain_db"\nmin = 70\nat = {vdd = 3.0, inp = 1.4}\n')
    with pytest.raises(sizing.SizingError, match="row x sets inp = 1.4, which the sizer cannot predict"):
        sizing.binding_rows(path, folded_cascode.MARGINS)
    path.write_text('[[spec]]\nname = "x"\nfigure = "loop.gain_db"\nmin = 70\nat = {inp = [1.3, 1.4]}\n')
    with pytest.raises(sizing.SizingError, match="row x sets inp"):
        sizing.binding_rows(path, folded_cascode.MARGINS, conditions_known=("inp",))


def test_model_refuses_an_unknown_condition(evaluator):
    design = design_file.load(COMMITTED)
    with pytest.raises(folded_cascode.FoldedCascodeError, match="no relation at iref"):
        evaluator.model.value(design, "tt", 3.3, "loop.gain_db", {"iref": 2e-6})


def test_inp_moves_the_gain(evaluator):
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        design = design_file.load(COMMITTED)
        low = evaluator.model.value(design, "sf_cold", 3.0, "loop.gain_db")
        high = evaluator.model.value(design, "sf_cold", 3.0, "loop.gain_db", {"inp": 1.4})
    assert high != low


# JUDGED ONE BY ONE
@pytest.mark.parametrize("choice, passes, missed", [(SIZED, True, None), (SMALL_COUT, False, "phase_margin"),
                                                    (SINGLE_SINKS, False, "offset_sigma"),
                                                    (SHORT_CASCODES, False, "dc_gain_high_supply"),
                                                    (SHORTER_PAIR, False, "offset_sigma"),
                                                    (LARGE_COUT, True, None)])
def test_each_candidate_passes_or_misses(evaluator, candidate, choice, passes, missed):
    worst, verdicts = evaluator.judge(candidate(choice), stop_early=False)
    assert (worst >= 0) == passes, verdicts
    if missed:
        assert min(verdicts, key=lambda name: verdicts[name][2]) == missed


def test_areas_are_ordered_as_listed(candidate):
    areas = [sizing.area(candidate(choice)) for choice in (SINGLE_SINKS, SMALL_COUT, SHORT_CASCODES, SHORTER_PAIR,
                                                           SIZED, LARGE_COUT)]
    assert areas == pytest.approx([1072, 1124, 1168, 1200, 1200, 1284])


# CHOICE OVER A SMALL SET
@pytest.mark.parametrize("order", [1, -1])
def test_least_area_that_passes_is_chosen_in_either_order(evaluator, candidate, order):
    options = [candidate(choice) for choice in (SINGLE_SINKS, SMALL_COUT, SHORT_CASCODES, SHORTER_PAIR, SIZED,
                                                LARGE_COUT)]
    chosen, verdicts, tried = sizing.choose(options[::order], evaluator.judge)
    assert sizes(chosen) == sizes(design_file.load(COMMITTED))
    assert tried == 5 and min(slack for _, _, slack in verdicts.values()) >= 0


@pytest.mark.parametrize("order", [1, -1])
def test_none_passing_names_the_closest_in_either_order(evaluator, candidate, order):
    options = [candidate(choice) for choice in (SMALL_COUT, SINGLE_SINKS)][::order]
    with pytest.raises(sizing.SizingError, match=r"no candidate of 2 .*cout 1 x 18/18 um, misses phase_margin"):
        sizing.choose(options, evaluator.judge)


def test_committed_design_is_among_the_candidates(evaluator):
    committed = design_file.load(COMMITTED)
    assert evaluator.model.width == 4.0
    wanted = sizes(committed)
    assert any(sizes(design) == wanted
               for design in folded_cascode.candidates(evaluator.model.width, folded_cascode.bench(committed)))


def test_design_text_loads_back(evaluator, tmp_path):
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        committed = design_file.load(COMMITTED)
        text = folded_cascode.design_text(committed, evaluator)
    assert text.startswith("# Generated by `aresize size folded_cascode`")
    path = tmp_path / "folded_cascode.toml"
    path.write_text(text)
    assert sizes(design_file.load(path)) == sizes(committed)
    assert text == COMMITTED.read_text()
