import cmath
import dataclasses
import math
import re
import statistics
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest
from spicelib import RawRead

from aresize import corners, design, netlist, spice, tables
from aresize.blocks import folded_cascode
from aresize.cli import main
from conftest import CASES, ROOT, edge

TABLES = ROOT / "build" / "tables"
FOLLOWER = ROOT / "cells" / "follower.spice"
DESIGN = ROOT / "designs" / "folded_cascode.toml"
REVIEW = CASES / "folded_cascode_review.toml"
SUPPLIES = {"tt": 3.3, "ss_cold": 3.0, "ff_hot": 3.0, "sf_cold": 3.0}
PFET = tables.DEVICES["pfet"]
NFET = tables.DEVICES["nfet"]


def relation(name, path=DESIGN):
    return folded_cascode.relations(design.load(path), TABLES, name, ROOT)


def in_parallel(function, items):
    """At most two ngspice runs at once."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(items, pool.map(function, items)))


# TOLERANCES
# Each miss is taken in the figure's own measure, absolute in dB and degrees, relative elsewhere
TOLERANCES = {
    "gain_db": ("absolute", 1.5),
    "ugb_khz": ("relative", 0.10),
    "pm_deg": ("absolute", 5.0),
    "idd_ua": ("relative", 0.03),
    "pole": ("relative", 0.20),
    "offset_mv": ("relative", 0.25),
}


def miss(figure, predicted, simulated):
    """(the relation's miss against ngspice, whether it lies within the figure's tolerance)."""
    kind, limit = TOLERANCES[figure]
    if not all(math.isfinite(value) for value in (predicted, simulated)) or (kind == "relative" and simulated <= 0):
        raise ValueError(f"{figure}: no comparison of {predicted!r} with {simulated!r}")
    error = predicted - simulated if kind == "absolute" else predicted / simulated - 1
    return error, abs(error) <= limit


@pytest.mark.parametrize("figure", list(TOLERANCES))
@pytest.mark.parametrize("sign", [1, -1])
def test_tolerance_holds_to_its_limit_and_not_past_it(figure, sign):
    kind, limit = TOLERANCES[figure]
    simulated = 10.0
    for share, inside in ((0.999, True), (1.001, False)):
        step = limit * share * (1 if kind == "absolute" else simulated)
        assert miss(figure, simulated + sign * step, simulated)[1] is inside


@pytest.mark.parametrize("predicted, simulated", [(float("nan"), 1.0), (1.0, float("inf")), (1.0, 0.0)])
def test_tolerance_refuses_what_it_cannot_compare(predicted, simulated):
    with pytest.raises(ValueError, match="no comparison"):
        miss("ugb_khz", predicted, simulated)


# LOOP BENCH AGAINST THE RELATIONS
@pytest.fixture(scope="module")
def looped(tmp_path_factory):
    """The loop bench and the relations at tt and at one cold and one hot corner, each at its supply."""
    folder = tmp_path_factory.mktemp("loop")
    found = design.load(DESIGN)

    def run(name):
        here = folder / name
        written = netlist.write(found, here)
        return folded_cascode.simulate("loop", corners.corner(name), SUPPLIES[name], [written, FOLLOWER], here, ROOT)

    simulated = in_parallel(run, ("tt", "ss_cold", "ff_hot"))
    return {name: (relation(name).figures(SUPPLIES[name]), values) for name, values in simulated.items()}


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("figure", ["gain_db", "ugb_khz", "pm_deg", "idd_ua"])
def test_figure_against_the_loop_bench(looped, corner, figure):
    predicted, simulated = looped[corner]
    error, inside = miss(figure, predicted[figure], simulated[figure])
    assert inside, f"{corner} {figure}: relation {predicted[figure]:.4g}, ngspice {simulated[figure]:.4g}"


# EACH POLE ON ITS OWN
# The pole deck and its reader are the predictions' own (folded_cascode.simulate_poles)
def test_node_pole_of_a_known_node():
    frequency = np.logspace(3, 9, 241)
    admittance = 5e-6 + 2j * math.pi * frequency * 25e-15
    assert folded_cascode.node_pole(frequency, admittance) == pytest.approx(5e-6 / (2 * math.pi * 25e-15), rel=0.002)


@pytest.mark.parametrize("edit", ["conductive", "garbled", "unsorted", "short"])
def test_node_pole_refuses_a_sweep_without_one(edit):
    frequency = np.logspace(3, 9, 241)
    admittance = 5e-6 + 2j * math.pi * frequency * 25e-15
    if edit == "conductive":
        admittance = admittance.real + 0j
    elif edit == "garbled":
        admittance[100] = np.nan
    elif edit == "unsorted":
        frequency = frequency[::-1]
    else:
        frequency, admittance = frequency[:1], admittance[:1]
    with pytest.raises(folded_cascode.FoldedCascodeError, match="garbled|stays conductive"):
        folded_cascode.node_pole(frequency, admittance)


@pytest.fixture(scope="module")
def measured_poles(tmp_path_factory):
    folder = tmp_path_factory.mktemp("poles")
    found = design.load(DESIGN)

    def run(name):
        here = folder / name
        written = netlist.write(found, here)
        return folded_cascode.simulate_poles(corners.corner(name), SUPPLIES[name], [written, FOLLOWER], here, ROOT)

    return in_parallel(run, ("tt", "sf_cold", "ff_hot"))


def test_probe_moves_every_driver():
    text = folded_cascode.probed((ROOT / "cells" / "folded_cascode.spice").read_text())
    fingers = design.load(DESIGN).devices["m1"].count
    # Each pair finger's drain and the probe's own line
    assert text.count("f1_probe") == fingers + 1 and text.count("f2_probe") == fingers + 1
    assert "Xm5_1 d1_probe vcn f1 vss" in text and "Xm10_1 p2_probe d1 " in text


@pytest.mark.parametrize("corner", ["tt", "sf_cold", "ff_hot"])
@pytest.mark.parametrize("node", list(folded_cascode.DRIVERS))
def test_pole_against_ngspice(measured_poles, corner, node):
    predicted = relation(corner).figures(SUPPLIES[corner])["poles"][node]["pole"]
    simulated = measured_poles[corner][node]
    assert miss("pole", predicted, simulated)[1], \
        f"{corner} {node}: relation {predicted / 1e6:.2f} MHz, ngspice {simulated / 1e6:.2f} MHz"


# OFFSET OVER MISMATCH
# The offset bench at tt 3.3 V with the kit's mismatch switched on as signoff switches it, one seed a sample
SAMPLES = 40


def mismatch_header(process):
    """The kit's library section of a process, its includes made absolute, with mismatch on and process spread off."""
    library = corners.library()
    found = re.search(rf"^\.lib {process}\n(.*?)^\.endl {process}$", library.read_text(), re.MULTILINE | re.DOTALL)
    assert found, f"{library} has no section {process}"
    includes = re.findall(r"^\.include (\S+)$", found.group(1), re.MULTILINE)
    assert includes, f"the section {process} of {library} includes nothing"
    return [".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1",
            ".param mismatch_factor=1", *[f".include {library.parent / include}" for include in includes]]


