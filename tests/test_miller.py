import dataclasses
import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from aresize import corners, design, netlist
from aresize.blocks import miller
from aresize.cli import main
from conftest import CASES, ROOT

TABLES = ROOT / "build" / "tables"
COMPENSATIONS = {"0.5 pF": 15.66, "1.0 pF": 22.2}     # um, side of a square MIM at the kit's 2 fF/um^2
POINTS = [(corner_name, label) for corner_name in ("ss_hot", "ff_cold") for label in COMPENSATIONS]


def with_cc(side):
    found = design.load(CASES / "miller_start.toml")
    cc = dataclasses.replace(found.devices["cc"], width=side, length=side)
    return dataclasses.replace(found, devices=found.devices | {"cc": cc})


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """loop.pm_deg and the rest from the loop bench, for each corner and Cc, with the follower's schematic."""
    folder = tmp_path_factory.mktemp("loop")

    def run(point):
        corner_name, label = point
        here = folder / f"{corner_name}_{label.replace(' ', '')}"
        written = netlist.write(with_cc(COMPENSATIONS[label]), here)
        return miller.simulate_loop(corners.corner(corner_name), 3.0, [written, ROOT / "cells" / "follower.spice"],
                                    here, root=ROOT)

    with ThreadPoolExecutor(max_workers=len(POINTS)) as pool:
        return dict(zip(POINTS, pool.map(run, POINTS)))


# REVIEW ROW R9: C1, THE RZ C1 POLE AND THE MIRROR IN THE PHASE MARGIN
@pytest.mark.parametrize("corner_name, label", POINTS)
def test_phase_margin_against_ngspice(simulated, corner_name, label):
    found = miller.relations(with_cc(COMPENSATIONS[label]), TABLES, corner_name, ROOT).figures(3.0)
    assert found["pm_deg"] == pytest.approx(simulated[corner_name, label]["pm_deg"], abs=5.0)
    assert found["ugb_khz"] == pytest.approx(simulated[corner_name, label]["ugb_khz"], rel=0.10)
    assert found["gain_db"] == pytest.approx(simulated[corner_name, label]["gain_db"], abs=1.5)


def test_plain_second_pole_would_miss_at_half_a_picofarad(simulated):
    # The first relation, with p2 = gm6 / (2 pi C2) and neither the Rz C1 pole nor the mirror, lies far above
    found = miller.relations(with_cc(COMPENSATIONS["0.5 pF"]), TABLES, "ss_hot", ROOT).figures(3.0)
    plain = found["gm6_us"] * 1e-6 / (2 * math.pi * found["c2_ff"] * 1e-15)
    lags = dict(found["lags_deg"], p2=math.degrees(math.atan(found["ugb_khz"] * 1e3 / plain)), rz_c1=0.0, mirror=0.0)
    simulated_margin = simulated["ss_hot", "0.5 pF"]["pm_deg"]
    assert 90 - sum(lags.values()) - simulated_margin > 5.0
    assert abs(found["pm_deg"] - simulated_margin) < 5.0


# TERMS ADD UP
def test_gain_and_margin_from_their_terms():
    found = miller.relations(design.load(CASES / "miller_start.toml"), TABLES, "tt", ROOT).figures(3.3)
    points = found["points"]
    first = points["m2"].gm / (points["m2"].gds + points["m4"].gds)
    second = points["m6"].gm / (points["m6"].gds + points["m7"].gds)
    assert found["a0_db"] == pytest.approx(20 * math.log10(first * second), abs=1e-9)
    assert found["pm_deg"] == pytest.approx(90 - sum(found["lags_deg"].values()), abs=1e-9)
    assert found["idd_ua"] == pytest.approx((1e-6 + points["m5"].id + points["m7"].id) * 1e6, rel=1e-9)
    assert found["ugb_khz"] < found["fu_khz"]


def test_width_off_the_table_fails():
    found = design.load(CASES / "miller_start.toml")
    narrow = dataclasses.replace(found.devices["m3"], width=2.0)
    with pytest.raises(miller.MillerError, match=r"\[device.m3\]: width 2 um differs from the tables' 4 um"):
        miller.relations(dataclasses.replace(found, devices=found.devices | {"m3": narrow}), TABLES, "tt", ROOT)


# RELATIONS COMMAND
def test_relations_print_every_device_and_figure(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["relations", "miller", "--corner", "tt"]) == 0
    text = capsys.readouterr().out
    assert all(f"| m{index} |" in text for index in range(1, 9))
    assert "A0 = gm1 / (gds2 + gds4)" in text and "PM = 90 - sum of the lags" in text


def test_relations_at_an_unknown_corner_fail(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["relations", "miller", "--corner", "zz"]) == 2
    assert "unknown corner 'zz'" in capsys.readouterr().err


def test_relations_at_a_corner_without_tables_fail(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    assert main(["relations", "miller", "--corner", "ss_hot", "--tables", str(tmp_path)]) == 2
    assert "not found; run `aresize tables` first" in capsys.readouterr().err
