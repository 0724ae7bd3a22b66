import shutil
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest
from spicelib import RawRead

from aresize import benchmark, corners, design, fit, spice, tables
from conftest import ROOT

SMALL = tables.Grid(lengths=(1.0, 4.0), vsb=(0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8), vgs=(0.0, 2.0, 0.05), vds=(0.0, 2.0, 0.1),
                    devices=("nfet",))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    tables.build_corner("tt", folder, SMALL)
    return folder


@pytest.fixture(scope="module")
def table(built):
    return tables.load(built, "nfet", "tt")


def npz_files(folder):
    return sorted(path.name for path in folder.glob("*.npz"))


# DERIVATIVES AGAINST THE TABLE'S OWN CURRENT
@pytest.mark.parametrize("length", [1.0, 4.0])
def test_gm_matches_the_slope_of_log_id(table, length):
    # gm/ID against d ln(ID)/dVGS, which a central difference follows in weak and strong inversion alike
    index = {value: position for position, value in enumerate(table.axes["vgs"])}
    vds_index = list(table.axes["vds"]).index(1.0)
    length_index = list(table.axes["length"]).index(length)
    current = table.data["id"][length_index, 0, :, vds_index]
    gm = table.data["gm"][length_index, 0, :, vds_index]
    for vgs in (0.6, 0.8, 1.0, 1.3, 1.6):
        here = index[vgs]
        slope = (np.log(current[here + 1]) - np.log(current[here - 1])) / (2 * 0.05)
        assert gm[here] / current[here] == pytest.approx(slope, rel=0.03), vgs


def test_gds_matches_the_slope_of_id(table):
    vds = table.axes["vds"]
    for vgs in (1.0, 1.5):
        current = table.lookup("id", 1.0, vgs, vds, 0.0)
        here = list(vds).index(1.2)
        slope = (current[here + 1] - current[here - 1]) / (vds[here + 1] - vds[here - 1])
        assert table.lookup("gds", 1.0, vgs, 1.2, 0.0) == pytest.approx(slope, rel=0.05), vgs


def test_gmbs_is_positive_and_below_gm(table):
    gm = table.lookup("gm", 1.0, 1.2, 1.0, 0.0)
    gmbs = table.lookup("gmbs", 1.0, 1.2, 1.0, 0.0)
    assert 0.2 * gm < gmbs < 0.6 * gm


# TABLE AGAINST A SEPARATE RUN
@pytest.fixture(scope="module")
def separate_point(tmp_path_factory):
    """vth, id, gm and gds of one .op at L = 1 um, VGS 1.5 V, VDS 1 V, VSB 0.6 V, all on the small grid."""
    corner = corners.corner("tt")
    deck = benchmark.point_deck(corner, corners.library(), "nfet", 1.0, 1.5, 1.0, 0.6, SMALL.width)
    raw = RawRead(str(spice.run(deck, tmp_path_factory.mktemp("point"), "point")), traces_to_read="*",
                  verbose=False)
    probe, present = f"@m.x1.m{tables.DEVICES['nfet']}", set(raw.get_trace_names())
    return {quantity: abs(float(tables._trace(raw, present, probe, quantity)[0]))
            for quantity in ("vth", "id", "gm", "gds")}


def test_vth_matches_a_separate_operating_point(table, separate_point):
    assert table.lookup("vth", 1.0, 1.5, 1.0, 0.6) == pytest.approx(separate_point["vth"], abs=0.5e-3)
    assert 0.8 < separate_point["vth"] < 1.3


@pytest.mark.parametrize("quantity", ["id", "gm", "gds"])
def test_currents_match_a_separate_operating_point(table, separate_point, quantity):
    # A VGS axis one step off moves id by about 17% here, far past 0.5%
    assert table.lookup(quantity, 1.0, 1.5, 1.0, 0.6) == pytest.approx(separate_point[quantity], rel=0.005)
    shifted = table.lookup(quantity, 1.0, 1.55, 1.0, 0.6)
    assert shifted != pytest.approx(separate_point[quantity], rel=0.005)


# BODY-EFFECT FIT ON THE TABLES
@pytest.mark.parametrize("length", [1.0, 4.0])
def test_body_fit_over_the_recorded_range(table, length):
    vsb_range = design.load(ROOT / "designs" / "follower.toml").fit_vsb
    result = fit.fit_table(table, length, vsb_range)

    assert result.residual < fit.RESIDUAL_LIMIT
    assert result.vsb_range == vsb_range
    assert 0.5 < result.gamma < 0.8


