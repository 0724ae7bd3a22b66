import cmath
import math
import re
from collections import namedtuple
from types import SimpleNamespace

import numpy as np
import pytest
from spicelib import RawRead

from aresize import corners, design, spice
from aresize.blocks import miller
from aresize.cli import main
from conftest import ROOT, edge

TABLES = ROOT / "build" / "tables"
VDD = 3.3
RANGE_DECK = ROOT / "benches" / "miller" / "range.sp"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# PRINTED LINES
# A "#" stands for a number
NUMBER = r"([-+]?\d+(?:\.\d+)?)"
LINES = {
    "title": "miller at tt, vdd = # V, from the tables in build/tables",
    "nodes": "nodes (V): vdd #, inp #, inn #, bp #, out #, first #, tail #, mirror #",
    "columns": "| device | VGS or VSG (V) | VDS or VSD (V) | id (nA) | gm (uS) | gds with isub (nS) | vdsat (mV) | "
               "cgg (fF) | cgd (fF) | cgs (fF) | cgso (fF) | cgdo (fF) |",
    "rule": "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |",
    "row": "| m# | # | # | # | # | # | # | # | # | # | # | # |",
    "a0": "A0 = gm1 / (gds2 + gds4) x gm6 / (gds6 + gds7) = # x # = # dB",
    "loop": "loop gain = A0 x follower gain # = # dB",
    "fu": "fu = gm1 / (2 pi Cc) = # uS / (2 pi # pF) = # kHz",
    "share": "Cdg = # Cgs, the drain's share of the channel charge in saturation; cgso and cgdo are the kit's overlaps "
             "at each device's bias",
    "mirror": "mirror: gm3 + gds3 + gds1 = # uS on Cm = Cgg3 - Cgd3 - Cdg3 + Cgso3 + Cgg4 + Cgso4 + Cgdo4 + Cgdo1 = "
              "# fF",
    "first": "first stage, amps into first per volt on inn: (gm2 - s Cdg2) / 2 + (gm4 - s (Cdg4 + Cgdo4)) "
             "((gm1 - s Cdg1) / 2 - s Cgdo1) / (gm3 + gds3 + gds1 + s Cm)",
    "c": "C1 = Cgg6 + Cgso6 + Cgdo2 + Cgdo4 = # fF, C2 = Cgdo7 = # fF, g1 = gds2 + gds4 = # nS, "
         "g2 = gds6 + gds7 = # nS",
    "rz": "Rz = # kOhm in series with Cc = # pF: Yc = s Cc / (1 + s Rz Cc)",
    "follower": "follower: gain #, pole # MHz, Af = gain / (1 + s / (2 pi pole)); its gate Cin = Cgg + Cgso + Cgdo "
                "= # fF, of which Cf = # fF on its source follows out",
    "second": "second stage, volts on out per amp into first: -y21 / (y11 y22 - y12 y21) with "
              "y11 = g1 + s (C1 + Cgdo6) + Yc, y12 = -s (Cgd6 + Cgdo6) - Yc, y21 = gm6 - s (Cdg6 + Cgdo6) - Yc, "
              "y22 = g2 + s (C2 + Cgdo6 + Cin - Cf Af) + Yc",
    "lags": "unity-gain frequency # kHz, where the lags are first stage #, second stage #, follower # degrees, the "
            "second stage's beyond 90",
    "pm": "PM = 90 - sum of the lags = # degrees",
    "idd": "Idd = Iref + I5 + I7 = # uA",
    "ranges": "common mode # to # V against inp = # V; out # to # V against # V",
}
PATTERNS = {key: re.compile("".join(NUMBER if piece == "#" else re.escape(piece)
                                    for piece in re.split("(#)", template)))
            for key, template in LINES.items()}
Row = namedtuple("Row", "vgs vds id_na gm_us gds_ns vdsat_mv cgg_ff cgd_ff cgs_ff cgso_ff cgdo_ff")


def parse(text):
    """{line: numbers} and {device index: Row}; a line that no pattern takes, or one taken twice, fails."""
    found, rows = {}, {}
    for line in filter(None, text.splitlines()):
        matches = [(key, match) for key, pattern in PATTERNS.items() if (match := pattern.fullmatch(line))]
        if len(matches) != 1:
            pytest.fail(f"unparsed line: {line!r}")
        key, match = matches[0]
        values = [float(value) for value in match.groups()]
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


