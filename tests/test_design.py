import re

import pytest

from aresize import design
from aresize.blocks import follower
from aresize.cli import main
from conftest import CASES, ROOT


def rewrite(tmp_path, old, new):
    text = (CASES / "follower_start.toml").read_text()
    assert old in text
    path = tmp_path / "follower.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# BAD INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="not found"):
        design.load(tmp_path / "absent.toml")


def test_garbled_file_fails():
    with pytest.raises(design.DesignError, match="not a readable design file"):
        design.load(CASES / "garbled.toml")


def test_cli_reports_garbled_file(capsys, tmp_path):
    assert main(["netlist", "--out", str(tmp_path), str(CASES / "garbled.toml")]) == 2
    assert "not a readable design file" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("pattern, held", [("BRBB", 3), ("BR", 1)])
def test_pattern_count_disagreement_fails(tmp_path, pattern, held):
    path = rewrite(tmp_path, 'pattern = "BRB"', f'pattern = "{pattern}"')
    with pytest.raises(design.DesignError, match=f"{held} 'B' units"):
        design.load(path)


def test_unknown_pattern_letter_fails(tmp_path):
    path = rewrite(tmp_path, 'pattern = "BRB"', 'pattern = "BRBX"')
    with pytest.raises(design.DesignError, match="'X' names no device"):
        design.load(path)


def test_net_outside_ports_fails(tmp_path):
    path = rewrite(tmp_path, 'drain = "bn"', 'drain = "bias"')
    with pytest.raises(design.DesignError, match="'bias' is not a port"):
        design.load(path)


@pytest.mark.parametrize("value", ["0", "-4.0", '"4"', "true"])
def test_bad_finger_width_fails(tmp_path, value):
    path = rewrite(tmp_path, "finger_w = 4.0", f"finger_w = {value}")
    with pytest.raises(design.DesignError, match=r"\[device.mr\]: 'finger_w'"):
        design.load(path)


def test_fractional_finger_count_fails(tmp_path):
    path = rewrite(tmp_path, "fingers = 1", "fingers = 1.5")
    with pytest.raises(design.DesignError, match=r"\[device.mr\]: 'fingers' must be a positive integer"):
        design.load(path)


def test_isolated_well_needs_body_on_source(tmp_path):
    path = rewrite(tmp_path, 'body = "out"', 'body = "vss"')
    with pytest.raises(design.DesignError, match="isolated well"):
        design.load(path)


# KEYS OF THE OLD MIRROR-ROW FORMAT
MIRROR_UNIT = '[device.mr]\nmodel = "sky130_fd_pr__nfet_g5v0d10v5"\n'


@pytest.mark.parametrize("old, new, key", [
    ("fit_vsb = [0.0, 1.8]", 'pattern = "DBRBD"\nfit_vsb = [0.0, 1.8]', "pattern"),
    (MIRROR_UNIT, MIRROR_UNIT + 'letter = "R"\n', "letter"),
], ids=["top-level pattern", "device letter"])
def test_old_mirror_row_key_fails_as_unknown(capsys, tmp_path, old, new, key):
    path = rewrite(tmp_path, old, new)
    with pytest.raises(design.DesignError, match=f"unknown key '{key}'") as raised:
        design.load(path)
    assert "\n" not in str(raised.value)

    out = tmp_path / "out"
    assert main(["netlist", "--out", str(out), str(path)]) == 2
    assert capsys.readouterr().err.splitlines() == [f"aresize: {raised.value}"]
    assert not out.exists()


# SEPARATE MIRROR FIELDS
def test_mirror_devices_are_independent():
    loaded = design.load(CASES / "follower_start.toml")
    mr, mb = loaded.devices["mr"], loaded.devices["mb"]

    assert (mr.count, mb.count) == (1, 2)
    assert (mr.width, mr.length) == (mb.width, mb.length) == (4.0, 4.0)
    assert loaded.devices["m1"].well == "isolated"
    assert loaded.arrays["mirror"].rows == ("BRB",) and loaded.arrays["mirror"].letters == {"R": "mr", "B": "mb"}


def test_committed_designs_differ_only_in_m1_body():
    tied = design.load(ROOT / "designs" / "follower.toml")
    grounded = design.load(ROOT / "designs" / "follower_gb.toml")

    assert (tied.devices["m1"].well, grounded.devices["m1"].well) == ("isolated", "substrate")
    assert (tied.devices["m1"].nets["body"], grounded.devices["m1"].nets["body"]) == ("out", "vss")
    for name in ("mr", "mb"):
        assert tied.devices[name] == grounded.devices[name]
    assert tied.arrays == grounded.arrays