@pytest.fixture(scope="module")
def offsets(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset")
    written = netlist.write(design.load(DESIGN), folder)
    title, _, body = (ROOT / folded_cascode.DECKS["offset"]).read_text().partition("\n")

    def run(seed):
        here = folder / f"sample_{seed}"
        deck = "\n".join([title, *mismatch_header("tt"), f".option seed={seed}", ".temp 27", ".param vdd=3.3",
                          f".include {written}", f".include {FOLLOWER}", body])
        log = spice.run(deck, here, "offset", raw_file=False)
        numbers = re.findall(r"^offset_mv = ([-+0-9.eE]+)$", log.read_text(), re.MULTILINE)
        assert len(numbers) == 1, f"{log}: no single offset_mv"
        return float(numbers[0])

    return list(in_parallel(run, range(1, SAMPLES + 1)).values())


def test_offset_sigma_against_mismatch_samples(offsets):
    simulated = statistics.stdev(offsets)
    predicted = relation("tt").offset_sigma_mv(3.3, folded_cascode.threshold_mismatch())
    assert len(set(offsets)) == SAMPLES, "the seeds gave repeated samples, so mismatch is off"
    assert miss("offset_mv", predicted, simulated)[1], \
        f"relation {predicted:.3f} mV, {SAMPLES} samples {simulated:.3f} mV"


# PRINTED FIGURES FROM THEIR PRINTED TERMS
# A "#" stands for a number and a "@" for a device or unit name
NUMBER = r"([-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?)"
LINES = {
    "title": "folded_cascode at tt, vdd = # V, from the tables in build/tables",
    "nodes": "nodes (V): vdd #, inp #, inn #, out #, tail #, f1 #, f2 #, d1 #, p1 #, p2 #, bp #, vcn #, bn #, vcp #",
    "columns": "| device | VGS or VSG (V) | VDS or VSD (V) | VSB or VBS (V) | id (nA) | gm (uS) | gmb (uS) | "
               "gds (nS) | isub slope (nS) | vdsat (mV) | cgg (fF) | cgs (fF) | cgd (fF) |",
    "rule": "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |",
    "row": "| @ | # | # | # | # | # | # | # | # | # | # | # | # |",
    "legend": "gout = gds + isub slope; Css = 0.6 (1 + gmb/gm) Cgs and Cdg = 0.4 Cgs, the 40/60 partition of the "
              "channel charge; Cj, the gate-edge junction from the kit's model cards",
    "resistances": "Rf2 = 1 / (gout2 + gout4) = # MOhm, Rp2 = 1 / gout10 = # MOhm",
    "cascodes": "Rn = 1 / (gds6 / (1 + (gm6 + gmb6 + gds6) Rf2) + isub6) = # GOhm, "
                "Rp = 1 / (gds8 / (1 + (gm8 + gmb8 + gds8) Rp2) + isub8) = # GOhm",
    "a0": "A0 = gm2 x (Rn || Rp) = # uS x # GOhm = # dB",
    "loop": "loop gain = A0 x follower gain # = # dB",
    "cout": "Cout total = Cout # + Cgd6, Cgd8 and their Cj # + follower Cgd + (1 - Av) Cgs # = # fF",
    "fu": "fu = gm2 / (2 pi Cout total) = # kHz, output pole 1 / (2 pi (Rn || Rp) Cout total) = # Hz",
    "f1": "f1: G = gm5 + gmb5 + gds5 + gout1 + gout3 = # uS, C = Cgd1 # + Cj1 # + Cgd3 # + Cj3 # + Css5 # + Cj5 # fF "
          "= # fF, pole # MHz",
    "f2": "f2: G = gm6 + gmb6 + gds6 + gout2 + gout4 = # uS, C = Cgd2 # + Cj2 # + Cgd4 # + Cj4 # + Css6 # + Cj6 # fF "
          "= # fF, pole # MHz",
    "d1": "d1: G = gm9 = # uS, C = Cgg9 # + Cgg10 # + Cgd7 # + Cj7 # + Cgd5 # + Cj5 # - Cdg9 # fF = # fF, pole # MHz",
    "p2": "p2: G = gm8 + gmb8 + gds8 + gout10 = # uS, C = Cgd10 # + Cj10 # + Css8 # + Cj8 # fF = # fF, pole # MHz",
    "zeros": "right-half-plane zeros gm / (2 pi Cdg): m2 # MHz, m5 # MHz, m6 # MHz, m10 # MHz, m8 # MHz",
    "follower": "follower's pole # MHz",
    "paths": "paths = (1 - s/z2) ((1 + s/pf2)^-1 (1 - s/z6) + (1 + s/pf1)^-1 (1 - s/z5) (1 + s/pd1)^-1 (1 - s/z10) "
             "(1 + s/pp2)^-1 (1 - s/z8)) / 2",
    "lags": "unity-gain frequency # kHz, where the lags are out #, follower #, paths # degrees",
    "pm": "PM = 180 - sum of the lags = # degrees",
    "idd": "Idd = Iref + I0 + Ifeed + Icp + I9 + I10 = # + # + # + # + # + # nA = # uA",
    "ranges": "common mode up to vdd - Vsd0,sat - Vsg1 = # V; out up to the lower of vdd - Vsd10 - Vsd8,sat = # V and "
              "the follower's gate at that common mode # V: # V",
    "offset": "offset sigma = sqrt(2 (pair^2 + (gm3/gm1 sink)^2 + (gm9/gm1 mirror)^2)) with pair # mV on # um^2 x #, "
              "sinks # mV on # um^2 x #, mirror # mV on # um^2 x # = # mV",
}
PATTERNS = {key: re.compile("".join({"#": NUMBER, "@": r"(m\w+?(?:\.\d+)?)"}.get(piece, re.escape(piece))
                                    for piece in re.split("([#@])", template)))
            for key, template in LINES.items()}
Row = namedtuple("Row", "vgs vds vsb id_na gm_us gmb_us gds_ns isub_ns vdsat_mv cgg_ff cgs_ff cgd_ff")


def parse(text):
    """{line: numbers} and {device or unit: Row}; a line that no pattern takes, or one taken twice, fails."""
    found, rows = {}, {}
    for line in filter(None, text.splitlines()):
        matches = [(key, match) for key, pattern in PATTERNS.items() if (match := pattern.fullmatch(line))]
        if len(matches) != 1:
            pytest.fail(f"unparsed line: {line!r}")
        key, match = matches[0]
        if key == "row":
            name, *values = match.groups()
            if name in rows:
                pytest.fail(f"device {name} printed twice")
            rows[name] = Row(*(float(value) for value in values))
        elif key in found:
            pytest.fail(f"line '{key}' printed twice")
        else:
            found[key] = [float(value) for value in match.groups()]
    missing = set(LINES) - set(found) - {"row"}
    if missing or set(folded_cascode.CIRCUIT) - set(rows):
        pytest.fail(f"missing lines {sorted(missing)} or devices {sorted(set(folded_cascode.CIRCUIT) - set(rows))}")
    return found, rows


@pytest.fixture
def printed(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["relations", "folded_cascode", "--corner", "tt", "--vdd", "3.3"]) == 0
    return capsys.readouterr().out


def test_units_of_every_stack_are_printed(printed):
    _, rows = parse(printed)
    stacks = {name: device.series for name, device in design.load(DESIGN).devices.items() if device.series > 1}
    assert stacks and all(f"{name}.{index}" in rows for name, count in stacks.items()
                          for index in range(1, count + 1))
    assert rows["mcp"].vds == pytest.approx(sum(rows[f"mcp.{index}"].vds for index in range(1, 5)), abs=5e-4)


def test_gain_from_its_terms(printed):
    found, rows = parse(printed)
    r_f2, r_p2 = found["resistances"]
    r_n, r_p = found["cascodes"]
    gm2, r_out, a0_db = found["a0"]
    follower_gain, gain_db = found["loop"]

    def gout(name):
        return (rows[name].gds_ns + rows[name].isub_ns) * 1e-9

    def cascode(name, below):
        row = rows[name]
        gds = row.gds_ns * 1e-9
        return 1 / (gds / (1 + (row.gm_us + row.gmb_us) * 1e-6 * below + gds * below) + row.isub_ns * 1e-9)

    assert r_f2 == pytest.approx(1 / (gout("m2") + gout("m4")) / 1e6, rel=5e-4)
    assert r_p2 == pytest.approx(1 / gout("m10") / 1e6, rel=5e-4)
    assert r_n == pytest.approx(cascode("m6", r_f2 * 1e6) / 1e9, rel=2e-3)
    assert r_p == pytest.approx(cascode("m8", r_p2 * 1e6) / 1e9, rel=2e-3)
    assert r_out == pytest.approx(r_n * r_p / (r_n + r_p), rel=5e-4)
    assert gm2 == pytest.approx(rows["m2"].gm_us, abs=1e-4)
    assert a0_db == pytest.approx(20 * math.log10(gm2 * 1e-6 * r_out * 1e9), abs=0.002)
    assert gain_db == pytest.approx(a0_db + 20 * math.log10(follower_gain), abs=0.002)


def test_output_node_and_fu_from_their_terms(printed):
    found, _ = parse(printed)
    cout, drains, follower_input, total = found["cout"]
    fu, p_out = found["fu"]
    gm2, r_out, _ = found["a0"]
    assert total == pytest.approx(cout + drains + follower_input, abs=0.002)
    assert fu == pytest.approx(gm2 * 1e-6 / (2 * math.pi * total * 1e-15) / 1e3, rel=5e-4)
    assert p_out == pytest.approx(1 / (2 * math.pi * r_out * 1e9 * total * 1e-15), rel=5e-4)


def test_poles_and_zeros_from_their_terms(printed):
    found, rows = parse(printed)

    def gout(name):
        return (rows[name].gds_ns + rows[name].isub_ns) / 1e3

    def css(name):
        row = rows[name]
        return 0.6 * (1 + row.gmb_us / row.gm_us) * row.cgs_ff

    for node, pair, sink, cascode in (("f1", "m1", "m3", "m5"), ("f2", "m2", "m4", "m6")):
        conductance, *terms, capacitance, pole = found[node]
        row = rows[cascode]
        assert conductance == pytest.approx(row.gm_us + row.gmb_us + row.gds_ns / 1e3 + gout(pair) + gout(sink),
                                            abs=2e-4)
        assert terms[0] == pytest.approx(rows[pair].cgd_ff, abs=1e-3)
        assert terms[2] == pytest.approx(rows[sink].cgd_ff, abs=1e-3)
        assert terms[4] == pytest.approx(css(cascode), rel=1e-3)
        assert capacitance == pytest.approx(sum(terms), abs=0.004)
        assert pole == pytest.approx(conductance / (2 * math.pi * capacitance) * 1e3, rel=1e-3)

    conductance, *terms, cdg, capacitance, pole = found["d1"]
    assert conductance == pytest.approx(rows["m9"].gm_us, abs=1e-4)
    assert terms[0] == pytest.approx(rows["m9"].cgg_ff, abs=1e-3) and terms[1] == pytest.approx(rows["m10"].cgg_ff,
                                                                                                 abs=1e-3)
    assert cdg == pytest.approx(0.4 * rows["m9"].cgs_ff, abs=2e-3)
    assert capacitance == pytest.approx(sum(terms) - cdg, abs=0.004)
    assert pole == pytest.approx(conductance / (2 * math.pi * capacitance) * 1e3, rel=1e-3)

    conductance, *terms, capacitance, pole = found["p2"]
    row = rows["m8"]
    assert conductance == pytest.approx(row.gm_us + row.gmb_us + row.gds_ns / 1e3 + gout("m10"), abs=2e-4)
    assert terms[2] == pytest.approx(css("m8"), rel=1e-3)
    assert capacitance == pytest.approx(sum(terms), abs=0.004)
    assert pole == pytest.approx(conductance / (2 * math.pi * capacitance) * 1e3, rel=1e-3)

    for name, zero in zip(("m2", "m5", "m6", "m10", "m8"), found["zeros"]):
        assert zero == pytest.approx(rows[name].gm_us / (2 * math.pi * 0.4 * rows[name].cgs_ff) * 1e3, rel=1e-3)


def test_margin_from_the_printed_poles_and_zeros(printed):
    found, _ = parse(printed)
    ugb, *lags = found["lags"]
    poles = {node: found[node][-1] for node in ("f1", "f2", "d1", "p2")}
    zeros = dict(zip(("m2", "m5", "m6", "m10", "m8"), found["zeros"]))
    (p_follower,), (_, p_out), (_, _, a0_db), (follower_gain, _) = (found[key] for key in ("follower", "fu", "a0",
                                                                                           "loop"))
    frequency = ugb / 1e3                                           # MHz

    def pole(node):
        return 1 / (1 + 1j * frequency / poles[node])

    def zero(name):
        return 1 - 1j * frequency / zeros[name]

    paths = zero("m2") * (pole("f2") * zero("m6")
                          + pole("f1") * zero("m5") * pole("d1") * zero("m10") * pole("p2") * zero("m8")) / 2
    expected = [math.degrees(math.atan(frequency * 1e6 / p_out)), math.degrees(math.atan(frequency / p_follower)),
                -math.degrees(cmath.phase(paths))]
    assert lags == pytest.approx(expected, abs=0.002)
    assert found["pm"] == pytest.approx([180 - sum(lags)], abs=0.003)

    # The loop gain is one at the printed crossing
    gain = (10 ** (a0_db / 20) * follower_gain * abs(paths) / abs(1 + 1j * frequency * 1e6 / p_out)
            / abs(1 + 1j * frequency / p_follower))
    assert gain == pytest.approx(1, rel=2e-3)


def test_current_ranges_and_offset_from_the_device_rows(printed):
    found, rows = parse(printed)
    vdd = found["nodes"][0]
    *currents, idd = found["idd"]
    names = ("mref", "m0", "mfeed", "mcp", "m9", "m10")
    assert currents == pytest.approx([rows[name].id_na for name in names], abs=2e-3)
    assert idd == pytest.approx(sum(currents) / 1e3, abs=2e-4)

    cm_high, output_limit, input_limit, out_high = found["ranges"]
    assert cm_high == pytest.approx(vdd - rows["m0"].vdsat_mv / 1e3 - rows["m1"].vgs, abs=2e-4)
    assert output_limit == pytest.approx(vdd - rows["m10"].vds - rows["m8"].vdsat_mv / 1e3, abs=2e-4)
    assert out_high == min(output_limit, input_limit)

    *terms, total = found["offset"]
    avt = folded_cascode.threshold_mismatch()
    for (sigma, area, ratio), name in zip(np.reshape(terms, (3, 3)), ("m1", "m3", "m9")):
        device = design.load(DESIGN).devices[name]
        assert area == device.width * device.length * device.count * device.series
        assert sigma == pytest.approx(avt[device.kind] / math.sqrt(area) * 1e3, abs=1e-4)
        assert ratio == pytest.approx(rows[name].gm_us / rows["m1"].gm_us, abs=2e-4)
    assert total == pytest.approx(math.sqrt(sum(2 * (sigma * ratio) ** 2 for sigma, _, ratio
                                                in np.reshape(terms, (3, 3)))), abs=2e-4)


@pytest.mark.parametrize("edit", ["extra", "garbled", "missing"])
def test_unparsed_or_missing_line_fails(printed, edit):
    text = {"extra": printed + "stray line\n",
            "garbled": printed.replace("Rp2 = 1 / gout10", "Rp2 = 1/gout10"),
            "missing": printed.rsplit("offset sigma", 1)[0]}[edit]
    with pytest.raises(pytest.fail.Exception, match="unparsed line|missing lines"):
        parse(text)


# UNITS IN SERIES
@pytest.fixture(scope="module")
def stack_run(tmp_path_factory):
    """The M3 stack alone, two 4/8 units at the relation's bn and f1, and the Mcp diode of four units at its
    current."""
    points, nodes = relation("tt").operating_point(3.3)
    sink = ["Vg g 0 dc {bn} ac 0", "Vd d 0 dc {f1} ac 0", f"X1 d g n1 0 {NFET} w=4 l=8",
            f"X2 n1 g 0 0 {NFET} w=4 l=8", ".control", "op", "let current = -i(vd)", 'echo "current = $&current"',
            "alter vg acmag = 1", "ac lin 1 1 1",
            "let gm = real(-i(vd))", 'echo "gm = $&gm"', "alter vg acmag = 0", "alter vd acmag = 1", "ac lin 1 1 1",
            "let gout = real(-i(vd))", 'echo "gout = $&gout"', ".endc"]
    diode = ["Vdd vdd 0 3.3", "Ib g 0 {current}", f"X1 g g n1 vdd {PFET} w=4 l=8", f"X2 n1 g n2 vdd {PFET} w=4 l=8",
             f"X3 n2 g n3 vdd {PFET} w=4 l=8", f"X4 n3 g vdd vdd {PFET} w=4 l=8",
             ".control", "op", "let vsg = 3.3 - v(g)", 'echo "vsg = $&vsg"', ".endc"]
    values = {"bn": nodes["bn"], "f1": nodes["f1"], "current": points["mcp"].id}
    found = {}
    for name, lines in (("sink", sink), ("diode", diode)):
        deck = "\n".join([f"{name} stack", f".lib {corners.library()} tt", ".temp 27",
                          *[line.format(**values) for line in lines], ".end"]) + "\n"
        log = spice.run(deck, tmp_path_factory.mktemp(name), name, raw_file=False)
        found.update({key: float(value) for key, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", log.read_text(),
                                                                    re.MULTILINE)})
    return points, found


