# HALEC build and checks
PYTHON ?= python3
YOSYS ?= yosys
SIGNOFF ?= signoff
CONFIG := signoff/halec.toml

.PHONY: all deps gmid seq build test signoff pending check demo clean

all: build

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest matplotlib

# gm/ID tables from ngspice sweeps of the kit's devices
gmid: build/gmid/gmid_tt.csv

build/gmid/gmid_tt.csv: sizing/gmid_sweep.py
	$(PYTHON) sizing/gmid_sweep.py --out build/gmid

# sequencer: RTL to the kit's cells to a SPICE subcircuit
seq: build/spice/halec_seq.spice

build/seq/halec_seq.json: rtl/halec_seq.sv synth/halec_seq.tcl
	mkdir -p build/seq
	$(YOSYS) -q -l build/seq/yosys.log -c synth/halec_seq.tcl

build/spice/halec_seq.spice: build/seq/halec_seq.json scripts/seq_to_spice.py
	$(PYTHON) scripts/seq_to_spice.py $< -o $@

build: gmid seq

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# CI: build from source, sign off, list what is open, then the unit tests
check: build
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

# the whole macro waking up and amplifying at typical, with a plot
demo: build
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	$(PYTHON) scripts/plot_function.py build/signoff/halec.sim.function/spec/function/tt doc/function_tt.png

clean:
	rm -rf build

# offset and CMRR over 100 mismatch seeds, outside CI: hundreds of CPU-minutes
SEEDS ?= 100
JOBS ?= 2
.PHONY: offset100
offset100: doc/offset_100seeds.md

doc/offset_100seeds.md: scripts/offset_table.py build/gmid/gmid_tt.csv build/spice/halec_seq.spice
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) mismatch --corner tt --samples $(SEEDS)
	$(PYTHON) scripts/offset_table.py build/signoff/halec.sim.mismatch/spec/mismatch -o $@ \
		--command "signoff sim $(CONFIG) mismatch --corner tt --samples $(SEEDS)"
