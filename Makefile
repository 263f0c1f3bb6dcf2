# HALEC build and checks
PYTHON ?= python3
YOSYS ?= yosys
SIGNOFF ?= signoff
CONFIG := signoff/halec.toml
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
export PDK_ROOT ?= /opt/pdk

.PHONY: all deps gmid seq layout merged build test signoff pending check demo plots crossings clean \
	logic flow model model-params records static_plots offset_plot datasheet views integration servo

all: build

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest matplotlib gdstk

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

# the same netlist placed and routed by the stock OpenROAD flow, in build/ so that copies of the project never share
# a run folder
export FLOW_HOME ?= /opt/orfs/flow
SEQ_LAYOUT_WORK ?= $(CURDIR)/build/seq/flow
FLOW_FILES := $(addprefix flow/,config.mk halec_seq.sdc dont_touch.tcl halec_seq_pins.tcl corner_slack.tcl run_flow.py)

layout: build/gds/halec_seq.gds

build/gds/halec_seq.gds: build/seq/halec_seq.json $(FLOW_FILES)
	$(PYTHON) flow/run_flow.py --work $(SEQ_LAYOUT_WORK) --gds $@

# drawn cells of the core: device cells from Magic's generators, wiring by gdstk
LAYOUT_DEVICES := layout/devices.py
layout: build/gds/halec_caps.gds build/gds/halec_chop_in.gds build/gds/halec_chop_fb.gds

build/gds/halec_caps.gds: layout/halec_caps.py $(LAYOUT_DEVICES)
	$(PYTHON) layout/halec_caps.py -o $@

build/gds/halec_chop_in.gds: layout/halec_chop.py $(LAYOUT_DEVICES)
	$(PYTHON) layout/halec_chop.py halec_chop_in -o $@

build/gds/halec_chop_fb.gds: layout/halec_chop.py $(LAYOUT_DEVICES)
	$(PYTHON) layout/halec_chop.py halec_chop_fb -o $@

# plan view of the capacitor array for the documentation
doc/halec_caps.png: build/gds/halec_caps.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py --caps $< $@

doc/halec_core.png: build/gds/halec_core.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py --instances --width 9 $< $@

# extraction of each drawn cell, its parallel fingers merged for the benches
DRAWN := halec_caps halec_chop_in halec_chop_fb halec_pseudores halec_stage1 halec_stage2 halec_cmfb \
	halec_bias halec_deglitch halec_clkgen
merged: $(patsubst %,build/merged/%.spice,$(DRAWN))

build/merged/%.spice: build/gds/%.gds spice/%.spice scripts/merge_fingers.py signoff/halec_core.toml
	$(SIGNOFF) extract signoff/halec_core.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice --schematic spice/$*.spice -o $@

# The clock generator's and the sequencer's extractions hold the kit cells' own transistors, which their
# schematics do not name, so only their parallel fingers are merged.
KIT_CELL_USERS := build/merged/halec_clkgen.spice build/merged/halec_seq.spice
merged: $(KIT_CELL_USERS)

build/merged/halec_clkgen.spice: spice/halec_clkgen.spice
build/merged/halec_seq.spice: build/spice/halec_seq.spice

$(KIT_CELL_USERS): build/merged/%.spice: build/gds/%.gds scripts/merge_fingers.py signoff/halec_core.toml
	$(SIGNOFF) extract signoff/halec_core.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice --parallel -o $@

build: gmid seq layout merged views

# drawn blocks of the OTA: rows of devices joined by channels and spines
layout: build/gds/halec_stage1.gds build/gds/halec_stage2.gds build/gds/halec_cmfb.gds

build/gds/halec_stage1.gds: layout/halec_stage1.py layout/ota_floor.py $(LAYOUT_DEVICES)
	cd layout && $(PYTHON) halec_stage1.py -o ../$@

build/gds/halec_stage2.gds: layout/halec_stage2.py $(LAYOUT_DEVICES)
	cd layout && $(PYTHON) halec_stage2.py -o ../$@

build/gds/halec_cmfb.gds: layout/halec_cmfb.py $(LAYOUT_DEVICES)
	cd layout && $(PYTHON) halec_cmfb.py -o ../$@

layout: build/gds/halec_pseudores.gds

build/gds/halec_pseudores.gds: layout/halec_pseudores.py layout/ota_floor.py $(LAYOUT_DEVICES)
	cd layout && $(PYTHON) halec_pseudores.py -o ../$@