def test_series_sink_against_ngspice(stack_run):
    points, found = stack_run
    sink = points["m3"]
    assert len(sink.units) == 2
    assert sink.id == pytest.approx(found["current"], rel=0.03)
    assert sink.gm == pytest.approx(found["gm"], rel=0.05)
    assert sink.gout == pytest.approx(found["gout"], rel=0.10)


def test_series_diode_against_ngspice(stack_run):
    points, found = stack_run
    assert len(points["mcp"].units) == 4
    assert points["mcp"].vgs == pytest.approx(found["vsg"], abs=0.005)


def test_stack_composite_of_one_unit_is_the_unit():
    unit = folded_cascode.Unit(1.0, 1.0, 0.0, 1e-7, 2e-6, 0.5e-6, 5e-9, 1e-10, 0.1, 1e-14, 1e-14, 1e-17)
    ports, gm, gmb = folded_cascode._stack_ports([unit], body_on_source=False)
    assert ports == pytest.approx((5e-9 + 1e-10, -(2e-6 + 0.5e-6 + 5e-9 + 1e-10), 5e-9, -(2e-6 + 0.5e-6 + 5e-9)))
    assert (gm, gmb) == pytest.approx((2e-6, 0.5e-6))


def test_stack_of_two_units_is_a_cascode():
    bottom = folded_cascode.Unit(1.0, 0.05, 0.0, 5e-7, 3e-6, 1.4e-6, 7e-6, 0.0, 0.18, 9e-14, 4e-14, 4e-14)
    top = folded_cascode.Unit(0.95, 1.0, 0.05, 5e-7, 6e-6, 2.4e-6, 4.5e-9, 0.0, 0.13, 7e-14, 5e-14, 4e-17)
    ports, gm, _ = folded_cascode._stack_ports([bottom, top], body_on_source=False)
    # By KCL at the inner node: the top unit over the bottom's gds, and both gates driven at once
    source_side = 6e-6 + 2.4e-6 + 4.5e-9
    assert ports[0] == pytest.approx(4.5e-9 / (1 + source_side / 7e-6), rel=1e-9)
    assert gm == pytest.approx(3e-6 + 7e-6 * (6e-6 - 3e-6) / (source_side + 7e-6), rel=1e-9)


