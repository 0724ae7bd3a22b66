import math

import numpy as np
import pytest
from spicelib import RawRead

from aresize import corners, spice, tables
from conftest import ROOT

TABLES = ROOT / "build" / "tables"
CORNER = "tt"
LENGTHS = (1.0, 10.0)               # um
MODELS = tuple(tables.RESISTORS)

# A flipped end moves the 0p69 at 1 um by 2 x 3.96 Ohm, 0.25% of 3150.6 Ohm, five times this tolerance
TOLERANCE = 5e-4


def node(model_index, length_index):
    return f"r{model_index}_{length_index}"


@pytest.fixture(scope="module")
def kit_resistance(tmp_path_factory):
    """{(model, l): R} of every xhigh_po width at 1 and 10 um from one ngspice .op, at the tables' bias."""
    corner = corners.corner(CORNER)
    lines = [f"aresize xhigh_po ends, corner {corner.name}",
             f".lib {corners.library()} {corner.process}",
             f".temp {corner.temp}"]
    for model_index, model in enumerate(MODELS):
        for length_index, length in enumerate(LENGTHS):
            name = node(model_index, length_index)
            lines += [f"V{name} {name} 0 {tables.RESISTOR_BIAS:g}", f"x{name} {name} 0 0 {model} l={length:g}"]
    lines += [".save " + " ".join(f"i(v{node(model_index, length_index)})" for model_index in range(len(MODELS))
                                  for length_index in range(len(LENGTHS))), ".op", ".end"]
    raw = spice.run("\n".join(lines) + "\n", tmp_path_factory.mktemp("ends"), "ends")
    return read_resistance(raw)


def read_resistance(raw_path):
    try:
        raw = RawRead(str(raw_path), traces_to_read="*", verbose=False)
        present = set(raw.get_trace_names())
    except Exception as error:
        pytest.fail(f"{raw_path}: not a readable raw file ({type(error).__name__}: {error})")
    found = {}
    for model_index, model in enumerate(MODELS):
        for length_index, length in enumerate(LENGTHS):
            trace = f"i(v{node(model_index, length_index)})"
            if trace not in present:
                pytest.fail(f"{raw_path}: no {trace} for {model} at l = {length:g} um")
            current = float(np.real(raw.get_trace(trace).get_wave(0))[0])
            if not math.isfinite(current) or current >= 0:
                pytest.fail(f"{raw_path}: {trace} = {current!r} is no current into r0")
            found[(model, length)] = -tables.RESISTOR_BIAS / current
    return found


def matches(value, kit):
    return abs(value / kit - 1) <= TOLERANCE


@pytest.fixture(scope="module")
def measured():
    return tables.passives(TABLES, CORNER)


# AGAINST THE KIT
@pytest.mark.parametrize("length", LENGTHS)
@pytest.mark.parametrize("model", MODELS)
def test_resistance_matches_the_kit(measured, kit_resistance, model, length):
    value, kit = measured.resistance(model, length), kit_resistance[(model, length)]
    assert matches(value, kit), f"{model} l = {length:g} um: tables {value:.2f} Ohm, ngspice {kit:.2f} Ohm"


@pytest.mark.parametrize("length", LENGTHS)
@pytest.mark.parametrize("model", MODELS)
def test_nominal_corner_matches_the_kit(measured, kit_resistance, model, length):
    value = tables.PassiveCorner(measured, "nominal", "nominal").resistance(model, length)
    kit = kit_resistance[(model, length)]
    assert matches(value, kit), f"{model} l = {length:g} um: nominal corner {value:.2f} Ohm, ngspice {kit:.2f} Ohm"


# THE END AGAINST THE TOLERANCE
@pytest.mark.parametrize("model", MODELS)
def test_flipped_end_lies_past_the_tolerance_at_1um(measured, kit_resistance, model):
    flipped = measured.sheet[model] * 1.0 - measured.end[model]
    assert not matches(flipped, kit_resistance[(model, 1.0)])
    assert abs(flipped / kit_resistance[(model, 1.0)] - 1) > 4 * TOLERANCE


@pytest.mark.parametrize("share, inside", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_just_inside_and_just_past_the_tolerance(share, inside):
    assert matches(3150.6 * (1 + share * TOLERANCE), 3150.6) == inside


# MISSING AND GARBLED RUNS
def test_run_without_a_resistor_fails(tmp_path):
    deck = "\n".join(["aresize one resistor short", f".lib {corners.library()} tt", ".temp 27",
                      f"Vr0_0 r0_0 0 {tables.RESISTOR_BIAS:g}", f"xr0_0 r0_0 0 0 {MODELS[0]} l=1",
                      ".save i(vr0_0)", ".op", ".end"]) + "\n"
    with pytest.raises(pytest.fail.Exception, match=r"no i\(vr0_1\)"):
        read_resistance(spice.run(deck, tmp_path, "short"))


def test_garbled_run_fails(tmp_path):
    raw = tmp_path / "garbled.raw"
    raw.write_bytes(b"Title: not a raw file\n" + bytes(200))
    with pytest.raises(pytest.fail.Exception, match=r"not a readable raw file|no i\(vr0_0\)"):
        read_resistance(raw)