# MIRROR RATIO AND SYMMETRY
@pytest.mark.parametrize("case, sink, reference", [("mirror_three_to_two", 3, 2), ("mirror_two_to_three", 2, 3)])
def test_sink_not_a_whole_multiple_of_the_reference_fails(case, sink, reference):
    with pytest.raises(design.DesignError, match=f"{sink} units, not a whole multiple of the {reference} units"):
        follower.mirror_row(design.load(CASES / f"{case}.toml"))


def test_cli_refuses_a_three_to_two_mirror(capsys, tmp_path):
    assert main(["layout", "--out", str(tmp_path), str(CASES / "mirror_three_to_two.toml")]) == 2
    assert "not a whole multiple" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("pattern, offsets", [("RBB", "B \\+0.50, R -1.00"), ("BBR", "B -0.50, R \\+1.00")])
def test_pattern_off_the_centre_fails_in_either_direction(tmp_path, pattern, offsets):
    path = rewrite(tmp_path, 'pattern = "BRB"', f'pattern = "{pattern}"')
    with pytest.raises(design.DesignError, match=f"not mirror-symmetric.*\\({offsets} unit pitches\\)"):
        follower.mirror_row(design.load(path))


def test_second_moments_by_hand():
    # Units at 0 to 7 about a centre of 3.5: B at 1, 2, 5, 6 and R at 3, 4 in the first order
    assert design.second_moments("DBBRRBBD") == {"B": pytest.approx(4.25), "D": pytest.approx(12.25),
                                                 "R": pytest.approx(0.25)}
    assert design.second_moments("DBRBBRBD")["B"] == pytest.approx(3.25)
    assert design.second_moments("DBRBBRBD")["R"] == pytest.approx(2.25)
    assert design.centroids("DBRBBRBD") == {"B": 0.0, "D": 0.0, "R": 0.0}


# DESIGN FILES OF ANY BLOCK
@pytest.mark.parametrize("case, message", [
    ("miller_unknown_net", r"\[device.m1\]: drain net 'mirrors' is not a port or a declared net"),
    ("miller_unknown_model", r"\[device.cc\]: unknown model 'sky130_fd_pr__cap_mim_m9_9'"),
    ("miller_missing_size", r"\[device.rz\]: missing 'l'"),
    ("miller_zero_size", r"\[device.cc\]: 'w' must be a positive number, got 0"),
    ("miller_negative_size", r"\[device.m2\]: 'l' must be a positive number, got -2"),
    ("miller_nmos_body_on_vdd", r"\[device.m3\]: the body of an NMOS on 'vdd' reverse-biases no junction"),
    ("miller_pmos_body_on_vss", r"\[device.m5\]: the body of a PMOS on 'vss' reverse-biases no junction"),
])
def test_bad_miller_design_exits_2(capsys, tmp_path, case, message):
    assert main(["netlist", "--out", str(tmp_path), str(CASES / f"{case}.toml")]) == 2
    assert re.search(message, capsys.readouterr().err)
    assert not list(tmp_path.iterdir())


def test_miller_devices_by_kind():
    loaded = design.load(CASES / "miller_start.toml")
    kinds = {name: device.kind for name, device in loaded.devices.items()}
    assert kinds == {"m1": "pmos", "m2": "pmos", "m3": "nmos", "m4": "nmos", "m5": "pmos", "m6": "nmos",
                     "m7": "pmos", "m8": "pmos", "rz": "resistor", "cc": "capacitor"}
    assert loaded.nets == ("tail", "mirror", "first", "zero")
    assert loaded.devices["m1"].nets["body"] == "tail" and loaded.devices["m1"].well == "nwell"
    assert loaded.devices["rz"].width == pytest.approx(0.69) and loaded.devices["rz"].nets["sub"] == "vss"
    assert loaded.arrays == {} and loaded.fit_vsb is None


def test_net_declared_twice_fails(tmp_path):
    text = (CASES / "miller_start.toml").read_text().replace('nets = ["tail",', 'nets = ["out", "tail",')
    path = tmp_path / "miller.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match="'out' is declared as a port and as an internal net"):
        design.load(path)


def test_pmos_outside_an_nwell_fails(tmp_path):
    text = (CASES / "miller_start.toml").read_text().replace('body = "tail"\n', 'body = "tail"\nwell = "isolated"\n', 1)
    path = tmp_path / "miller.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match="a PMOS sits in an n-well"):
        design.load(path)


def test_nmos_in_the_substrate_needs_its_body_on_ground(tmp_path):
    path = rewrite(tmp_path, 'well = "isolated"      # p-well in deep n-well, tied to source',
                   'well = "substrate"')
    with pytest.raises(design.DesignError, match="in the substrate has its body on 'vss'"):
        design.load(path)