# blocks beside the core: bias, en filter and clock generator
FLOOR := layout/ota_floor.py layout/floor_parts.py
layout: build/gds/halec_bias.gds build/gds/halec_deglitch.gds build/gds/halec_clkgen.gds

build/gds/halec_bias.gds: layout/halec_bias.py $(FLOOR) $(LAYOUT_DEVICES)
	cd layout && $(PYTHON) halec_bias.py -o ../$@

build/gds/halec_deglitch.gds: layout/halec_deglitch.py $(FLOOR) $(LAYOUT_DEVICES)
	cd layout && $(PYTHON) halec_deglitch.py -o ../$@

build/gds/halec_clkgen.gds: layout/halec_clkgen.py $(LAYOUT_DEVICES)
	cd layout && $(PYTHON) halec_clkgen.py -o ../$@

# the assembled core: every leaf as an instance, wired by hand
CORE_LEAVES := $(addprefix build/gds/,halec_caps.gds halec_chop_in.gds halec_chop_fb.gds halec_pseudores.gds \
	halec_stage1.gds halec_stage2.gds halec_cmfb.gds)

layout: build/gds/halec_core.gds

build/gds/halec_core.gds: layout/halec_core.py $(LAYOUT_DEVICES) $(CORE_LEAVES)
	cd layout && $(PYTHON) halec_core.py -o ../$@

# the macro: the core, the bias, the en filter, the routed sequencer and the clock generator as instances, with
# rings, straps and pins
MACRO_BLOCKS := $(addprefix build/gds/,halec_core.gds halec_seq.gds halec_bias.gds halec_clkgen.gds halec_deglitch.gds)

layout: build/gds/halec.gds

build/gds/halec.gds: layout/halec.py $(LAYOUT_DEVICES) spice/halec.spice build/spice/halec_seq.spice $(MACRO_BLOCKS)
	cd layout && $(PYTHON) halec.py -o ../$@

doc/halec.png: build/gds/halec.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py --instances --width 12 $< $@

# the macro's LEF abstract and blackbox Verilog for the integrator, generated into build/; the antenna areas come
# from the flat extraction
views: build/lef/halec.lef build/verilog/halec.v

build/extracted/halec.spice: build/gds/halec.gds spice/halec.spice signoff/halec_core.toml
	$(SIGNOFF) extract signoff/halec_core.toml halec

build/lef/halec.lef: build/gds/halec.gds build/extracted/halec.spice scripts/halec_views.py spice/halec.spice
	$(PYTHON) scripts/halec_views.py $< --extracted build/extracted/halec.spice --lef $@ \
		--verilog build/verilog/halec.v

build/verilog/halec.v: build/lef/halec.lef

# an integrator's check, outside CI: a small top placed and routed with halec as a hard macro, run outside the
# repository
INTEGRATION_WORK ?= $(or $(TMPDIR),/tmp)/halec_integration

integration: views
	$(PYTHON) tests/integration/run_integration.py --work $(INTEGRATION_WORK)

test:
	$(PYTHON) -m pytest -q tests

# sequencer: reset test and self-checking bench in Icarus, and the DC servo control's bench
logic:
	$(PYTHON) benches/logic.py --work build/logic

# DC servo control: synthesis of the module alone, a check outside CI until the block joins the macro
servo: build/servo/halec_servo_ctl.stat

build/servo/halec_servo_ctl.stat: rtl/halec_servo_ctl.sv synth/halec_servo_ctl.tcl
	mkdir -p build/servo
	$(YOSYS) -q -l build/servo/yosys.log -c synth/halec_servo_ctl.tcl

# sequencer through the stock OpenROAD flow, run outside the repository
FLOW_WORK ?= $(or $(TMPDIR),/tmp)/halec_flow

flow:
	$(PYTHON) flow/run_flow.py --work $(FLOW_WORK)

signoff: build
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# CI: install, build from source, sign off every configuration, list what is open, then the unit tests
check: deps build
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

# the whole macro waking up and amplifying at typical, with a plot in build/
demo: build
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	$(PYTHON) scripts/plot_function.py build/signoff/halec.sim.function/spec/function/tt build/function_tt.png
	@echo "plot: build/function_tt.png"

# the real-number model alone, on the committed parameters of tt
model:
	$(PYTHON) benches/model.py --alone model/params_tt.txt build/model