def test_triode_current_meets_the_table_at_its_first_step():
    found = relation("tt")
    stack = found.stacks["m3"]
    step = stack.step
    assert stack.unit(1.0, step * (1 - 1e-9), 0.0) == pytest.approx(
        stack.table.value("id", stack.length, 1.0, step, 0.0), rel=1e-6)
    for vds in (0.02, 0.05, 0.09):
        current = stack.unit(1.0, vds, 0.0)
        assert stack.unit_vds(current, 1.0, 0.0, 1.0) == pytest.approx(vds, abs=1e-7)
    assert stack.unit_vds(stack.unit(1.0, 0.5, 0.0) * 2, 1.0, 0.0, 0.5) is None


def test_gds_between_grid_points_lies_between_them():
    stack = relation("tt").stacks["m10"]
    values = [stack.gds(1.17, vds, 0.0) for vds in (0.2, 0.25, 0.3)]
    table = [stack.table.value("gds", stack.length, 1.17, vds, 0.0) for vds in (0.2, 0.3)]
    assert values[0] == pytest.approx(table[0], rel=1e-9) and values[2] == pytest.approx(table[1], rel=1e-9)
    assert table[0] > values[1] > table[1]


# OUTPUT RANGE
# The range bench's circuit swept over the top of inp with M0 and M8 probed. The tail source M0 sets the input's
# ceiling and M8 the output stage's; each edge is where |VDS| falls to vdsat. The range bench itself follows within
# 10 mV well past either edge, so its top must lie above the relation's out_high.
EDGE_TOLERANCE = 0.04               # V
PROBES = {name: f"@m.xdut.x{name}_1.m{PFET}" for name in ("m0", "m8")}


