# Build of fbdac4

VENV ?= .venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
TEMPER = $(PYTHON) -m temper.cli
SIZING = design/fbdac4.sizing.json
# Parallel ngspice runs of each simulating target; empty takes every CPU the process may use
WORKERS ?=
WORKER_OPTION = $(if $(WORKERS),--workers $(WORKERS))

.PHONY: all size sized netlists layout check-layout characterise check-characterisation static dynamic transient compare-inl compare-cell compare-edges compare-sat compare-dynamic compare-sigma crossing vswon \
	sat-bench signoff promote test clean

all: size netlists layout check-layout signoff

# Size the cell by the procedure and write the sizing file and the area plot
size:
	$(TEMPER) size --plot doc/procedure/area.png

# Size the cell again into build/, for signoff's rebuilt check of the committed sizing file
sized:
	$(TEMPER) size --out build/design/fbdac4.sizing.json

# Build the views from the sizing file
netlists:
	$(TEMPER) netlist --sizing $(SIZING) --out build/cells

layout:
	$(TEMPER) layout --sizing $(SIZING) --script-dir build/layout --out build/gds

# Run the VSWON generator's DC figures at every corner
vswon:
	$(TEMPER) vswon $(WORKER_OPTION)

# Run signoff's sat bench on the netlist, header and folder that signoff hands it
sat-bench:
	$(PYTHON) -m temper.block.sat_bench

# Check rings, centroids and dummies of the drawn array
check-layout:
	$(TEMPER) check-layout build/gds/fbdac4_array.gds

# Extract the kit constants. The full run rewrites data/sg13g2_hv.json and its plots, and the
# check reruns one geometry.
characterise:
	$(TEMPER) characterise --sizing $(SIZING) $(WORKER_OPTION)

check-characterisation:
	$(TEMPER) characterise --check --sizing $(SIZING) $(WORKER_OPTION)

# Evaluate the static model of the design, and hold it against ngspice
static:
	$(TEMPER) static --json build/static/fbdac4.json

dynamic:
	$(TEMPER) dynamic

transient:
	$(TEMPER) transient --work build/transient $(WORKER_OPTION)

compare-inl:
	$(TEMPER) compare-inl --work build/compare/inl $(WORKER_OPTION)

compare-cell:
	$(TEMPER) compare-cell --work build/compare/cell $(WORKER_OPTION)

# Hold the procedure's window edges against a nominal sweep of the unit cell
compare-edges:
	$(TEMPER) compare-edges --work build/compare/edges $(WORKER_OPTION)

compare-sat:
	$(TEMPER) compare-sat --work build/compare/sat $(WORKER_OPTION)

compare-dynamic:
	$(TEMPER) compare-dynamic --work build/compare/dynamic $(WORKER_OPTION)

# Hold the model's sigma/I against the Monte Carlo of the last sign-off run
compare-sigma:
	$(TEMPER) compare-sigma --signoff build/signoff/fbdac4

# Rewrite the committed crossing calibration and its curve from a run of the comparison
crossing:
	$(TEMPER) compare-dynamic --work build/compare/dynamic --calibration data/crossing_calibration.json \
		--plot doc/dynamic-model/crossing.png $(WORKER_OPTION)

# Run the whole sign-off. Only a last line of SIGNOFF PASS counts as signed off.
signoff: netlists layout
	signoff run signoff/fbdac4.toml

# Copy built views over the committed ones
promote: netlists
	cp build/cells/*.spice cells/

test:
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf build
