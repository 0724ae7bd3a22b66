import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from aresize import design as design_file
from aresize.blocks import folded_cascode, follower, miller
from aresize.layout import cells
from aresize.views.lef import LefError, write_lef
from aresize.views.symbol import SymbolError, subckt_ports, write_symbol
from conftest import ROOT

CELLS = ["follower", "follower_gb"]
DIRECTIONS = {"in": "INPUT", "bn": "INPUT", "out": "OUTPUT", "vdd": "INOUT", "vss": "INOUT"}
PIN_DIRECTIONS = {port: entry[:2] for port, entry in follower.PORTS.items()}
TESTBENCH_NETS = {"in": "vin", "out": "vout", "bn": "vbn", "vdd": "vdd", "vss": "GND"}  # as labelled in tb_follower.sch


def parse_lef(text):
    """SIZE, and {pin: (direction, [(layer, rect)])} of the one macro in a LEF."""
    size = tuple(float(value) for value in re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M).groups())
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\n", text, re.M | re.S):
        direction = re.search(r"DIRECTION (\w+)", body).group(1)
        rects, layer = [], None
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                rects.append((layer, tuple(float(value) for value in words[1:5])))
        pins[name] = (direction, rects)
    return size, pins


@pytest.fixture(scope="module", params=CELLS)
def drawn(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    design = design_file.load(ROOT / "designs" / f"{request.param}.toml")
    gds = cells.write(design, folder, follower.draw)
    lef = write_lef(gds, design.cell, design.ports, PIN_DIRECTIONS, folder / f"{design.cell}.lef")
    return design, gds, lef.read_text()


# LEF
def test_lef_size_is_the_layout_bounding_box(drawn):
    design, gds, text = drawn
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.cell(design.cell).dbbox()
    size, _ = parse_lef(text)
    assert size == pytest.approx((box.width(), box.height()), abs=1e-6)
    origin = re.search(r"ORIGIN (\S+) (\S+) ;", text).groups()
    assert tuple(float(value) for value in origin) == pytest.approx((-box.left, -box.bottom), abs=1e-6)


def test_every_port_is_a_pin_with_its_direction(drawn):
    design, _, text = drawn
    _, pins = parse_lef(text)
    assert list(pins) == list(design.ports)
    directions = {name: direction for name, (direction, _) in pins.items()}
    assert directions == {port: DIRECTIONS[port] for port in design.ports}
    assert "USE POWER" in text and "USE GROUND" in text


def test_every_pin_has_metal(drawn):
    _, _, text = drawn
    _, pins = parse_lef(text)
    for name, (_, rects) in pins.items():
        assert any(layer in ("met1", "met2") for layer, _ in rects), f"PIN {name} has no met1 or met2 rectangle"


def test_missing_layout_fails(tmp_path):
    with pytest.raises(LefError, match="no such layout"):
        write_lef(tmp_path / "follower.gds", "follower", list(DIRECTIONS), PIN_DIRECTIONS,
                  tmp_path / "follower.lef")


def test_garbled_layout_fails(drawn, tmp_path):
    design, gds, _ = drawn
    garbled = tmp_path / gds.name
    garbled.write_bytes(gds.read_bytes()[: gds.stat().st_size // 2])
    with pytest.raises(LefError, match="not a readable layout"):
        write_lef(garbled, design.cell, design.ports, PIN_DIRECTIONS, tmp_path / "garbled.lef")
    assert not (tmp_path / "garbled.lef").exists()


# SYMBOL
def test_committed_symbols_are_rebuilt_exactly(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    for cell in CELLS:
        built = write_symbol(Path("cells") / f"{cell}.spice", cell, PIN_DIRECTIONS, tmp_path / f"{cell}.sym")
        assert built.read_text() == (ROOT / "cells" / f"{cell}.sym").read_text(), f"cells/{cell}.sym is stale"


def test_symbol_needs_its_netlist(tmp_path):
    with pytest.raises(SymbolError, match="no such netlist"):
        write_symbol(tmp_path / "follower.spice", "follower", PIN_DIRECTIONS, tmp_path / "follower.sym")
    with pytest.raises(SymbolError, match="no .subckt follower_x"):
        write_symbol(ROOT / "cells" / "follower.spice", "follower_x", PIN_DIRECTIONS,
                     tmp_path / "follower_x.sym")


@pytest.mark.parametrize("cell, nets", [
    ("follower", TESTBENCH_NETS),
    ("miller", {"inp": "vinp", "inn": "vfb", "bp": "vbp", "out": "vout", "vdd": "vdd", "vss": "GND"}),
    ("folded_cascode", {"inp": "vinp", "inn": "vfb", "bp": "vbp", "out": "vout", "vdd": "vdd", "vss": "GND"}),
])
def test_testbench_netlists_with_the_subckt_port_order(tmp_path, cell, nets):
    assert shutil.which("xschem"), "xschem is not on PATH"

    # EMPTY HOME AS IN CI
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    rcfile = tmp_path / "xschemrc"
    rcfile.write_text(f"set XSCHEM_LIBRARY_PATH ${{XSCHEM_SHAREDIR}}/xschem_library/devices:{ROOT / 'cells'}\n")
    out = tmp_path / "netlist"
    out.mkdir()
    command = ["xschem", "--rcfile", str(rcfile), "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory",
               "-o", str(out), str(ROOT / "tests" / "cases" / f"tb_{cell}.sch")]
    result = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path,
                            env=os.environ | {"HOME": str(home)})

    netlist = out / f"tb_{cell}.spice"
    assert netlist.is_file(), f"xschem wrote no netlist (exit {result.returncode}):\n{result.stdout}{result.stderr}"
    instances = [line.split() for line in netlist.read_text().splitlines() if line.lower().startswith("x1 ")]
    assert len(instances) == 1, netlist.read_text()
    words = instances[0]
    assert words[-1] == cell
    assert words[1:-1] == [nets[port] for port in subckt_ports(ROOT / "cells" / f"{cell}.spice", cell)]


@pytest.mark.parametrize("block", [miller, folded_cascode], ids=lambda block: block.NAME)
def test_committed_opamp_symbol_is_rebuilt_exactly(tmp_path, monkeypatch, block):
    monkeypatch.chdir(ROOT)
    directions = {port: entry[:2] for port, entry in block.PORTS.items()}
    cell = block.NAME
    built = write_symbol(Path("cells") / f"{cell}.spice", cell, directions, tmp_path / f"{cell}.sym")
    assert built.read_text() == (ROOT / "cells" / f"{cell}.sym").read_text(), f"cells/{cell}.sym is stale"
