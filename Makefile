PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all logic model wake mismatch pair unit signoff test plots clean crossings layout extracted flow datasheet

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
wake: logic model extracted
	@echo "wake: nominal wake-up and trim search at $(CORNER), no mismatch samples"
	signoff sim signoff/diptrimrail.toml wake --corner $(CORNER) --samples 0 --out build/wake

# MISMATCH
# Every bench that carries a row with samples, with the configuration's fixed seeds.
mismatch: logic model extracted
	@echo "mismatch: wake and comparator with the configuration's mismatch samples at every corner"
	signoff sim signoff/diptrimrail.toml wake comparator -j 3 --out build/mismatch

# PAIR OPERATING POINT
# gm/Id and inversion of the input pair at 0.1 and 10 mA. Device parameters are read by name,
# so the core is simulated from its schematic.
PAIR_CORNERS := tt,slow,fast,fs_3v135_m40c,ss_3v135_m40c_rclow

pair: model
	signoff sim signoff/diptrimrail.toml pair --schematic --corner $(PAIR_CORNERS) -j 5 --out build/pair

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
# Runs the two benches at tt into their own folders, the load step at code 32 alone, and draws
# doc/wake.png and doc/loadstep.png, then draws doc/dtr_core.png from the built layout with the
# Python that carries the klayout module.
plots: logic model extracted
	signoff sim signoff/diptrimrail.toml wake --corner tt --samples 0 --out build/plots/wake
	signoff sim signoff/diptrimrail.toml loadstep --corner tt --at code=32 --out build/plots/loadstep
	$(PYTHON) scripts/plot_curves.py --wake build/plots/wake/spec/wake/tt/wake.dat \
		--loadstep build/plots/loadstep/spec/loadstep/tt_code_32.0/loadstep.dat
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/dtr_core.gds doc/dtr_core.png

# CROSSING POINTS
# Every bench once at each point of crossings/crossings.toml, then doc/crossings.md. The benches
# that hold dtr_core simulate its merged extraction, so the layout is drawn and extracted first.
crossings: logic model extracted
	$(PYTHON) scripts/crossings.py

# STOCK FLOW
flow:
	$(PYTHON) flow/run.py

# DATASHEET
# Curves from runs at tt in build/datasheet, the load step at code 32, and tables from the last
# whole sign-off run, which the datasheet names by the date of its values file.
SIGNOFF_VALUES := build/signoff/diptrimrail/spec/values.csv
SHEET_RUN ?= sign-off run of $(shell date -r $(SIGNOFF_VALUES) '+%-d %B %Y' 2>/dev/null)
CURVES_RUN ?= datasheet runs at tt of $(shell date '+%-d %B %Y')
SHEET_OUT ?= build/datasheet
DOC ?= doc

datasheet: logic model extracted
	test -s $(SIGNOFF_VALUES)
	signoff sim signoff/diptrimrail.toml wake --corner tt --samples 0 -j 2 --out $(SHEET_OUT)/wake
	signoff sim signoff/diptrimrail.toml loadstep --corner tt --at code=32 -j 2 --out $(SHEET_OUT)/loadstep
	signoff sim signoff/diptrimrail.toml activity --corner tt --at iload=1m -j 2 --out $(SHEET_OUT)/activity
	signoff sim signoff/diptrimrail.toml psrr --corner tt -j 2 --out $(SHEET_OUT)/psrr
	signoff sim signoff/diptrimrail.toml model --corner tt -j 2 --out $(SHEET_OUT)/model
	signoff sim signoff/diptrimrail.toml stability --corner tt --at iload=0.1m,0.2m,0.5m,1m,2m,5m,10m \
		-j 2 --out $(SHEET_OUT)/stability
	$(PYTHON) scripts/plot_curves.py --out $(DOC) \
		--wake $(SHEET_OUT)/wake/spec/wake/tt/wake.dat \
		--loadstep $(SHEET_OUT)/loadstep/spec/loadstep/tt_code_32.0/loadstep.dat
	$(PYTHON) scripts/plot_datasheet.py --out $(DOC) \
		--activity $(SHEET_OUT)/activity/spec/activity/tt_iload_1m/activity.dat \
		--psrr $(SHEET_OUT)/psrr/spec/psrr/tt/psrr.dat \
		--stability $(SHEET_OUT)/stability/spec \
		--loadreg $(SHEET_OUT)/model/spec/model/tt/loadreg.csv \
		--trim $(SHEET_OUT)/model/spec/model/tt/trim.csv \
		--burst $(SHEET_OUT)/model/spec/model/tt/burst.csv
	$(PYTHON) scripts/datasheet.py $(SIGNOFF_VALUES) --out $(DOC)/datasheet.md \
		--run-name "$(SHEET_RUN)" --curves-run "$(CURVES_RUN)"
