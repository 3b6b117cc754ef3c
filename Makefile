PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all logic model wake mismatch unit signoff test plots clean crossings layout extracted

all: logic model

# LOGIC
build/logic/dtr_trim.vvp: rtl/dtr_trim.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $<

logic: build/logic/dtr_trim.vvp

# MODEL
build/model/dtr_model.osdi: model/dtr_model.va
	mkdir -p build/model
	openvaf $< -o $@

model: build/model/dtr_model.osdi

# MAIN JOB
wake: logic model
	@echo "wake: nominal wake-up and trim search at $(CORNER), no mismatch samples"
	signoff sim signoff/diptrimrail.toml wake --corner $(CORNER) --samples 0 --out build/wake

# MISMATCH
# Every bench that carries a row with samples, with the configuration's fixed seeds.
mismatch: logic model
	@echo "mismatch: wake and comparator with the configuration's mismatch samples at every corner"
	signoff sim signoff/diptrimrail.toml wake comparator -j 3 --out build/mismatch

# LAYOUT
# Magic draws the core with the kit's device generators. A script that stops early writes no GDS,
# so the old one is removed first and the new one must exist.
layout:
	rm -f build/layout/dtr_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dtr_core.tcl </dev/null
	test -s build/layout/dtr_core.gds

# EXTRACTION
# Magic's flat extraction holds every unit and finger as its own transistor, which makes the
# transient benches several times slower. Parallel equal transistors are merged into one instance
# with m and mult, which keeps each unit's mismatch, and every wiring capacitor is kept.
extracted: layout
	signoff extract signoff/dtr_core.toml
	$(PYTHON) scripts/merge_extracted.py build/extracted/dtr_core.spice build/extracted/dtr_core_merged.spice

# TESTS
unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: logic model extracted
	@echo "=== signoff/pending"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "=== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: unit signoff

clean:
	rm -rf build

# PLOTS
# Runs the two benches at tt into their own folders and draws doc/wake.png and doc/loadstep.png,
# then draws doc/dtr_core.png from the built layout with the Python that carries the klayout module.
plots: logic model layout
	signoff sim signoff/diptrimrail.toml wake --corner tt --samples 0 --out build/plots/wake
	signoff sim signoff/diptrimrail.toml loadstep --corner tt --out build/plots/loadstep
	$(PYTHON) scripts/plot_curves.py --wake build/plots/wake/spec/wake/tt/wake.dat \
		--loadstep build/plots/loadstep/spec/loadstep/tt/loadstep.dat
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/dtr_core.gds doc/dtr_core.png

# CROSSING POINTS
# Every bench once at each point of crossings/crossings.toml, then doc/crossings.md. The benches
# that hold dtr_core simulate its merged extraction, so the layout is drawn and extracted first.
crossings: logic model extracted
	$(PYTHON) scripts/crossings.py
