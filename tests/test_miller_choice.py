import pytest

from aresize import design as design_file, sizing
from aresize.blocks import miller
from conftest import ROOT

TABLES = ROOT / "build" / "tables"
COMMITTED = ROOT / "designs" / "miller.toml"

# CANDIDATES NEAR THE COMMITTED DESIGN
# Branch units, pair, mirror, second stage, Cc side and Rz length, as candidate_design takes them. Areas are
# those of sizing.area, gates, MIM and resistor together.
SIZED = ((4, 1, 4), (4, 4.0), (2, 4.0), (2, 1.0), 14.0, 28.0)                 # 559.32 um^2, passes
SMALL_CC = ((4, 1, 4), (4, 4.0), (2, 4.0), (2, 1.0), 12.0, 28.0)              # 507.32 um^2, short of phase margin
SHORT_RZ = ((4, 1, 4), (4, 4.0), (2, 4.0), (2, 1.0), 14.0, 20.0)              # 553.8 um^2, short of phase margin
LARGE_CC = ((4, 1, 4), (4, 4.0), (2, 4.0), (2, 1.0), 16.0, 20.0)              # 613.8 um^2, passes
LARGE_CC_LONG_RZ = ((4, 1, 4), (4, 4.0), (2, 4.0), (2, 1.0), 16.0, 28.0)      # 619.32 um^2, passes
LONG_SECOND_SMALL_CC = ((4, 1, 4), (4, 4.0), (2, 4.0), (2, 2.0), 12.0, 20.0)  # 509.8 um^2, short of phase margin


@pytest.fixture(scope="module")
def committed():
    return design_file.load(COMMITTED)


@pytest.fixture(scope="module")
def evaluator():
    # The model reads the follower load by the path in [bench], relative to the project's root
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        yield sizing.Evaluator(miller, TABLES, miller.ROWS)


@pytest.fixture(scope="module")
def candidate(evaluator, committed):
    def build(choice):
        return miller.candidate_design(*choice, evaluator.model.width, miller.bench(committed))
    return build


def sizes(design):
    return {name: (device.model, device.width, device.length, device.count, device.nets, device.well)
            for name, device in design.devices.items()}


# JUDGED ONE BY ONE
@pytest.mark.parametrize("choice, passes", [(SIZED, True), (SMALL_CC, False), (SHORT_RZ, False), (LARGE_CC, True),
                                            (LARGE_CC_LONG_RZ, True), (LONG_SECOND_SMALL_CC, False)])
def test_each_candidate_passes_or_misses(evaluator, candidate, choice, passes):
    worst, verdicts = evaluator.judge(candidate(choice))
    assert (worst >= 0) == passes, verdicts


def test_areas_are_ordered_as_listed(candidate):
    areas = [sizing.area(candidate(choice)) for choice in (SMALL_CC, LONG_SECOND_SMALL_CC, SHORT_RZ, SIZED, LARGE_CC,
                                                           LARGE_CC_LONG_RZ)]
    assert areas == pytest.approx([507.32, 509.8, 553.8, 559.32, 613.8, 619.32])


# CHOICE OVER A SMALL SET
@pytest.mark.parametrize("order", [1, -1])
def test_least_area_that_passes_is_chosen_in_either_order(evaluator, candidate, committed, order):
    options = [candidate(choice) for choice in (SMALL_CC, SHORT_RZ, SIZED, LARGE_CC)][::order]
    chosen, verdicts, tried = sizing.choose(options, evaluator.judge)
    assert sizes(chosen) == sizes(committed)
    assert sizing.area(chosen) == pytest.approx(559.32)
    assert tried == 3 and min(slack for _, _, slack in verdicts.values()) >= 0


@pytest.mark.parametrize("order", [1, -1])
def test_two_passing_give_the_smaller_in_either_order(evaluator, candidate, order):
    options = [candidate(choice) for choice in (LARGE_CC, LARGE_CC_LONG_RZ)][::order]
    chosen, _, _ = sizing.choose(options, evaluator.judge)
    assert chosen.devices["cc"].width == 16.0 and chosen.devices["rz"].length == 20.0


@pytest.mark.parametrize("order", [1, -1])
def test_none_passing_ends_in_an_error_in_either_order(evaluator, candidate, order):
    options = [candidate(choice) for choice in (SMALL_CC, LONG_SECOND_SMALL_CC)][::order]
    with pytest.raises(sizing.SizingError, match=r"no candidate of 2 meets every row .* the closest, .*m6 2 x 4/1 um, "
                                                 r".*cc 1 x 12/12 um, misses phase_margin_warm"):
        sizing.choose(options, evaluator.judge)


def test_empty_set_ends_in_an_error(evaluator):
    with pytest.raises(sizing.SizingError, match="no candidate of 0 meets every row"):
        sizing.choose([], evaluator.judge)


# THE SIZER'S OWN CANDIDATES
def test_committed_design_is_among_the_candidates(evaluator, committed):
    # The width is the one that `aresize size` hands to candidates(), the tables' finger width
    assert evaluator.model.width == 4.0
    wanted = sizes(committed)
    assert any(sizes(design) == wanted for design in miller.candidates(evaluator.model.width, miller.bench(committed)))


def test_one_step_off_the_committed_design_is_not_matched(candidate, committed):
    assert sizes(candidate(SIZED)) == sizes(committed)
    assert sizes(candidate(SHORT_RZ)) != sizes(committed)