@pytest.mark.xfail(strict=False, reason="listed miss: at tt, VGS = 1.5 V, VDS = 1.8 V the fitted VTH slope gives "
                   "eta(0) of about 0.39 (L = 1 um) and 0.44 (L = 4 um) against gmbs/gm of 0.34 and 0.38 from the "
                   "same table, about 17% apart against 15% allowed")
@pytest.mark.parametrize("length", [1.0, 4.0])
def test_fitted_eta_matches_gmbs_over_gm(table, length):
    vsb_range = design.load(ROOT / "designs" / "follower.toml").fit_vsb
    result = fit.fit_table(table, length, vsb_range)
    gm = table.lookup("gm", length, 1.5, 1.8, 0.0)
    gmbs = table.lookup("gmbs", length, 1.5, 1.8, 0.0)
    assert result.eta(0.0) == pytest.approx(gmbs / gm, rel=0.15)


# LOOKUP LIMITS
@pytest.mark.parametrize("request_point", [
    {"length": 0.99}, {"length": 4.01}, {"vgs": -0.01}, {"vgs": 2.01}, {"vds": 2.01}, {"vsb": -0.01}, {"vsb": 1.81},
])
def test_lookup_just_outside_the_table_fails(table, request_point):
    point = {"length": 1.0, "vgs": 1.0, "vds": 1.0, "vsb": 0.0} | request_point
    with pytest.raises(tables.TableError, match="outside the table"):
        table.lookup("id", point["length"], point["vgs"], point["vds"], point["vsb"])


def test_lookup_between_lengths_stays_between_them(table):
    short, long = (table.lookup("id", length, 1.2, 1.0, 0.0) for length in (1.0, 4.0))
    assert long < table.lookup("id", 2.0, 1.2, 1.0, 0.0) < short


def test_gm_id_form_returns_the_asked_ratio(table):
    point = table.gm_id(12.0, 1.0, 1.0, 0.0)
    assert point["gm_id"] == pytest.approx(12.0, rel=1e-3)
    assert point["id_w"] * table.width == pytest.approx(table.lookup("id", 1.0, point["vgs"], 1.0, 0.0), rel=1e-6)
    assert point["cgg_w"] > point["cgs_w"] > 0


def test_gm_id_beyond_the_branch_fails(table):
    with pytest.raises(tables.TableError, match="gm/ID = 40 1/V lies outside"):
        table.gm_id(40.0, 1.0, 1.0, 0.0)
    with pytest.raises(tables.TableError, match="lies outside"):
        table.gm_id(0.01, 1.0, 1.0, 0.0)


# FALLING BRANCH
@pytest.mark.parametrize("ratio, start", [
    ([30, 20, 17, 18, 12, 5, 1], 3),   # higher peak first, in deep subthreshold
    ([17, 18, 16, 30, 12, 5, 1], 3),   # higher peak last
    ([18, 17, 12, 5, 1], 0),
])
def test_falling_branch_starts_at_the_last_peak(ratio, start):
    assert tables.falling_branch(ratio) == start


# FAILURES LEAVE NO TABLE
def test_unknown_corner_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="unknown corner 'xx'"):
        tables.build_corner("xx", tmp_path, SMALL)
    assert npz_files(tmp_path) == []


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="unknown kit 'nokit'"):
        tables.build(["tt"], tmp_path, SMALL, kit="nokit")
    assert npz_files(tmp_path) == []


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        tables.build_corner("tt", tmp_path, SMALL, executable=str(tmp_path / "absent" / "ngspice"))
    assert npz_files(tmp_path) == []


def test_ngspice_error_in_the_deck_fails(tmp_path):
    # No model bin of the 5 V NMOS holds L = 0.1 um
    short = tables.Grid(lengths=(0.1,), vsb=(0.0,), vgs=(0.0, 1.0, 0.5), vds=(0.0, 1.0, 0.5), devices=("nfet",))
    with pytest.raises(spice.SpiceError, match="ngspice failed .*could not find a valid modelname"):
        tables.build_corner("tt", tmp_path, short)
    assert npz_files(tmp_path) == []


def test_garbled_raw_file_fails(built, tmp_path, monkeypatch):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: aresize\nNo. Variables: x\n" + bytes(range(256)) * 8)
    monkeypatch.setattr(spice, "run", lambda *arguments, **keywords: garbled)
    with pytest.raises(tables.TableError, match="not a readable raw file|sweep points"):
        tables.build_corner("tt", tmp_path, SMALL)
    assert npz_files(tmp_path) == []


