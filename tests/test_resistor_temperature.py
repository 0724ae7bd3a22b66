import shutil
import subprocess

import pytest

from aresize import corners, resistor_temperature, tables
from conftest import ROOT

MODEL = "sky130_fd_pr__res_xhigh_po_0p69"
TABLES = ROOT / "build" / "tables"
LIBRARY = corners.library()


# COEFFICIENTS FROM THE COMBINED LIBRARY
def test_coefficients_as_the_library_gives_them():
    found = tables.resistor_temperature()
    assert (found.tc1_base, found.tc1_per_sheet, found.tc2, found.tnom, found.length_offset) == (
        -1.47e-3, -5e-7, 2.7e-6, 25.0, 0.0592)


@pytest.mark.parametrize("temp, expected", [(-40, 1.17196), (85, 0.86152), (25, 1.0)])
def test_body_scale_by_hand(temp, expected):
    # tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3/K at the nominal sheet; at -40 C: 1 + 2.47e-3 x 65 + 2.7e-6 x 65^2
    found = tables.resistor_temperature()
    assert found.body_scale(temp, tables.resistor_sheet("nominal")) == pytest.approx(expected, abs=1e-5)


def library_copy(tmp_path, old, new):
    """A combined library folder whose resistor models have one line changed."""
    folder = tmp_path / "combined"
    (folder / "continuous").mkdir(parents=True)
    source = LIBRARY.parent / tables.RESISTOR_MODELS
    text = source.read_text()
    assert text.count(old) == 1
    (folder / tables.RESISTOR_MODELS).write_text(text.replace(old, new))
    return str(folder / LIBRARY.name)


@pytest.mark.parametrize("old, new", [
    (".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", ".model resbody r tc1 = -2.47e-3"),
    ("tc2 = 2.7e-6 tnom = 25\n\n.model reshead", "tc2 = 2.7e-6\n\n.model reshead"),
    (".param  leff = {l-0.0592}", ".param  leff = {l}"),
    (".subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1", ".subckt  nokit_res r0 r1 sub mult=1"),
])
def test_garbled_model_fails(tmp_path, old, new):
    with pytest.raises(tables.TableError, match="sky130_fd_pr__res_xhigh_po"):
        tables.resistor_temperature(library_copy(tmp_path, old, new))


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(tables.TableError, match="are missing"):
        tables.resistor_temperature(str(tmp_path / "nokit" / "sky130.lib.spice"))


# R(T) AGAINST THE KIT'S DEVICE AT THE SCALED LENGTH
@pytest.fixture(scope="module")
def kit_device(tmp_path_factory):
    """R of the kit's 0p69 at L = 28 um drawn at its scaled length, at -40 and 85 C (ngspice holds it flat in T)."""
    from aresize import spice
    folder = tmp_path_factory.mktemp("warm_rz")
    found = {}
    for table_corner, temp in (("tt_cold", -40), ("tt_hot", 85)):
        length = tables.resistor_temperature().scaled_length(28, temp, tables.resistor_sheet("nominal"))
        deck = "\n".join([f"* xhigh_po at {length:.6g} um, {temp} C", f".lib {LIBRARY} tt", f".temp {temp}",
                          "Vr a 0 0.1", f"Xr a 0 0 {MODEL} l={length:.6g}",
                          ".control", "op", "print -0.1 / i(Vr)", ".endc", ".end"])
        log = spice.run(deck, folder / table_corner, "rz", raw_file=False).read_text()
        values = [float(line.split("=")[1]) for line in log.splitlines() if line.strip().startswith("-0.1 / i(vr)")]
        assert len(values) == 1, log[-2000:]
        found[table_corner] = values[0]
    return found


@pytest.mark.parametrize("table_corner", ["tt_cold", "tt_hot"])
def test_warm_resistance_against_the_kit_at_the_scaled_length(kit_device, table_corner):
    measured = tables.passives(TABLES, table_corner)
    warm = tables.PassiveCorner(measured, warm=True).resistance(MODEL, 28)
    flat = tables.PassiveCorner(measured).resistance(MODEL, 28)
    assert warm == pytest.approx(kit_device[table_corner], rel=2e-3)

    # The body's share moves by the hand scale; the heads, about 0.2 kOhm, stay
    scale = tables.resistor_temperature().body_scale(measured.temp, tables.resistor_sheet("nominal"))
    assert (warm - 2 * 92) / (flat - 2 * 92) == pytest.approx(scale, rel=3e-3)


def test_warm_is_off_by_default_and_flat_in_temperature():
    cold, hot = (tables.PassiveCorner(tables.passives(TABLES, name)).resistance(MODEL, 28)
                 for name in ("tt_cold", "tt_hot"))
    assert cold == pytest.approx(hot, rel=1e-3)


# THE COMMAND BENCH'S NETLIST
NETLIST = """.subckt miller inp inn out bp vdd vss
Xm6_1 out first vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
Xrz_1 first zero vss sky130_fd_pr__res_xhigh_po_0p69 l=28
Xcc_1 zero out sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends miller
"""


def test_scale_netlist_changes_only_the_resistor():
    text, changes = resistor_temperature.scale_netlist(NETLIST, -40, "nominal")
    assert changes == [("Xrz_1", 28.0, pytest.approx(32.8046, abs=1e-3))]
    assert "Xrz_1 first zero vss sky130_fd_pr__res_xhigh_po_0p69 l=32.8046\n" in text
    assert text.replace("l=32.8046", "l=28") == NETLIST


def test_netlist_without_resistor_fails():
    with pytest.raises(resistor_temperature.ResistorTemperatureError, match="no xhigh_po instance"):
        resistor_temperature.scale_netlist(NETLIST.replace("Xrz_1 first zero vss sky130_fd_pr__res_xhigh_po_0p69 l=28\n",
                                                           ""), 85, "nominal")


@pytest.mark.parametrize("environment, message", [
    ({}, "not set"),
    ({"SIGNOFF_TEMP": "hot"}, "SIGNOFF_TEMP 'hot' is not a number"),
    ({"SIGNOFF_RES": "nokit"}, "SIGNOFF_RES 'nokit' is not one of"),
])
def test_command_without_its_setting_fails(tmp_path, environment, message):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    full = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_TEMP": "85", "SIGNOFF_RES": "typ"}
    chosen = {} if not environment else full | environment
    result = subprocess.run(["python3", "-m", "aresize.resistor_temperature", "benches/miller/loop.sp"], cwd=ROOT,
                            env={"PATH": shutil.os.environ["PATH"], "PDK_ROOT": shutil.os.environ["PDK_ROOT"], **chosen},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stderr
    assert "pm_deg" not in result.stdout
