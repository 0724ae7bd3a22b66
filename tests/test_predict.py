import os
import shutil

import pytest

from aresize import predict
from aresize.blocks import follower
from conftest import CASES

PORTS = ["in", "out", "bn", "vdd", "vss"]


def extracted(tmp_path, text=None, layout=True):
    path = tmp_path / "follower.spice"
    path.write_text(text if text is not None else (CASES / "extracted_follower.spice").read_text())
    gds = tmp_path / "follower.gds"
    if layout:
        gds.write_bytes(b"layout")
        os.utime(gds, (1_000_000, 1_000_000))
    return path, gds


# EXTRACTED NETLISTS
def test_extracted_netlist_is_read(tmp_path):
    path, gds = extracted(tmp_path)
    item = follower.read_netlist("follower", "extracted", path, gds=gds, ports=PORTS)

    assert item.k == 0
    assert item.m1 == "X1"
    assert item.parasitics.in_out == pytest.approx(1e-15)
    assert item.parasitics.out == pytest.approx(5e-15)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(predict.PredictError, match="extracted netlist .* is missing; run `signoff extract"):
        follower.read_netlist("follower", "extracted", tmp_path / "absent.spice", gds=tmp_path / "x.gds")


def test_stale_extraction_fails(tmp_path):
    path, gds = extracted(tmp_path)
    os.utime(path, (900_000, 900_000))
    with pytest.raises(predict.PredictError, match="older than its layout"):
        follower.read_netlist("follower", "extracted", path, gds=gds, ports=PORTS)


def test_extraction_without_its_layout_fails(tmp_path):
    path, gds = extracted(tmp_path, layout=False)
    with pytest.raises(predict.PredictError, match="layout .* is missing"):
        follower.read_netlist("follower", "extracted", path, gds=gds, ports=PORTS)


@pytest.mark.parametrize("text, message", [
    ("garbage\x00\x01 not a netlist\n", "no subcircuit 'follower'"),
    (".subckt follower in out bn vdd vss\nX0 out bn vss vss nfet\n.ends\n", "no device with its gate on 'in'"),
    (".subckt follower in out bn vdd vss\nX1 vdd in out out nfet\nC1 out\n.ends\n", "cannot read the capacitor"),
    (".subckt follower in out bn vdd vss\nX1 vdd in out out nfet\nC1 out vss 2q\n.ends\n", "cannot read the value"),
    (".subckt follower out in bn vdd vss\nX1 vdd in out out nfet\n.ends\n", "ports out in bn vdd vss differ"),
])
def test_garbled_extraction_fails(tmp_path, text, message):
    path, gds = extracted(tmp_path, text)
    with pytest.raises(predict.PredictError, match=message):
        follower.read_netlist("follower", "extracted", path, gds=gds, ports=PORTS)


# TOLERANCES
@pytest.mark.parametrize("figure", ["gain_loss", "rout_kohm", "bw_mhz"])
def test_relative_tolerance_just_past_in_both_directions(figure):
    limit = follower.TOLERANCES[figure][1]
    for sign in (1, -1):
        assert predict.within(follower.TOLERANCES, figure, 100 * (1 + sign * (limit - 0.001)), 100)
        assert not predict.within(follower.TOLERANCES, figure, 100 * (1 + sign * (limit + 0.001)), 100)


@pytest.mark.parametrize("figure", ["shift_mv", "vth_mv"])
def test_absolute_tolerance_just_past_in_both_directions(figure):
    limit = follower.TOLERANCES[figure][1]
    for sign in (1, -1):
        assert predict.within(follower.TOLERANCES, figure, 800 + sign * (limit - 0.01), 800)
        assert not predict.within(follower.TOLERANCES, figure, 800 + sign * (limit + 0.01), 800)


def test_relative_error_of_zero_fails():
    with pytest.raises(predict.PredictError, match="zero"):
        predict.error(follower.TOLERANCES, "rout_kohm", 20.0, 0.0)


def test_tolerances_are_the_plan_s():
    assert follower.TOLERANCES == {"gain_loss": ("relative", 0.10), "shift_mv": ("absolute", 10.0),
                                  "rout_kohm": ("relative", 0.10), "bw_mhz": ("relative", 0.20),
                                  "vth_mv": ("absolute", 5.0)}


# WORST ROW
def rows(*errors):
    return [{"figure": figure, "error": value, "corner": f"corner{index}"}
            for index, (figure, value) in enumerate(errors)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_ranked_against_each_tolerance_in_either_order(order):
    # 4 mV of 10 against 6% of 10%: the bandwidth's 6% of 20% ranks below both
    entries = rows(("shift_mv", 4.0), ("rout_kohm", -0.06), ("bw_mhz", 0.06))[::order]
    assert predict.worst(follower.TOLERANCES, entries)["figure"] == "rout_kohm"


def test_worst_of_nothing_fails():
    with pytest.raises(predict.PredictError):
        predict.worst(follower.TOLERANCES, [])


def test_vth_is_compared_only_with_the_body_on_ground():
    class Item:
        k = 0
    assert "vth_mv" not in follower.figures_for(Item)
    Item.k = 1
    assert "vth_mv" in follower.figures_for(Item)