@pytest.fixture(scope="module")
def ranged(tmp_path_factory):
    """The range bench at sf -40 C, and the edges of M0 and M8 at sf -40 C and ff 85 C, all at 3.0 V."""
    folder = tmp_path_factory.mktemp("range")
    written = netlist.write(design.load(DESIGN), folder / "cells")
    title, _, body = (ROOT / folded_cascode.DECKS["range"]).read_text().partition("\n")
    circuit = body.partition(".control")[0]
    saves = " ".join(f"{probe}[{quantity}]" for probe in PROBES.values() for quantity in ("vds", "vdsat"))

    def run(job):
        name, kind = job
        corner, here = corners.corner(name), folder / f"{name}_{kind}"
        if kind == "bench":
            return folded_cascode.simulate("range", corner, 3.0, [written, FOLLOWER], here, ROOT)
        deck = "\n".join([title, f".lib {corners.library()} {corner.process}", f".temp {corner.temp}",
                          ".param vdd=3.0", f".include {written}", f".include {FOLLOWER}", circuit,
                          f".save v(inp) v(out) {saves}", ".dc Vinp 1.2 2.4 0.005", ".end"]) + "\n"
        raw = RawRead(str(spice.run(deck, here, "edges")), traces_to_read="*", verbose=False)

        def trace(trace_name):
            return np.abs(np.real(raw.get_trace(trace_name).get_wave(0)))

        out = trace("v(out)")
        return {name: edge(trace(f"v({probe}[vds])") - trace(f"v({probe}[vdsat])"), out)
                for name, probe in PROBES.items()}

    return in_parallel(run, (("sf_cold", "bench"), ("sf_cold", "edges"), ("ff_hot", "edges")))