def loop_at(frequency, terms, rows):
    """First stage, second stage and follower at a frequency, from the printed terms in SI units."""
    s = 2j * math.pi * frequency
    share = terms["share"][0]

    def device(index):
        row = rows[index]
        return SimpleNamespace(gm=row.gm_us * 1e-6, cgd=row.cgd_ff * 1e-15, cdg=share * row.cgs_ff * 1e-15,
                               cgdo=row.cgdo_ff * 1e-15)

    m1, m2, m4, m6 = device(1), device(2), device(4), device(6)
    g_mirror, c_mirror = terms["mirror"][0] * 1e-6, terms["mirror"][1] * 1e-15
    mirrored = 0.5 * (m1.gm - s * m1.cdg) - s * m1.cgdo
    first = 0.5 * (m2.gm - s * m2.cdg) + (m4.gm - s * (m4.cdg + m4.cgdo)) * mirrored / (g_mirror + s * c_mirror)

    c1, c2, g1, g2 = (value * scale for value, scale in zip(terms["c"], (1e-15, 1e-15, 1e-9, 1e-9)))
    rz, cc = terms["rz"][0] * 1e3, terms["rz"][1] * 1e-12
    gain, pole, c_in, c_follows = terms["follower"]
    follower = gain / (1 + s / (2 * math.pi * pole * 1e6))
    compensation = s * cc / (1 + s * rz * cc)
    across = s * m6.cgdo + compensation
    y11 = g1 + s * c1 + across
    y12 = -s * m6.cgd - across
    y21 = m6.gm - s * m6.cdg - across
    y22 = g2 + s * (c2 + (c_in - c_follows * follower) * 1e-15) + across
    return first, -y21 / (y11 * y22 - y12 * y21), follower


def lags_of(first, second, follower):
    """Degrees of lag: the first stage's and the follower's from zero, the second stage's beyond 90."""
    return [math.degrees(-cmath.phase(first)), math.degrees(-cmath.phase(-1j * second)),
            math.degrees(-cmath.phase(follower))]


def test_loop_and_margin_from_their_terms(printed):
    found, rows = parse(printed)
    gm1, cc, fu = found["fu"]
    c1, c2, g1, g2 = found["c"]
    g_mirror, c_mirror = found["mirror"]
    ugb, *lags = found["lags"]

    # IN PRINTED UNITS (uS, nS, pF, fF, kOhm, MHz)
    assert found["share"] == [miller.DRAIN_SHARE]
    assert gm1 == pytest.approx(rows[2].gm_us, abs=1e-4)
    assert fu == pytest.approx(gm1 / (2 * math.pi * cc) * 1e3, rel=0.005)
    assert found["rz"][1] == cc
    assert g_mirror == pytest.approx(rows[3].gm_us + (rows[3].gds_ns + rows[1].gds_ns) / 1e3, abs=2e-4)
    share = found["share"][0]
    assert c_mirror == pytest.approx(rows[3].cgg_ff - rows[3].cgd_ff - share * rows[3].cgs_ff + rows[3].cgso_ff
                                     + rows[4].cgg_ff + rows[4].cgso_ff + rows[4].cgdo_ff + rows[1].cgdo_ff, abs=0.03)
    assert c1 == pytest.approx(rows[6].cgg_ff + rows[6].cgso_ff + rows[2].cgdo_ff + rows[4].cgdo_ff, abs=0.02)
    assert c2 == pytest.approx(rows[7].cgdo_ff, abs=0.002)
    assert g1 == pytest.approx(rows[2].gds_ns + rows[4].gds_ns, abs=2e-4)
    assert g2 == pytest.approx(rows[6].gds_ns + rows[7].gds_ns, abs=2e-4)
    assert found["follower"][0] == found["loop"][0]

    # THE LOOP AT THE PRINTED CROSSING
    first, second, follower = loop_at(ugb * 1e3, found, rows)
    assert abs(first * second * follower) == pytest.approx(1, abs=2e-3)
    assert lags == pytest.approx(lags_of(first, second, follower), abs=0.02)
    assert ugb < fu
    assert found["pm"] == pytest.approx([90 - sum(lags)], abs=0.03)


@pytest.mark.parametrize("key, index", [("c", 0), ("mirror", 1), ("follower", 1)])
def test_a_wrong_term_moves_the_recomputed_lags(printed, key, index):
    # C1, the mirror's capacitance or the follower's pole half as large again must show in the lags
    found, rows = parse(printed)
    changed = dict(found, **{key: [value * 1.5 if place == index else value for place, value in enumerate(found[key])]})
    moved = lags_of(*loop_at(found["lags"][0] * 1e3, changed, rows))
    assert max(abs(new - old) for new, old in zip(moved, found["lags"][1:])) > 0.1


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
            "garbled": printed.replace("in series with Cc =", "in series with C c ="),
            "missing": printed.rsplit("common mode", 1)[0]}[edit]
    with pytest.raises(pytest.fail.Exception, match="unparsed line|missing lines"):
        parse(text)


# RANGE EDGES AGAINST NGSPICE
# The committed range bench's circuit is swept over the top of the common mode and of out, and each edge is taken
# where |vds| of M5 or M7 falls to its vdsat. The tolerance is a quarter of vdsat5 and vdsat7 at tt (157 mV), so a
# doubled, dropped or negated vdsat in a relation falls well outside it.
EDGE_TOLERANCE = 0.04               # V
PROBES = {name: f"@m.xdut.x{name}_1.m{PFET}" for name in ("m5", "m7")}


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