# the model's parameters at tt from the model bench's block runs, into model/params_tt.txt
model-params: merged
	$(SIGNOFF) sim $(CONFIG) model --corner tt
	cp build/signoff/halec.sim.model/spec/model/tt/halec_params.txt model/params_tt.txt

# the committed plots, from the demo run, the drawn cells, the static sweep and the mismatch run
plots: demo doc/halec_caps.png doc/halec.png static_plots offset_plot
	cp build/function_tt.png doc/function_tt.png

# gain and input noise of the static core at tt, outside CI: its own configuration on signoff/halec.toml's cells
STATIC_RUN := build/signoff/halec_plots.sim.static_sweep/spec/static_sweep/tt
static_plots: build
	$(SIGNOFF) sim benches/plots/halec_plots.toml static_sweep --corner tt
	$(PYTHON) scripts/plot_static.py $(STATIC_RUN) doc/static_gain.png doc/input_noise.png --caption \
		"signoff sim benches/plots/halec_plots.toml static_sweep --corner tt: every block extracted"

# offset histogram of the mismatch run that make offset100 leaves in build/
MISMATCH_RUN ?= build/signoff/halec.sim.mismatch/spec/mismatch
MISMATCH_CAPTION ?= signoff sim $(CONFIG) mismatch --corner tt --samples $(SEEDS): every block extracted
offset_plot:
	@test -d $(MISMATCH_RUN) || { echo "no mismatch run in $(MISMATCH_RUN): run make offset100 first"; exit 1; }
	$(PYTHON) scripts/plot_offset.py $(MISMATCH_RUN) doc/offset_histogram.png --caption "$(MISMATCH_CAPTION)"

# ECG-like records through the real-number model, outside CI: about 3 CPU-minutes a 12 s record
MODEL_PARAMS ?= model/params_tt.txt
SERVO_PARAMS ?= model/servo_params_tt.txt
RECORDS := $(addprefix tests/cases/,ecg_resting.csv ecg_exercise.csv ecg_reversed.csv ecg_short.csv ecg_servo.csv)
records:
	$(PYTHON) scripts/run_records.py $(RECORDS) --params $(MODEL_PARAMS) --servo $(SERVO_PARAMS) \
		--report doc/ecg_records.md --plot doc/ecg_record.png \
		--command "make records MODEL_PARAMS=$(MODEL_PARAMS) SERVO_PARAMS=$(SERVO_PARAMS)"

# each block's shortest bench at the crossing corners X1 to X6, outside CI; failures are recorded too
crossings: build
	$(PYTHON) scripts/crossings.py --out doc/crossings.md

clean:
	rm -rf build

# offset and CMRR over 100 mismatch seeds, outside CI: hundreds of CPU-minutes
SEEDS ?= 100
JOBS ?= 2
.PHONY: offset100
offset100: doc/offset_100seeds.md

# the mismatch bench simulates the extraction of every block that build makes
doc/offset_100seeds.md: scripts/offset_table.py | build
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) mismatch --corner tt --samples $(SEEDS)
	$(PYTHON) scripts/offset_table.py build/signoff/halec.sim.mismatch/spec/mismatch -o $@ \
		--command "signoff sim $(CONFIG) mismatch --corner tt --samples $(SEEDS)"

# the datasheet from a named CI run's figures, the model's rows and the records, for example
# make datasheet RUN="CI run of commit 78da6fc" VALUES=/path/to/clone/build/signoff/halec/spec/values.csv
VALUES ?= build/signoff/halec/spec/values.csv
DATASHEET_FLAGS ?= --records doc/ecg_records.md --offsets doc/offset_100seeds.md
datasheet:
	@test -n "$(RUN)" || { echo "name the run: make datasheet RUN=\"CI run of commit ...\""; exit 1; }
	$(PYTHON) scripts/datasheet.py "$(RUN)" $(VALUES) $(DATASHEET_FLAGS) -o doc/datasheet.md

# what the wiring between the macro's blocks moves: the whole-macro benches on the flat extraction, outside CI
build/wiring/halec_flat.spice: build/extracted/halec.spice scripts/merge_fingers.py
	mkdir -p build/wiring
	$(PYTHON) scripts/merge_fingers.py build/extracted/halec.spice --parallel -o $@

.PHONY: wiring
wiring: build build/wiring/halec_flat.spice
	$(PYTHON) scripts/wiring.py --out doc/wiring.md
