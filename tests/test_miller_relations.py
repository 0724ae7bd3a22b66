import math
import re
from collections import namedtuple

import numpy as np
import pytest
from spicelib import RawRead

from aresize import corners, design, spice
from aresize.blocks import miller
from aresize.cli import main
from conftest import ROOT

TABLES = ROOT / "build" / "tables"
VDD = 3.3
RANGE_DECK = ROOT / "benches" / "miller" / "range.sp"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# PRINTED LINES
# A "#" stands for a number and a "@" for the side of the zero
NUMBER = r"([-+]?\d+(?:\.\d+)?)"
LINES = {
    "title": "miller at tt, vdd = # V, from the tables in build/tables",
    "nodes": "nodes (V): vdd #, inp #, inn #, bp #, out #, first #, tail #, mirror #",
    "columns": "| device | VGS or VSG (V) | VDS or VSD (V) | id (nA) | gm (uS) | gds with isub (nS) | vdsat (mV) | "
               "cgg (fF) | cgd (fF) | cdb (fF) |",
    "rule": "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |",
    "row": "| m# | # | # | # | # | # | # | # | # | # |",
    "a0": "A0 = gm1 / (gds2 + gds4) x gm6 / (gds6 + gds7) = # x # = # dB",
    "loop": "loop gain = A0 x follower gain # = # dB",
    "fu": "fu = gm1 / (2 pi Cc) = # uS / (2 pi # pF) = # kHz",
    "c": "C1 = Cgg6 + Cdb2 + Cgd2 + Cdb4 + Cgd4 = # fF, C2 = Cdb6 + Cdb7 + Cgd7 + follower Cgd + (1 - Av) Cgs = # fF",
    "p2": "p2 = gm6 Cc / (2 pi (C1 C2 + Cc (C1 + C2))) = # MHz with gm6 = # uS",
    "rz": "pole of Rz = # kOhm with C1: # MHz",
    "zero": "zero = 1 / (2 pi Cc (1/gm6 - Rz)) = # MHz (@ half plane)",
    "poles": "follower's pole # MHz, mirror's pole # MHz on # fF with its zero at twice that",
    "lags": "unity-gain frequency # kHz, where the lags are p2 #, rz_c1 #, follower #, mirror #, zero # degrees",
    "pm": "PM = 90 - sum of the lags = # degrees",
    "idd": "Idd = Iref + I5 + I7 = # uA",
    "ranges": "common mode # to # V against inp = # V; out # to # V against # V",
}
PATTERNS = {key: re.compile("".join({"#": NUMBER, "@": "(left|right)"}.get(piece, re.escape(piece))
                                    for piece in re.split("([#@])", template)))
            for key, template in LINES.items()}
Row = namedtuple("Row", "vgs vds id_na gm_us gds_ns vdsat_mv cgg_ff cgd_ff cdb_ff")


def parse(text):
    """{line: numbers} and {device index: Row}; a line that no pattern takes, or one taken twice, fails."""
    found, rows = {}, {}
    for line in filter(None, text.splitlines()):
        matches = [(key, match) for key, pattern in PATTERNS.items() if (match := pattern.fullmatch(line))]
        if len(matches) != 1:
            pytest.fail(f"unparsed line: {line!r}")
        key, match = matches[0]
        values = [value if value in ("left", "right") else float(value) for value in match.groups()]
        if key == "row":
            index = int(values[0])
            if index in rows:
                pytest.fail(f"device m{index} printed twice")
            rows[index] = Row(*values[1:])
        elif key in found:
            pytest.fail(f"line '{key}' printed twice")
        else:
            found[key] = values
    missing = set(LINES) - set(found) - {"row"}
    if missing or sorted(rows) != list(range(1, 9)):
        pytest.fail(f"missing lines {sorted(missing)} or devices, found m{sorted(rows)}")
    return found, rows


@pytest.fixture
def printed(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["relations", "miller", "--corner", "tt", "--vdd", f"{VDD:g}"]) == 0
    return capsys.readouterr().out