def test_out_high_lies_below_the_range_bench_top(ranged):
    ranges = relation("sf_cold").figures(3.0)["ranges"]
    bench = ranged[("sf_cold", "bench")]
    assert bench["gaps"] == pytest.approx(0, abs=1e-6)
    assert ranges["out_high"] < bench["out_high"], \
        f"relation {ranges['out_high']:.3f} V, range bench {bench['out_high']:.3f} V"


@pytest.mark.parametrize("corner", ["sf_cold", "ff_hot"])
def test_out_high_limits_against_the_edges(ranged, corner):
    ranges = relation(corner).figures(3.0)["ranges"]
    edges = ranged[(corner, "edges")]
    assert ranges["out_high_input"] == pytest.approx(edges["m0"], abs=EDGE_TOLERANCE)
    assert ranges["out_high_output"] == pytest.approx(edges["m8"], abs=EDGE_TOLERANCE)


@pytest.mark.parametrize("corner, limit", [("sf_cold", "out_high_input"), ("ff_hot", "out_high_output")])
def test_out_high_takes_the_lower_limit_either_way(ranged, corner, limit):
    # The tail source runs out first when cold (R14), the output stage when hot
    ranges = relation(corner).figures(3.0)["ranges"]
    edges = ranged[(corner, "edges")]
    other = {"out_high_input": "out_high_output", "out_high_output": "out_high_input"}[limit]
    assert ranges[limit] < ranges[other] and ranges["out_high"] == ranges[limit]
    assert (edges["m0"] < edges["m8"]) == (limit == "out_high_input")


