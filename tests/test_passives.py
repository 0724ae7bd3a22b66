import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest
from spicelib import RawRead

from aresize import corners, spice, tables

# The smallest device grid, because only the passives are read here
TINY = tables.Grid(lengths=(1.0,), vsb=(0.0,), vgs=(0.0, 0.1, 0.1), vds=(0.0, 0.1, 0.1), devices=("nfet",))
TEMPERATURES = ("tt", "tt_cold", "tt_hot")
RZ = "sky130_fd_pr__res_xhigh_po_0p69"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("passives")
    tables.build(TEMPERATURES, folder, TINY)
    return folder


@pytest.fixture(scope="module")
def separate_rz(tmp_path_factory):
    """R of one xhigh_po .op at w 0.69 um, l 14 um and the tables' bias, a corner each."""
    folder = tmp_path_factory.mktemp("resistor")

    def run(corner_name):
        corner = corners.corner(corner_name)
        deck = "\n".join([
            f"aresize single resistor, corner {corner.name}",
            f".lib {corners.library()} {corner.process}",
            f".temp {corner.temp}",
            f"Vr r0 0 {tables.RESISTOR_BIAS:g}",
            f"xr r0 0 0 {RZ} l=14",
            ".save i(vr)",
            ".op",
            ".end",
        ]) + "\n"
        raw = RawRead(str(spice.run(deck, folder / corner.name, "resistor")), traces_to_read="*", verbose=False)
        return -tables.RESISTOR_BIAS / float(np.real(raw.get_trace("i(vr)").get_wave(0))[0])

    with ThreadPoolExecutor(max_workers=len(TEMPERATURES)) as pool:
        return dict(zip(TEMPERATURES, pool.map(run, TEMPERATURES)))


def kit_parameter(name):
    text = (corners.library().parent / "continuous" / "parameters_cap_nom.spice").read_text()
    found = re.search(rf"^\.param {name} = \{{([-+.0-9eE]+)\+corner_factor", text, re.MULTILINE)
    assert found, f"{name} is not in the kit's nominal capacitor parameters"
    return float(found.group(1))


def npz_files(folder):
    return sorted(path.name for path in folder.glob("*.npz"))


# AGAINST THE KIT
@pytest.mark.parametrize("corner_name", TEMPERATURES)
def test_rz_matches_a_separate_operating_point(built, separate_rz, corner_name):
    resistance = tables.passives(built, corner_name).resistance(RZ, 14.0)
    assert resistance == pytest.approx(separate_rz[corner_name], rel=0.005)


def test_mim_matches_the_kit_by_hand(built):
    area = kit_parameter("sw_cap_mim_ca")           # F/um^2
    offset = kit_parameter("sw_cap_mim_dw") * 1e6   # m to um
    assert tables.passives(built, "tt").capacitance(22.2, 22.2) == pytest.approx(area * (22.2 + offset) ** 2,
                                                                                   rel=0.005)


def test_resistance_falls_with_temperature(built):
    cold, typical, hot = (tables.passives(built, name).resistance(RZ, 14.0) for name in TEMPERATURES)
    assert hot < typical < cold


# FITS AGAINST THE THIRD SIZE
def test_middle_length_lies_on_the_line(built):
    with np.load(tables.passives_path(built, "tt")) as stored:
        models, lengths, resistance = list(stored["models"]), stored["lengths"], stored["resistance"]
    passives = tables.passives(built, "tt")
    assert models == list(tables.RESISTORS) and lengths[1] == 10.0
    for model, measured in zip(models, resistance):
        assert passives.resistance(model, 10.0) == pytest.approx(measured[1], rel=0.005), model


def test_rectangle_lies_on_the_fit(built):
    with np.load(tables.passives_path(built, "tt")) as stored:
        sizes, capacitance = stored["capacitor_sizes"], stored["capacitance"]
    assert tuple(sizes[2]) == (2.0, 40.0)
    assert tables.passives(built, "tt").capacitance(2.0, 40.0) == pytest.approx(capacitance[2], rel=0.005)


def test_fit_off_the_line_leaves_no_file(built, tmp_path, monkeypatch):
    raw = built / "run" / "tt" / "tables.raw"
    monkeypatch.setattr(spice, "run", lambda *arguments, **keywords: raw)
    monkeypatch.setattr(tables, "LINE_LIMIT", 1e-9)
    with pytest.raises(tables.TableError, match="off the fit of the other two sizes"):
        tables.build_corner("tt", tmp_path, TINY)
    assert npz_files(tmp_path) == []


# READER LIMITS
def test_sizes_at_the_limits_are_read(built):
    passives = tables.passives(built, "tt")
    assert 0 < passives.resistance(RZ, 1.0) < passives.resistance(RZ, 100.0)
    assert 0 < passives.capacitance(2.0, 2.0) < passives.capacitance(40.0, 40.0)


def test_unknown_resistor_fails(built):
    with pytest.raises(tables.TableError, match="unknown resistor 'sky130_fd_pr__res_high_po_0p69'"):
        tables.passives(built, "tt").resistance("sky130_fd_pr__res_high_po_0p69", 14.0)


