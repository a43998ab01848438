# fbdac4 and temper: build, sign-off and tests

VENV ?= .venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
TEMPER = $(PYTHON) -m temper.cli
SIZING = design/fbdac4.sizing.json

.PHONY: all netlists layout check-layout characterise check-characterisation signoff promote test clean

all: netlists layout check-layout signoff

# Views built from the sizing file
netlists:
	$(TEMPER) netlist --sizing $(SIZING) --out build/cells

layout:
	$(TEMPER) layout --sizing $(SIZING) --out build/layout

# Own check of rings, centroids and dummies
check-layout:
	$(TEMPER) check-layout build/gds/fbdac4_array.gds

# Kit constants: the full run rewrites data/sg13g2_hv.json and its plots; the check reruns one geometry
characterise:
	$(TEMPER) characterise --sizing $(SIZING)

check-characterisation:
	$(TEMPER) characterise --check --sizing $(SIZING)

# Whole sign-off; only SIGNOFF PASS, its last line, is signed off
signoff: netlists layout
	signoff run signoff/fbdac4.toml

# Copy built views over the committed ones
promote: netlists
	cp build/cells/*.spice cells/

test:
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf build