# PRINTED FIGURES FROM THEIR PRINTED TERMS
def test_gains_from_their_terms(printed):
    found, rows = parse(printed)
    first, second, a0_db = found["a0"]
    follower_gain, gain_db = found["loop"]
    assert found["title"] == [VDD]
    assert first == pytest.approx(rows[2].gm_us / (rows[2].gds_ns + rows[4].gds_ns) * 1e3, rel=0.005)
    assert second == pytest.approx(rows[6].gm_us / (rows[6].gds_ns + rows[7].gds_ns) * 1e3, rel=0.005)
    assert a0_db == pytest.approx(20 * math.log10(first * second), abs=0.01)
    assert gain_db == pytest.approx(a0_db + 20 * math.log10(follower_gain), abs=0.015)


def test_poles_zero_and_margin_from_their_terms(printed):
    found, rows = parse(printed)
    gm1, cc, fu = found["fu"]
    c1, c2 = found["c"]
    p2, gm6 = found["p2"]
    rz, p_rz = found["rz"]
    zero, side = found["zero"]
    p_follower, p_mirror, c_mirror = found["poles"]
    ugb, *lags = found["lags"]

    # IN PRINTED UNITS (uS, pF, fF, kOhm, MHz)
    assert gm1 == pytest.approx(rows[2].gm_us, abs=1e-4) and gm6 == pytest.approx(rows[6].gm_us, abs=1e-3)
    assert fu == pytest.approx(gm1 / (2 * math.pi * cc) * 1e3, rel=0.005)
    assert c1 == pytest.approx(rows[6].cgg_ff + rows[2].cdb_ff + rows[2].cgd_ff + rows[4].cdb_ff + rows[4].cgd_ff,
                               abs=0.02)
    assert p2 == pytest.approx(gm6 * cc * 1e3 / (2 * math.pi * (c1 * c2 + cc * 1e3 * (c1 + c2))) * 1e3, rel=0.005)
    assert p_rz == pytest.approx(1 / (2 * math.pi * rz * c1) * 1e6, rel=0.005)
    assert zero == pytest.approx(1 / (2 * math.pi * cc * (1 / gm6 - rz * 1e-3)), rel=0.005)
    assert side == ("left" if zero < 0 else "right")
    assert c_mirror == pytest.approx(rows[3].cgg_ff + rows[4].cgg_ff + rows[3].cdb_ff + rows[1].cdb_ff
                                     + rows[1].cgd_ff, abs=0.02)
    assert p_mirror == pytest.approx(rows[3].gm_us / (2 * math.pi * c_mirror) * 1e3, rel=0.005)

    # LAGS AT THE PRINTED CROSSING
    frequency = ugb / 1e3
    expected = [math.atan(frequency / p2), math.atan(frequency / p_rz), math.atan(frequency / p_follower),
                math.atan(frequency / p_mirror) - math.atan(frequency / (2 * p_mirror)),
                math.copysign(math.atan(frequency / abs(zero)), zero)]
    assert lags == pytest.approx([math.degrees(lag) for lag in expected], abs=0.01)
    assert ugb < fu
    assert found["pm"] == pytest.approx([90 - sum(lags)], abs=0.03)


def test_ranges_and_current_from_the_device_rows(printed):
    found, rows = parse(printed)
    vdd, inp, _, _, out, _, tail, mirror = found["nodes"]
    cm_low, cm_high, against_inp, out_low, out_high, against_out = found["ranges"]
    vsg1 = rows[1].vgs
    iref = miller.bench(design.load(ROOT / "designs" / "miller.toml")).iref

    assert (vdd, against_inp) == (VDD, inp) and against_out == pytest.approx(out, abs=1e-3)
    assert vsg1 == pytest.approx(tail - inp, abs=2e-4)
    assert cm_high == pytest.approx(vdd - rows[5].vdsat_mv / 1e3 - vsg1, abs=0.002)
    assert cm_low == pytest.approx(mirror + rows[1].vdsat_mv / 1e3 - vsg1, abs=0.002)
    assert out_high == pytest.approx(vdd - rows[7].vdsat_mv / 1e3, abs=0.002)
    assert out_low == pytest.approx(rows[6].vdsat_mv / 1e3, abs=0.002)
    assert found["idd"] == pytest.approx([iref * 1e6 + (rows[5].id_na + rows[7].id_na) / 1e3], abs=2e-4)


