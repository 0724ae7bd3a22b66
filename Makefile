PYTHON ?= python3
DESIGNS := designs/follower.toml designs/follower_gb.toml
NETLISTS := $(DESIGNS) designs/miller.toml designs/folded_cascode.toml
LAYOUTS := $(DESIGNS) designs/folded_cascode.toml

.PHONY: all netlist benches rebuilt layout tables fit plots bench-tables size extract predict views datasheet crossings junction check-centroid miller-study folded-cascode-study folded-cascode-crossings check-ring signoff signoff-miller signoff-folded-cascode test clean

all: netlist layout

netlist:
	$(PYTHON) -m aresize netlist $(NETLISTS)

benches:
	$(PYTHON) -m aresize benches follower
	$(PYTHON) -m aresize benches miller
	$(PYTHON) -m aresize benches folded_cascode

# Netlists, bench decks and views written apart for the [[rebuilt]] comparison with the committed ones
rebuilt: layout
	$(PYTHON) -m aresize netlist --out build/cells $(NETLISTS)
	$(PYTHON) -m aresize benches follower --out build/benches
	$(PYTHON) -m aresize benches miller --out build/benches
	$(PYTHON) -m aresize benches folded_cascode --out build/benches
	$(PYTHON) -m aresize views follower --cells build/cells --lef build/lef
	$(PYTHON) -m aresize views miller --cells build/cells
	$(PYTHON) -m aresize views folded_cascode --cells build/cells --lef build/lef

layout:
	$(PYTHON) -m aresize layout $(LAYOUTS)

tables:
	$(PYTHON) -m aresize tables
	touch build/tables/.built

# The tests read the tables of every corner, so they are built first where they are missing or older than their code
build/tables/.built: aresize/tables.py aresize/corners.py aresize/spice.py
	$(PYTHON) -m aresize tables
	touch $@

fit:
	$(PYTHON) -m aresize fit

plots:
	$(PYTHON) -m aresize plots

bench-tables:
	$(PYTHON) -m aresize bench-tables

size:
	$(PYTHON) -m aresize size follower
	$(PYTHON) -m aresize size miller
	$(PYTHON) -m aresize size folded_cascode

extract: layout
	signoff extract signoff/follower.toml follower follower_gb
	signoff extract signoff/folded_cascode.toml folded_cascode

predict: extract
	$(PYTHON) -m aresize predict follower
	$(PYTHON) -m aresize predict miller
	$(PYTHON) -m aresize predict folded_cascode

views: layout
	$(PYTHON) -m aresize views follower
	$(PYTHON) -m aresize views miller
	$(PYTHON) -m aresize views folded_cascode

# Each op-amp's loop plot comes from runs of its own at tt and at the corner of least phase margin in its sign-off,
# which the datasheet checks against that run
LOOP_PLOT_MILLER := build/loop_plot_miller/spec/loop
LOOP_PLOT_FOLDED_CASCODE := build/loop_plot_fc/spec/loop

datasheet: layout
	signoff sim signoff/miller.toml loop --schematic --corner tt,ff_hot_ll -j 2 --out build/loop_plot_miller
	$(PYTHON) -m aresize.loop_plot miller $(LOOP_PLOT_MILLER)/tt $(LOOP_PLOT_MILLER)/ff_hot_ll
	signoff sim signoff/folded_cascode.toml loop --corner tt,ff_hot_ll -j 2 --out build/loop_plot_fc
	$(PYTHON) -m aresize.loop_plot folded_cascode $(LOOP_PLOT_FOLDED_CASCODE)/tt $(LOOP_PLOT_FOLDED_CASCODE)/ff_hot_ll
	$(PYTHON) -m aresize datasheet follower
	$(PYTHON) -m aresize datasheet miller
	$(PYTHON) -m aresize datasheet folded_cascode

check-ring: layout
	$(PYTHON) -m aresize check-ring follower follower_gb

check-centroid: layout
	$(PYTHON) -m aresize check-centroid folded_cascode

# Outside CI: the corner crossings of the shortest bench
crossings:
	signoff sim benches/crossings/follower.toml op
	signoff sim benches/crossings/follower.toml ac

# Outside CI: the isolated p-well junction with the kit's diode model, on the extracted netlist
junction: extract
	$(PYTHON) -m aresize.junction

# Outside CI: the Miller op-amp's loop, step and input sweep at its crossings
miller-study:
	signoff sim benches/miller/study.toml loop --schematic
	signoff sim benches/miller/study.toml loop_warm --schematic
	signoff sim benches/miller/study.toml step --schematic
	signoff sim benches/miller/study.toml range --schematic

# Outside CI: the folded cascode's loop and input range at its crossings, the loop gain swept in inp from 1.2 V,
# and the start-up on both supply ramps. Two ngspice runs at a time, because the machine's cores are shared.
FOLDED_CASCODE_STUDY := benches/folded_cascode/study.toml
FOLDED_CASCODE_OUT := build/signoff/folded_cascode_study
FOLDED_CASCODE_INP := 1.2,1.25,1.3,1.35,1.4,1.45,1.5,1.55,1.6,1.65,1.7,1.75,1.8,1.85,1.9,1.95,2.0

folded-cascode-study:
	signoff sim $(FOLDED_CASCODE_STUDY) loop --schematic -j 2 --out $(FOLDED_CASCODE_OUT)/loop
	signoff sim $(FOLDED_CASCODE_STUDY) range --schematic -j 2 --out $(FOLDED_CASCODE_OUT)/range
	signoff sim $(FOLDED_CASCODE_STUDY) sweep --schematic -j 2 --corner sf_cold,ss_cold --at inp=$(FOLDED_CASCODE_INP) --out $(FOLDED_CASCODE_OUT)/sweep
	signoff sim $(FOLDED_CASCODE_STUDY) startup --schematic -j 2 --out $(FOLDED_CASCODE_OUT)/startup

# Outside CI: the study's loop crossings and the start-up at sf -40 C again, on the netlist that signoff extracts
# with wire resistance from the drawn cell
FOLDED_CASCODE_CROSSINGS_OUT := build/signoff/fc_cross

folded-cascode-crossings: layout
	signoff sim $(FOLDED_CASCODE_STUDY) loop -j 2 --out $(FOLDED_CASCODE_CROSSINGS_OUT)_loop
	signoff sim $(FOLDED_CASCODE_STUDY) startup -j 2 --corner sf_cold --out $(FOLDED_CASCODE_CROSSINGS_OUT)_startup

# The predict faults read the tables and the extracted netlists, so both come first
signoff: tables layout rebuilt extract
	signoff run signoff/follower.toml

# Schematic level, against stretch rows held by goals
signoff-miller: rebuilt
	signoff run signoff/miller.toml

# On the rc extraction of the drawn cell; the predict faults read build/extracted, so it is extracted first
signoff-folded-cascode: rebuilt extract
	signoff run signoff/folded_cascode.toml

test: build/tables/.built
	$(PYTHON) -m pytest -q -rx

clean:
	rm -rf build
