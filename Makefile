PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all logic wake mismatch unit signoff test plots clean

all: logic

# LOGIC
build/logic/dtr_trim.vvp: rtl/dtr_trim.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $<

logic: build/logic/dtr_trim.vvp

# MAIN JOB
wake: logic
	@echo "wake: nominal wake-up and trim search at $(CORNER), no mismatch samples"
	signoff sim signoff/diptrimrail.toml wake --corner $(CORNER) --samples 0 --out build/wake

# MISMATCH
# Every bench that carries a row with samples, with the configuration's fixed seeds.
mismatch: logic
	@echo "mismatch: wake and comparator with the configuration's mismatch samples at every corner"
	signoff sim signoff/diptrimrail.toml wake comparator -j 3 --out build/mismatch

# TESTS
unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: logic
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
# Runs the two benches at tt into their own folders and draws doc/wake.png and doc/loadstep.png.
plots: logic
	signoff sim signoff/diptrimrail.toml wake --corner tt --samples 0 --out build/plots/wake
	signoff sim signoff/diptrimrail.toml loadstep --corner tt --out build/plots/loadstep
	$(PYTHON) scripts/plot_curves.py --wake build/plots/wake/spec/wake/tt/wake.dat \
		--loadstep build/plots/loadstep/spec/loadstep/tt/loadstep.dat