@pytest.mark.parametrize("length", [0.99, 100.01, float("nan")])
def test_resistor_length_outside_the_measured_range_fails(built, length):
    with pytest.raises(tables.TableError, match="resistor length = .* lies outside"):
        tables.passives(built, "tt").resistance(RZ, length)


@pytest.mark.parametrize("width, length", [(1.99, 22.2), (40.01, 22.2), (22.2, 1.99), (22.2, 40.01)])
def test_mim_size_outside_the_measured_range_fails(built, width, length):
    with pytest.raises(tables.TableError, match="MIM (width|length) = .* lies outside"):
        tables.passives(built, "tt").capacitance(width, length)


# MISSING AND GARBLED FILES
def test_missing_passives_fail(tmp_path):
    with pytest.raises(tables.TableError, match="run `aresize tables` first"):
        tables.passives(tmp_path, "tt")


def test_garbled_passives_fail(tmp_path):
    tables.passives_path(tmp_path, "tt").write_bytes(b"not a table")
    with pytest.raises(tables.TableError, match="not readable"):
        tables.passives(tmp_path, "tt")


@pytest.mark.parametrize("key", ["sheet", "resistance", "capacitance", "area"])
def test_stored_zero_fails(built, tmp_path, key):
    with np.load(tables.passives_path(built, "tt")) as stored:
        contents = dict(stored)
    contents[key] = np.zeros_like(contents[key])
    np.savez(tables.passives_path(tmp_path, "tt"), **contents)
    with pytest.raises(tables.TableError, match="a zero, negative or non-finite figure"):
        tables.passives(tmp_path, "tt")


def test_passives_of_another_corner_fail(built, tmp_path):
    tables.passives_path(tmp_path, "tt_cold").write_bytes(tables.passives_path(built, "tt_hot").read_bytes())
    with pytest.raises(tables.TableError, match="holds corner tt_hot, not tt_cold"):
        tables.passives(tmp_path, "tt_cold")


# THE KIT'S RESISTOR AND CAPACITOR CORNERS
@pytest.fixture(scope="module")
def kit_corners(tmp_path_factory):
    """R of Rz at l = 28 um and C of a 10 um square MIM from ngspice at the kit's ll and hh sections, 85 C."""
    folder = tmp_path_factory.mktemp("kit_corners")

    def run(section):
        deck = "\n".join([
            f"aresize passives at the kit's {section} corner",
            f".lib {corners.library()} {section}",
            ".temp 85",
            f"Vr r0 0 {tables.RESISTOR_BIAS:g}",
            f"xr r0 0 0 {RZ} l=28",
            "xc c0 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
            "Vc c0 0 0",
            ".save i(vr) @c.xc.c1[capacitance]",
            ".op",
            ".end",
        ]) + "\n"
        raw = RawRead(str(spice.run(deck, folder / section, "passives")), traces_to_read="*", verbose=False)
        present = set(raw.get_trace_names())
        resistance = -tables.RESISTOR_BIAS / float(np.real(raw.get_trace("i(vr)").get_wave(0))[0])
        capacitance = float(np.real(tables._trace(raw, present, "@c.xc.c1", "capacitance")[0]))
        return resistance, capacitance

    return {section: run(section) for section in ("ll", "hh")}


@pytest.mark.parametrize("section, corner_name", [("ll", "low"), ("hh", "high")])
def test_kit_corners_match_ngspice(built, kit_corners, section, corner_name):
    scaled = tables.PassiveCorner(tables.passives(built, "tt_hot"), corner_name, corner_name)
    resistance, capacitance = kit_corners[section]
    assert scaled.resistance(RZ, 28.0) == pytest.approx(resistance, rel=1e-3)
    assert scaled.capacitance(10.0, 10.0) == pytest.approx(capacitance, rel=1e-3)


def test_low_and_high_lie_either_side_of_nominal(built):
    measured = tables.passives(built, "tt_hot")
    values = {name: tables.PassiveCorner(measured, name, name) for name in ("low", "nominal", "high")}
    assert values["low"].resistance(RZ, 28.0) < measured.resistance(RZ, 28.0) < values["high"].resistance(RZ, 28.0)
    assert values["nominal"].capacitance(10.0, 10.0) == pytest.approx(measured.capacitance(10.0, 10.0))
    assert values["low"].capacitance(10.0, 10.0) < values["high"].capacitance(10.0, 10.0)


def test_unknown_kit_corner_fails(built):
    with pytest.raises(tables.TableError, match="no parameter sw_cap_mim_ca at a corner 'typical'"):
        tables.PassiveCorner(tables.passives(built, "tt"), "nominal", "typical").capacitance(10.0, 10.0)


def test_missing_kit_parameter_file_fails(tmp_path):
    library = tmp_path / "nokit" / "sky130.lib.spice"
    (tmp_path / "nokit" / "continuous").mkdir(parents=True)
    with pytest.raises(tables.TableError, match="parameter file .* is missing"):
        tables.passive_parameter("sw_cap_mim_ca", "low", str(library))
