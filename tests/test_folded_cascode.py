import dataclasses
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from aresize import benches, corners, design, netlist, spice
from aresize.blocks import folded_cascode
from conftest import ROOT, injected_at_output

FOLLOWER = ROOT / "cells" / "follower.spice"
TT = corners.corner("tt")


def swapped_inputs(found):
    """The design with R11's error put back: inp on M2, the output side, and inn on M1."""
    m1 = dataclasses.replace(found.devices["m1"], nets=found.devices["m1"].nets | {"gate": "inn"})
    m2 = dataclasses.replace(found.devices["m2"], nets=found.devices["m2"].nets | {"gate": "inp"})
    return dataclasses.replace(found, devices=found.devices | {"m1": m1, "m2": m2})


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The loop and offset benches at tt 3.3 V, for the committed design and for the one with swapped inputs."""
    folder = tmp_path_factory.mktemp("folded_cascode")
    committed = design.load(ROOT / "designs" / "folded_cascode.toml")
    loop_text = (ROOT / folded_cascode.DECKS["loop"]).read_text()
    runs = {"loop": (committed, "loop", None), "offset": (committed, "offset", None),
            "swapped_loop": (swapped_inputs(committed), "loop", None),
            "swapped_offset": (swapped_inputs(committed), "offset", None),
            "loop_at_output": (committed, "loop", injected_at_output(loop_text, "folded_cascode"))}

    def run(label):
        found, bench_name, text = runs[label]
        here = folder / label
        written = netlist.write(found, here)
        try:
            return folded_cascode.simulate(bench_name, TT, 3.3, [written, FOLLOWER], here, ROOT, text)
        except (folded_cascode.FoldedCascodeError, spice.SpiceError) as error:
            return error

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(runs, pool.map(run, runs)))


# REVIEW ROW R11: THE INPUTS' SENSE
def test_loop_phase_at_dc_near_zero(simulated):
    assert abs(simulated["loop"]["dc_phase_deg"]) < 1.0
    assert simulated["loop"]["gain_db"] > 70


def test_closed_loop_offset_under_a_millivolt(simulated):
    assert abs(simulated["offset"]["offset_mv"]) < 1.0


def test_swapped_inputs_fail_both(simulated):
    # With inp on the output side the loop latches at a rail, so the offset runs to hundreds of mV and the
    # loop gain never reaches 0 dB, which voids the loop bench
    assert abs(simulated["swapped_offset"]["offset_mv"]) > 100
    loop = simulated["swapped_loop"]
    assert isinstance(loop, Exception) and "ugb" in str(loop)


# DOUBLE INJECTION AGAINST A SECOND POINT
def test_loop_gain_free_of_loading_at_second_point(simulated):
    # The follower's out drives M2's gate alone, but the op-amp's out carries Cout and the follower's in, so a
    # break with loading error would differ between the two points
    at_inn, at_output = simulated["loop"], simulated["loop_at_output"]
    assert at_output["gain_db"] == pytest.approx(at_inn["gain_db"], abs=0.1)
    assert at_output["ugb_khz"] == pytest.approx(at_inn["ugb_khz"], rel=0.005)
    assert at_output["pm_deg"] == pytest.approx(at_inn["pm_deg"], abs=0.2)


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(folded_cascode.FoldedCascodeError, match="no bench 'step'"):
        folded_cascode.simulate("step", TT, 3.3, [FOLLOWER], tmp_path, ROOT)


def test_garbled_loop_output_fails(tmp_path):
    text = (ROOT / folded_cascode.DECKS["loop"]).read_text().replace('echo "pm_deg = $&pm_deg"', 'echo "pm_deg ="')
    written = netlist.write(design.load(ROOT / "designs" / "folded_cascode.toml"), tmp_path)
    with pytest.raises(folded_cascode.FoldedCascodeError, match="no value of pm_deg"):
        folded_cascode.simulate("loop", TT, 3.3, [written, FOLLOWER], tmp_path, ROOT, text)


# COMMITTED VIEWS EQUAL THE GENERATED ONES
def test_committed_decks_are_the_generated_ones():
    for name, text in benches.build(folded_cascode, ROOT).items():
        assert (ROOT / "benches" / name).read_text() == text, f"benches/{name} is stale"


def test_committed_netlist_is_the_generated_one(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    written = netlist.write(design.load("designs/folded_cascode.toml"), tmp_path)
    assert written.read_text() == (ROOT / "cells" / "folded_cascode.spice").read_text()


def test_loop_input_is_a_parameter():
    # gain_high_output sets inp to 1.4 V through signoff's --at, which only a .param reaches
    text = (ROOT / folded_cascode.DECKS["loop"]).read_text()
    assert ".param inp = 1.2\n" in text and "Vinp inp 0 {inp}\n" in text


# UNITS IN SERIES
def test_series_units_chain_from_drain_to_source():
    found = design.load(ROOT / "designs" / "folded_cascode.toml")
    lines = [line for line in netlist.subcircuit(found).splitlines() if line.startswith("Xmcp_")]
    assert [line.split()[1:5] for line in lines] == [["vcp", "vcp", "mcp_1_1", "vdd"],
                                                     ["mcp_1_1", "vcp", "mcp_1_2", "vdd"],
                                                     ["mcp_1_2", "vcp", "mcp_1_3", "vdd"],
                                                     ["mcp_1_3", "vcp", "vdd", "vdd"]]
    assert not any(" m=" in line for line in netlist.subcircuit(found).splitlines())


def test_series_counts_in_area():
    found = design.load(ROOT / "designs" / "folded_cascode.toml")
    single = dataclasses.replace(found.devices["mcp"], series=1)
    from aresize import sizing
    assert sizing.area(found) - sizing.area(dataclasses.replace(found, devices=found.devices | {"mcp": single})) \
        == pytest.approx(3 * 4 * 8)


def test_series_change_makes_the_netlist_differ(tmp_path, monkeypatch):
    # units in series that disagree with the committed netlist show as a stale netlist
    monkeypatch.chdir(ROOT)
    committed = design.load("designs/folded_cascode.toml")
    longer = dataclasses.replace(committed.devices["m3"], series=committed.devices["m3"].series + 1)
    changed = dataclasses.replace(committed, devices=committed.devices | {"m3": longer})
    assert netlist.write(committed, tmp_path / "same").read_text() == (ROOT / "cells" / "folded_cascode.spice").read_text()
    assert netlist.write(changed, tmp_path / "cells").read_text() != (ROOT / "cells" / "folded_cascode.spice").read_text()


# REFUSALS
def edited(tmp_path, old, new):
    """The hand-written starting design with one change."""
    text = (ROOT / folded_cascode.START).read_text()
    assert text.count(old) == 1
    path = tmp_path / "folded_cascode.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('drain = "p1"\ngate = "d1"', 'drain = "p3"\ngate = "d1"', "'p3'"),
    ("fingers = 1\nseries = 2\ndrain = \"f1\"", "fingers = 0\nseries = 2\ndrain = \"f1\"",
     "'fingers' must be a positive integer, got 0"),
    ("fingers = 1\nseries = 2\ndrain = \"f1\"", "fingers = 1\nseries = 0\ndrain = \"f1\"",
     "'series' must be a positive integer, got 0"),
    ("fingers = 1\nseries = 2\ndrain = \"f1\"", "fingers = 1\nseries = 1.5\ndrain = \"f1\"",
     "'series' must be a positive integer, got 1.5"),
    ("series = 2\ndrain = \"bn\"\ngate = \"bn\"\nsource = \"vss\"", "series = 2\ndrain = \"bn\"\ngate = \"bn\"\nsource = \"bn\"",
     "units in series between drain and source on one net 'bn'"),
    ('nets = ["tail",', 'nets = ["m3_1_1", "tail",', "net 'm3_1_1' is also a node between the series units"),
    ("[device.cout]\nmodel = \"sky130_fd_pr__cap_mim_m3_1\"\n",
     "[device.cout]\nmodel = \"sky130_fd_pr__cap_mim_m3_1\"\nseries = 2\n", "'series'"),
])
def test_design_refusals(tmp_path, old, new, message):
    with pytest.raises(design.DesignError, match=message.replace("(", r"\(").replace(".", r"\.")):
        design.load(edited(tmp_path, old, new))


def test_refusal_from_cli_writes_nothing(tmp_path):
    path = edited(tmp_path, "fingers = 1\nseries = 2\ndrain = \"f1\"", "fingers = 1\nseries = 0\ndrain = \"f1\"")
    out = tmp_path / "cells"
    result = subprocess.run(["python3", "-m", "aresize", "netlist", "--out", str(out), str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1 and "'series' must be a positive integer" in result.stderr
    assert not out.exists()


# FAULTS PLANTED FOR SIGNOFF
@pytest.mark.parametrize("name", ["small_cout", "self_biased_mirror"])
def test_fault_patches_apply_and_say_so(tmp_path, name):
    path = ROOT / "tests" / "faults" / f"{name}.patch"
    assert path.read_text().startswith("Deliberate test bug:")
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    subprocess.run(["patch", "-p1", "-s", "-i", str(path)], cwd=tmp_path, check=True)
    assert design.load(tmp_path / "designs" / "folded_cascode.toml") != design.load(
        ROOT / "designs" / "folded_cascode.toml")


# START-UP BENCH
def with_vcn_pulled_low(text):
    """The netlist with vcn pulled to vss through 1 kOhm during the transient only, a bias that never starts."""
    old = ".ends folded_cascode"
    assert text.count(old) == 1
    return text.replace(old, "Bpull vcn vss i = v(vcn) / 1k * (time > 0 ? 1 : 0)\n" + old)


@pytest.fixture(scope="module")
def started(tmp_path_factory):
    """The start-up bench on the 1 us ramp at sf -40 C and 3.0 V, as designed and with vcn held low."""
    folder = tmp_path_factory.mktemp("startup")
    text = (ROOT / folded_cascode.DECKS["startup"]).read_text()
    assert text.count(".param ramp_us = 20\n") == 1
    text = text.replace(".param ramp_us = 20\n", ".param ramp_us = 1\n")
    committed = design.load(ROOT / "designs" / "folded_cascode.toml")
    found = {}
    for label in ("designed", "vcn_low"):
        written = netlist.write(committed, folder / label)
        if label == "vcn_low":
            written.write_text(with_vcn_pulled_low(written.read_text()))
        found[label] = folded_cascode.simulate("startup", corners.corner("sf_cold"), 3.0, [written, FOLLOWER],
                                               folder / label / "run", ROOT, text)
    return found


def test_every_branch_starts_on_the_fast_ramp(started):
    found = started["designed"]
    assert found["worst_mv"] < 0.01 and abs(found["idd_na"]) < 1
    assert 1 < found["settle_us"] < 20


def test_a_bias_that_never_starts_shows(started):
    # vcn held low starves the NMOS cascodes, so the nodes end far from the operating point and fout never follows
    found = started["vcn_low"]
    assert found["worst_mv"] > 1000
    assert abs(found["idd_na"]) > 100
    assert found["settle_us"] == pytest.approx(120, abs=0.1)


def test_startup_deck_reads_its_conditions(tmp_path):
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    shutil.copytree(ROOT / "benches" / "templates", tmp_path / "benches" / "templates")
    path = tmp_path / "designs" / "folded_cascode.toml"
    text = path.read_text()
    assert text.count("inp = 1.2 ") == 1
    path.write_text(text.replace("inp = 1.2 ", "inp = 1.1 "))
    decks = benches.build(folded_cascode, tmp_path)
    assert "Vinp inp 0 1.1\n" in decks["folded_cascode/startup.sp"]
    assert ".param inp = 1.1\n" in decks["folded_cascode/loop.sp"]