# THE REVIEW'S HAND-SIZED DESIGN
# The architecture's ranges for it over the 15 corners, taken at tt 3.3 V
REVIEW_RANGES = {"gain_db": (84.8, 88.8), "ugb_khz": (523, 931), "pm_deg": (71.9, 76.0), "idd_ua": (2.97, 3.04)}


@pytest.fixture(scope="module")
def review_run(tmp_path_factory):
    here = tmp_path_factory.mktemp("review")
    written = netlist.write(design.load(REVIEW), here)
    simulated = folded_cascode.simulate("loop", corners.corner("tt"), 3.3, [written, FOLLOWER], here, ROOT)
    return relation("tt", REVIEW).figures(3.3), simulated


def test_review_design_is_the_hand_sizing():
    devices = design.load(REVIEW).devices
    assert (devices["m1"].count, devices["m1"].length, devices["m1"].series) == (4, 4, 1)
    for name in ("m3", "m4", "m9", "m10"):
        assert (devices[name].count, devices[name].length, devices[name].series) == (1, 8, 1)
    for name in ("m5", "m6", "m7", "m8"):
        assert (devices[name].count, devices[name].length, devices[name].series) == (1, 4, 1)
    assert (devices["cout"].width, devices["cout"].length) == (22.2, 22.2)


@pytest.mark.parametrize("figure", [
    pytest.param("gain_db", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the review's 84.8 to 88.8 dB disagrees with the relation (101.4 dB) and "
                            "the loop bench (101.3 dB) on this design at tt 3.3 V")),
    "ugb_khz", "pm_deg", "idd_ua"])
def test_review_design_within_the_architecture_ranges(review_run, figure):
    predicted, _ = review_run
    low, high = REVIEW_RANGES[figure]
    assert low <= predicted[figure] <= high, f"{figure}: relation {predicted[figure]:.4g}, range {low} to {high}"


@pytest.mark.parametrize("figure", ["gain_db", "ugb_khz", "pm_deg", "idd_ua"])
def test_review_design_relation_against_the_loop_bench(review_run, figure):
    predicted, simulated = review_run
    assert miss(figure, predicted[figure], simulated[figure])[1], \
        f"{figure}: relation {predicted[figure]:.4g}, ngspice {simulated[figure]:.4g}"


# REFUSALS
def edited(change):
    found = design.load(DESIGN)
    return dataclasses.replace(found, devices=change(dict(found.devices)))


def replaced(name, **fields):
    def change(devices):
        devices[name] = dataclasses.replace(devices[name], **fields)
        return devices
    return change


def removed(name):
    def change(devices):
        del devices[name]
        return devices
    return change


def added(devices):
    devices["m11"] = dataclasses.replace(devices["m10"], name="m11")
    return devices