def test_truncated_raw_file_fails(built, tmp_path, monkeypatch):
    whole = (built / "run" / "tt" / "tables.raw").read_bytes()
    truncated = tmp_path / "truncated.raw"
    truncated.write_bytes(whole[: len(whole) // 2])
    monkeypatch.setattr(spice, "run", lambda *arguments, **keywords: truncated)
    with pytest.raises(tables.TableError):
        tables.build_corner("tt", tmp_path, SMALL)
    assert npz_files(tmp_path) == []


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="run `aresize tables` first"):
        tables.load(tmp_path, "nfet", "tt")


def test_garbled_table_fails(tmp_path):
    (tmp_path / "nfet_tt.npz").write_bytes(b"not a table")
    with pytest.raises(tables.TableError, match="not readable"):
        tables.load(tmp_path, "nfet", "tt")


# PMOS TABLE AGAINST A SEPARATE RUN
PAIR = tables.Grid(lengths=(1.0, 2.0), vsb=(0.0, 0.3), vgs=(0.0, 1.5, 0.05), vds=(0.0, 1.5, 0.1),
                   devices=("nfet", "pfet"))
PMOS_POINTS = [(corner_name, vsg) for corner_name in ("tt", "ss_cold") for vsg in (0.8, 1.2)]


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    tables.build(["tt", "ss_cold"], folder, PAIR)
    return {(device, corner_name): tables.load(folder, device, corner_name)
            for device in PAIR.devices for corner_name in ("tt", "ss_cold")}


@pytest.fixture(scope="module")
def pmos_points(tmp_path_factory):
    """Magnitudes of id, gm and gds of one pfet .op at L = 2 um, VSD 1 V, VSB 0, source on ground."""
    folder = tmp_path_factory.mktemp("pmos")

    def run(point):
        corner_name, vsg = point
        deck = benchmark.point_deck(corners.corner(corner_name), corners.library(), "pfet", 2.0, vsg, 1.0, 0.0,
                                    PAIR.width)
        raw_path = spice.run(deck, folder / f"{corner_name}_{vsg:g}", "point")
        raw = RawRead(str(raw_path), traces_to_read="*", verbose=False)
        probe, present = f"@m.x1.m{tables.DEVICES['pfet']}", set(raw.get_trace_names())
        return {quantity: abs(float(tables._trace(raw, present, probe, quantity)[0]))
                for quantity in ("id", "gm", "gds")}

    with ThreadPoolExecutor(max_workers=len(PMOS_POINTS)) as pool:
        return dict(zip(PMOS_POINTS, pool.map(run, PMOS_POINTS)))


@pytest.mark.parametrize("corner_name, vsg", PMOS_POINTS)
@pytest.mark.parametrize("quantity", ["id", "gm", "gds"])
def test_pmos_table_matches_a_separate_operating_point(pair, pmos_points, corner_name, vsg, quantity):
    expected = pmos_points[corner_name, vsg][quantity]
    assert pair["pfet", corner_name].lookup(quantity, 2.0, vsg, 1.0, 0.0) == pytest.approx(expected, rel=0.01)

    # The NMOS table at the same magnitudes must miss, so a table read for the wrong device is caught
    assert pair["nfet", corner_name].lookup(quantity, 2.0, vsg, 1.0, 0.0) != pytest.approx(expected, rel=0.01)


def test_unknown_device_fails_naming_it(built):
    with pytest.raises(tables.TableError, match="unknown device 'nmos'"):
        tables.load(built, "nmos", "tt")


# ONE-POINT LOOKUP
def test_value_is_lookup_at_one_point(table):
    generator = np.random.default_rng(7)
    for _ in range(200):
        point = (float(generator.uniform(1.0, 4.0)), float(generator.uniform(0.0, 2.0)),
                 float(generator.uniform(0.0, 2.0)), float(generator.uniform(0.0, 1.8)))
        for quantity in ("id", "gm", "gds", "vth", "isub"):
            assert table.value(quantity, *point) == pytest.approx(table.lookup(quantity, *point), rel=1e-9, abs=1e-30)


@pytest.mark.parametrize("point, axis", [((0.9, 1.0, 1.0, 0.0), "length"), ((1.0, 2.01, 1.0, 0.0), "vgs"),
                                         ((1.0, 1.0, -0.01, 0.0), "vds"), ((1.0, 1.0, 1.0, 1.81), "vsb")])
def test_value_outside_the_table_fails(table, point, axis):
    with pytest.raises(tables.TableError, match=f"{axis} = .* lies outside"):
        table.value("id", *point)