@pytest.mark.parametrize("edit", ["extra", "garbled", "missing"])
def test_unparsed_or_missing_line_fails(printed, edit):
    text = {"extra": printed + "stray line\n",
            "garbled": printed.replace("MHz with gm6 =", "MHz with gm 6 ="),
            "missing": printed.rsplit("common mode", 1)[0]}[edit]
    with pytest.raises(pytest.fail.Exception, match="unparsed line|missing lines"):
        parse(text)


# RANGE EDGES AGAINST NGSPICE
# The committed range bench's circuit is swept over the top of the common mode and of out, and each edge is taken
# where |vds| of M5 or M7 falls to its vdsat. The tolerance is a quarter of vdsat5 and vdsat7 at tt (157 mV), so a
# doubled, dropped or negated vdsat in a relation falls well outside it.
EDGE_TOLERANCE = 0.04               # V
PROBES = {name: f"@m.xdut.x{name}_1.m{PFET}" for name in ("m5", "m7")}


def edge(headroom, values):
    """The value where the headroom crosses zero, once and for good, by linear interpolation."""
    crossings = np.flatnonzero((headroom[:-1] > 0) & (headroom[1:] <= 0))
    assert len(crossings) == 1 and np.all(headroom[crossings[0] + 1:] <= 0), "no single edge of saturation"
    index = crossings[0]
    share = headroom[index] / (headroom[index] - headroom[index + 1])
    return values[index] + share * (values[index + 1] - values[index])


@pytest.mark.parametrize("headroom, found", [([0.3, 0.1, -0.1, -0.3], 1.5), ([0.3, 0.2, 0.1, 0.05], None),
                                              ([0.3, -0.1, 0.1, -0.1], None), ([-0.1, -0.2, -0.3, -0.4], None)])
def test_edge_is_one_falling_crossing(headroom, found):
    if found is None:
        with pytest.raises(AssertionError, match="no single edge of saturation"):
            edge(np.array(headroom), np.arange(4.0))
    else:
        assert edge(np.array(headroom), np.arange(4.0)) == pytest.approx(found)


@pytest.fixture(scope="module")
def simulated_edges(tmp_path_factory):
    title, _, body = RANGE_DECK.read_text().partition("\n")
    circuit, control, _ = body.partition(".control")
    assert control, f"{RANGE_DECK} has no control section"
    saves = " ".join(f"{probe}[{quantity}]" for probe in PROBES.values() for quantity in ("vds", "vdsat"))
    deck = "\n".join([title, f".lib {corners.library()} tt", ".temp 27", f".param vdd={VDD:g}",
                      f".include {ROOT / 'cells' / 'miller.spice'}", f".include {ROOT / 'cells' / 'follower.spice'}",
                      circuit, f".save v(inp) v(out) {saves}", ".dc Vinp 1.8 2.6 0.005", ".end"]) + "\n"
    raw = RawRead(str(spice.run(deck, tmp_path_factory.mktemp("range_edges"), "edges")), traces_to_read="*",
                  verbose=False)

    def trace(name):
        return np.abs(np.real(raw.get_trace(name).get_wave(0)))

    inp, out = trace("v(inp)"), trace("v(out)")
    # The raw file names each saved device quantity as a voltage
    headroom = {name: trace(f"v({probe}[vds])") - trace(f"v({probe}[vdsat])") for name, probe in PROBES.items()}
    return {"cm_high": edge(headroom["m5"], inp), "out_high": edge(headroom["m7"], out)}


@pytest.mark.parametrize("limit", ["cm_high", "out_high"])
def test_range_edge_against_ngspice(simulated_edges, limit):
    found = miller.relations(design.load(ROOT / "designs" / "miller.toml"), TABLES, "tt", ROOT).figures(VDD)
    ranges = found["ranges"]
    assert ranges[limit] == pytest.approx(simulated_edges[limit], abs=EDGE_TOLERANCE), \
        f"{limit}: relation {ranges[limit]:.4f} V, ngspice {simulated_edges[limit]:.4f} V"
