PYTHON ?= python3
DESIGNS := designs/follower.toml designs/follower_gb.toml

.PHONY: all netlist rebuilt layout tables fit plots bench-tables size extract predict signoff test clean

all: netlist layout

netlist:
	$(PYTHON) -m aresize netlist $(DESIGNS)

# Netlists written apart for the [[rebuilt]] comparison with the committed ones
rebuilt:
	$(PYTHON) -m aresize netlist --out build/cells $(DESIGNS)

layout:
	$(PYTHON) -m aresize layout $(DESIGNS)

tables:
	$(PYTHON) -m aresize tables

fit:
	$(PYTHON) -m aresize fit

plots:
	$(PYTHON) -m aresize plots

bench-tables:
	$(PYTHON) -m aresize bench-tables

size:
	$(PYTHON) -m aresize size follower

extract:
	signoff extract signoff/follower.toml follower follower_gb

predict:
	$(PYTHON) -m aresize predict follower

signoff: rebuilt layout
	signoff run signoff/follower.toml

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
