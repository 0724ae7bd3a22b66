import dataclasses
import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from aresize import corners, design, netlist, spice
from aresize.blocks import miller
from aresize.cli import main
from conftest import CASES, ROOT

TABLES = ROOT / "build" / "tables"
SIZED = ROOT / "designs" / "miller.toml"
COMPENSATIONS = {"0.5 pF": 15.66, "1.0 pF": 22.2}     # um, side of a square MIM at the kit's 2 fF/um^2
POINTS = [(corner_name, label) for corner_name in ("ss_hot", "ff_cold") for label in COMPENSATIONS]
SUPPLIES = {"tt": 3.3, "ss_hot": 3.0, "ff_cold": 3.0}
SMALL_CC = (10.0, 6.0)              # um, sides of the square MIM in place of the sized design's 14 um
SMALL_POINTS = [(corner_name, side) for corner_name in SUPPLIES for side in SMALL_CC]
NGSPICE_RUNS = 2


def with_cc(side, path=CASES / "miller_start.toml"):
    found = design.load(path)
    cc = dataclasses.replace(found.devices["cc"], width=side, length=side)
    return dataclasses.replace(found, devices=found.devices | {"cc": cc})


def loop_runs(folder, jobs):
    """loop.pm_deg and the rest from the loop bench for each (name, design, corner, vdd), two runs at a time."""
    def run(job):
        name, found, corner_name, vdd = job
        here = folder / name
        written = netlist.write(found, here)
        return miller.simulate_loop(corners.corner(corner_name), vdd, [written, ROOT / "cells" / "follower.spice"],
                                    here, root=ROOT)

    with ThreadPoolExecutor(max_workers=NGSPICE_RUNS) as pool:
        return list(pool.map(run, jobs))


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The starting design's loop for each corner and Cc, with the follower's schematic."""
    jobs = [(f"{corner_name}_{label.replace(' ', '')}", with_cc(COMPENSATIONS[label]), corner_name, 3.0)
            for corner_name, label in POINTS]
    return dict(zip(POINTS, loop_runs(tmp_path_factory.mktemp("loop"), jobs)))


@pytest.fixture(scope="module")
def simulated_small(tmp_path_factory):
    """The sized design's loop with only Cc made smaller, at each corner's own supply."""
    jobs = [(f"{corner_name}_{side:g}", with_cc(side, SIZED), corner_name, SUPPLIES[corner_name])
            for corner_name, side in SMALL_POINTS]
    return dict(zip(SMALL_POINTS, loop_runs(tmp_path_factory.mktemp("small_cc"), jobs)))


# REVIEW ROW R9: C1, THE RZ C1 POLE AND THE MIRROR IN THE PHASE MARGIN
@pytest.mark.parametrize("corner_name, label", POINTS)
def test_phase_margin_against_ngspice(simulated, corner_name, label):
    found = miller.relations(with_cc(COMPENSATIONS[label]), TABLES, corner_name, ROOT).figures(3.0)
    assert found["pm_deg"] == pytest.approx(simulated[corner_name, label]["pm_deg"], abs=5.0)
    assert found["ugb_khz"] == pytest.approx(simulated[corner_name, label]["ugb_khz"], rel=0.10)
    assert found["gain_db"] == pytest.approx(simulated[corner_name, label]["gain_db"], abs=1.5)


def test_plain_second_pole_would_miss_at_half_a_picofarad(simulated):
    # The first relation, with the follower's pole and p2 = gm6 / (2 pi C) alone, C being out's capacitance with
    # the follower's gate at its low-frequency gain, lies far above
    found = miller.relations(with_cc(COMPENSATIONS["0.5 pF"]), TABLES, "ss_hot", ROOT).figures(3.0)
    c_out = found["c2_ff"] + found["c_in_ff"] - found["c_follows_ff"] * found["follower_gain"]
    plain = found["gm6_us"] * 1e-6 / (2 * math.pi * c_out * 1e-15)
    lags = [found["lags_deg"]["follower"], math.degrees(math.atan(found["ugb_khz"] * 1e3 / plain))]
    simulated_margin = simulated["ss_hot", "0.5 pF"]["pm_deg"]
    assert 90 - sum(lags) - simulated_margin > 5.0
    assert abs(found["pm_deg"] - simulated_margin) < 5.0


# THE SIZED DESIGN AT SMALL CC
# The pair's and the mirror's drain charge (gm - s Cdg) and the overlaps set the margin once the crossing nears the
# follower's pole. Without them the relation read 5.2 degrees high at 10 um and 12.4 at 6 um (tt, first sizing).
@pytest.mark.parametrize("corner_name, side", SMALL_POINTS)
def test_phase_margin_at_small_cc_against_ngspice(simulated_small, corner_name, side):
    found = miller.relations(with_cc(side, SIZED), TABLES, corner_name, ROOT).figures(SUPPLIES[corner_name])
    simulated_point = simulated_small[corner_name, side]
    assert found["pm_deg"] == pytest.approx(simulated_point["pm_deg"], abs=5.0)
    assert found["ugb_khz"] == pytest.approx(simulated_point["ugb_khz"], rel=0.10)


# OVERLAPS AND DRAIN CHARGE AGAINST NGSPICE
# ngspice's own overlap and Cdg of one finger each of M1, M2, M4 and M6 at the sized design's operating point in the
# loop bench at tt. The overlaps are the kit's expression and agree to the bias. Cdg = 0.4 Cgs is an estimate, and
# ngspice's Cdg lies 7% under it for the PMOS and 9% over it for the NMOS.
PROBED = {"m1": miller.PMOS, "m2": miller.PMOS, "m4": miller.NMOS, "m6": miller.NMOS}
PROBED_QUANTITIES = ("cgso", "cgdo", "cdg")


@pytest.fixture(scope="module")
def device_capacitances(tmp_path_factory):
    folder = tmp_path_factory.mktemp("capacitances")
    written = netlist.write(design.load(SIZED), folder / "netlist")
    deck = miller.loop_deck(corners.corner("tt"), 3.3, corners.library(), [written, ROOT / "cells" / "follower.spice"],
                            ROOT)
    circuit = deck.partition(".control")[0]
    probes = [f"@m.xdut.x{name}_1.m{model}[{quantity}]" for name, model in PROBED.items()
              for quantity in PROBED_QUANTITIES]
    log = spice.run(circuit + "\n".join([".control", "op", *(f"print {probe}" for probe in probes), ".endc", ".end"])
                    + "\n", folder, "capacitances", raw_file=False)
    text = log.read_text()
    found = {}
    for name, model in PROBED.items():
        for quantity in PROBED_QUANTITIES:
            value = re.search(rf"^@m\.xdut\.x{name}_1\.m{model}\[{quantity}\] = ([-+0-9.eE]+)$", text, re.MULTILINE)
            assert value, f"{log}: no {quantity} of {name}"
            found[name, quantity] = float(value.group(1))
    return found


@pytest.mark.parametrize("name", PROBED)
def test_overlaps_against_ngspice(device_capacitances, name):
    points = miller.relations(design.load(SIZED), TABLES, "tt", ROOT).figures(3.3)["points"]
    count = design.load(SIZED).devices[name].count
    assert points[name].cgso / count == pytest.approx(device_capacitances[name, "cgso"], rel=0.01)
    assert points[name].cgdo / count == pytest.approx(device_capacitances[name, "cgdo"], rel=0.01)


@pytest.mark.parametrize("name", PROBED)
def test_drain_charge_estimate_against_ngspice(device_capacitances, name):
    points = miller.relations(design.load(SIZED), TABLES, "tt", ROOT).figures(3.3)["points"]
    count = design.load(SIZED).devices[name].count
    assert points[name].cdg / count == pytest.approx(-device_capacitances[name, "cdg"], rel=0.12)


# OVERLAPS FROM THE KIT
NOKIT = CASES / "nokit_fet"
NOKIT_RATIO = (1.16e-8 + 5.8e-10) / 11.6e-9            # the oxide's thickness over the nominal at ss
CARDS = "continuous/models_fet.spice"


def nokit(tmp_path, file=None, old=None, new="", count=-1):
    """A copy of the two-bin kit with one edit, in every bin unless count says; the library file need not exist."""
    shutil.copytree(NOKIT, tmp_path / "kit")
    if file:
        path = tmp_path / "kit" / file
        text = path.read_text()
        assert old in text, f"{path} holds no '{old}'"
        path.write_text(text.replace(old, new, count))
    return tmp_path / "kit" / "sky130.lib.spice"


def test_overlap_of_a_kit_with_two_bins(tmp_path):
    found = miller.overlap(miller.NMOS, "ss", nokit(tmp_path))
    assert found.source == found.drain == pytest.approx(2.754679e-10 / NOKIT_RATIO, rel=1e-9)
    assert found.source_bias == found.drain_bias == pytest.approx(4.49025e-11 / NOKIT_RATIO, rel=1e-9)
    assert found.source_kappa == found.drain_kappa == 0.6

    # Accumulated far past ckappa the bias term counts whole, and depleted it fades
    full = 4e-6 * (found.source + found.source_bias)
    assert found.gate_source(4.0, 3.0) == pytest.approx(full, rel=1e-3)
    assert 4e-6 * found.drain < found.gate_drain(4.0, -3.0) < found.gate_drain(4.0, -1.0) < full


@pytest.mark.parametrize("file, old, new, count, message", [
    (CARDS, "xpart = 0 dwc", "xpart = 0.001 dwc", -1, r"xpart = 0.001 and dwc = 0;"),
    (CARDS, "dwc = 0\n+ cgso", "dwc = 1e-9\n+ cgso", -1, r"xpart = 0 and dwc = 1e-09;"),
    (CARDS, "cgso = {2.754679E-10", "cgso = {2.754680E-10", 1, r"give 2 values of cgso,"),
    (CARDS, "cgsl = {4.49025E-11/sw_func_tox_hv_ratio} ", "", -1, r"give no values of cgsl,"),
    (CARDS, ".subckt sky130_fd_pr__nfet_g5v0d10v5", ".subckt sky130_fd_pr__nfet_other", -1, r"no subcircuit"),
    ("continuous/models_global.spice", "sw_tox_hv_nom = 11.60E-09", "sw_tox_hv_nom = thick", -1,
     r"no sw_tox_hv_nom"),
    ("continuous/parameters_fet_ss.spice", "+corner_factor*", "*corner_factor+", -1, r"no sw_tox_hv_corner"),
])
def test_garbled_kit_fails(tmp_path, file, old, new, count, message):
    with pytest.raises(miller.MillerError, match=message):
        miller.overlap(miller.NMOS, "ss", nokit(tmp_path, file, old, new, count))


@pytest.mark.parametrize("file", [CARDS, "continuous/models_global.spice", "continuous/parameters_fet_ss.spice"])
def test_missing_kit_file_fails(tmp_path, file):
    library = nokit(tmp_path)
    (library.parent / file).unlink()
    with pytest.raises(miller.MillerError, match=r"the kit's model file .* is missing"):
        miller.overlap(miller.NMOS, "ss", library)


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
