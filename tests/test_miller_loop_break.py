from concurrent.futures import ThreadPoolExecutor

import pytest

from aresize import corners
from aresize.blocks import miller
from conftest import CASES, ROOT, injected_at_output

NETLISTS = [ROOT / "cells" / "miller.spice", ROOT / "cells" / "follower.spice"]


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The sized op-amp's loop at tt 3.3 V by double injection at inn, at out, and through the old L-C break."""
    folder = tmp_path_factory.mktemp("loop_break")
    committed = (ROOT / miller.LOOP_DECK).read_text()
    decks = {"inn": committed, "out": injected_at_output(committed, "miller"),
             "old_break": (CASES / "miller_loop_old_break.sp").read_text()}

    def run(label):
        root = folder / label
        (root / miller.LOOP_DECK).parent.mkdir(parents=True)
        (root / miller.LOOP_DECK).write_text(decks[label])
        return miller.simulate_loop(corners.corner("tt"), 3.3, NETLISTS, root / "run", root=root)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(decks, pool.map(run, decks)))


def test_double_injection_agrees_at_a_second_point(simulated):
    inn, out = simulated["inn"], simulated["out"]
    assert out["gain_db"] == pytest.approx(inn["gain_db"], abs=0.1)
    assert out["ugb_khz"] == pytest.approx(inn["ugb_khz"], rel=0.002)
    assert out["pm_deg"] == pytest.approx(inn["pm_deg"], abs=0.1)


def test_old_break_reads_the_margin_high(simulated):
    # The L-C break drives inn from an ideal source, so the follower's out never sees M1's gate and the follower
    # looks lighter than it is
    lost = simulated["old_break"]["pm_deg"] - simulated["inn"]["pm_deg"]
    assert 0.3 < lost < 1.5
    assert simulated["old_break"]["ugb_khz"] > simulated["inn"]["ugb_khz"]