@pytest.mark.parametrize("change, message", [
    (removed("m7"), r"no \[device.m7\]"),
    (removed("cout"), r"no MIM capacitor \[device.cout\]"),
    (replaced("m1", width=5.0), "width 5 um differs from the tables' 4 um"),
    (replaced("m5", length=3.0), "L = 3 um is not one of the tables' lengths"),
    (replaced("m3", model=PFET), "a pmos, where the circuit has a nmos"),
    (replaced("m7", nets={"drain": "d1", "gate": "d1", "source": "p1", "body": "vdd"}),
     "drain, gate, source and body on d1, d1, p1, vdd"),
    (added, r"\[device.m11\] is no part of the circuit"),
])
def test_garbled_design_fails(change, message):
    with pytest.raises(folded_cascode.FoldedCascodeError, match=message):
        folded_cascode.relations(edited(change), TABLES, "tt", ROOT)


def test_missing_bench_condition_fails():
    found = design.load(DESIGN)
    garbled = dataclasses.replace(found, bench={key: value for key, value in found.bench.items() if key != "iref"})
    with pytest.raises(folded_cascode.FoldedCascodeError, match="needs inp, iref, load and cload"):
        folded_cascode.relations(garbled, TABLES, "tt", ROOT)


def test_supply_below_the_followers_reach_fails():
    with pytest.raises(folded_cascode.FoldedCascodeError, match="follower reaches out = 1.200 V at vdd = 1.5 V"):
        relation("tt").figures(1.5)


def test_reference_that_no_table_holds_fails():
    found = design.load(DESIGN)
    strong = dataclasses.replace(found, bench=found.bench | {"iref": 1e-3})
    with pytest.raises(folded_cascode.FoldedCascodeError, match=r"no operating point: \[device.mref\] carries"):
        folded_cascode.relations(strong, TABLES, "tt", ROOT).figures(3.3)


def test_relations_from_the_cli_fail_in_one_line(tmp_path, capsys):
    text = DESIGN.read_text()
    assert text.count("[device.m10]\nmodel = \"sky130_fd_pr__pfet_g5v0d10v5\"\nfinger_w = 4\n") == 1
    (tmp_path / "designs").mkdir()
    (tmp_path / "designs" / "folded_cascode.toml").write_text(
        text.replace("[device.m10]\nmodel = \"sky130_fd_pr__pfet_g5v0d10v5\"\nfinger_w = 4\n",
                     "[device.m10]\nmodel = \"sky130_fd_pr__pfet_g5v0d10v5\"\nfinger_w = 3\n"))
    (tmp_path / "designs" / "follower.toml").write_text((ROOT / "designs" / "follower.toml").read_text())
    (tmp_path / "signoff").symlink_to(ROOT / "signoff")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(tmp_path)
        assert main(["relations", "folded_cascode", "--corner", "tt", "--tables", str(TABLES)]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "width 3 um differs" in error[0]


# KIT JUNCTIONS
def test_junctions_read_from_the_kit():
    found = folded_cascode.junctions("tt")
    assert found["pmos"].capacitance(4.0, 1.145) == pytest.approx(0.4552e-15, rel=0.002)   # M1's capbd in ngspice
    assert found["nmos"].capacitance(4.0, 1.069) == pytest.approx(0.09367e-15, rel=0.002)  # M5's capbs


@pytest.fixture
def kit_copy(tmp_path):
    """The three files that junctions() reads, copied into a kit folder of their own."""
    source = corners.library().parent / "continuous"
    (tmp_path / "continuous").mkdir()
    for name in ("models_fet.spice", "models_global.spice", "parameters_fet_tt.spice"):
        (tmp_path / "continuous" / name).write_text((source / name).read_text())
    return tmp_path


@pytest.mark.parametrize("edit, message", [
    ("missing", "is missing"),
    ("disagree", "disagree on the gate-edge junction"),
    ("garbled", "lacks cjswgs, pbswgs or mjswgs"),
    ("no_switch", "no sw_func_psd_nw_cj"),
])
def test_junctions_refuse_a_garbled_kit(kit_copy, edit, message):
    models = kit_copy / "continuous" / "models_fet.spice"
    text = models.read_text()
    card = text.index(".model phv_model.1 ")
    if edit == "missing":
        models.unlink()
    elif edit in ("disagree", "garbled"):
        old, new = {"disagree": ("mjswgs = 0.81", "mjswgs = 0.82"), "garbled": ("pbswgs = 3", "pbswgs = three")}[edit]
        assert old in text[card:card + 20000]
        models.write_text(text[:card] + text[card:].replace(old, new, 1))
    else:
        path = kit_copy / "continuous" / "models_global.spice"
        path.write_text(path.read_text().replace("sw_func_psd_nw_cj =", "sw_func_psd_nw_cj_off =", 1))
    folded_cascode.junctions.cache_clear()
    try:
        with pytest.raises(folded_cascode.FoldedCascodeError, match=message):
            folded_cascode.junctions("tt", kit_copy / "sky130.lib.spice")
    finally:
        folded_cascode.junctions.cache_clear()
