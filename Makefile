PYTHON ?= python3
DESIGNS := designs/follower.toml designs/follower_gb.toml

.PHONY: all netlist rebuilt layout signoff test clean

all: netlist layout

netlist:
	$(PYTHON) -m aresize netlist $(DESIGNS)

# Netlists written apart for the [[rebuilt]] comparison with the committed ones
rebuilt:
	$(PYTHON) -m aresize netlist --out build/cells $(DESIGNS)

layout:
	$(PYTHON) -m aresize layout $(DESIGNS)

signoff: rebuilt layout
	signoff run signoff/follower.toml

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
