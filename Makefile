PYTHON ?= python3
CONFIG := signoff/weaveedge.toml
# four parallel runs: with eight at once a taps run took 248 s of cpu against 175 s with three at once
JOBS ?= 4

.PHONY: test unit rtl layout signoff pulse pulse-mismatch lock-hold sizing harmonic crossings controller-power datasheet clean

test: unit rtl signoff

unit:
	$(PYTHON) -m pytest -q tests

rtl: build/rtl/dll_controller

build/rtl/dll_controller: rtl/dll_controller.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

layout: build/layout/edge_combiner.gds

build/layout/edge_combiner.gds: layout/edge_combiner.py
	$(PYTHON) layout/edge_combiner.py

signoff: rtl layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run -j $(JOBS) signoff/edge_combiner.toml
	signoff run -j $(JOBS) $(CONFIG)

pulse: rtl layout
	signoff sim $(CONFIG) chip --corner tt --samples 0
	$(PYTHON) scripts/plot_pulse.py build/signoff/weaveedge.sim.chip/spec/chip/tt doc/pulse_tt.png

# the chip bench at typical in 24 mismatch samples, too long for CI
pulse-mismatch: rtl layout
	signoff run -j $(JOBS) sweeps/pulse_mismatch.toml

# the lock output over 200 cycles at the four corners, too long for CI
lock-hold: rtl layout
	signoff run -j $(JOBS) sweeps/lock_hold.toml

sizing:
	sizing/run_tables.sh

harmonic: rtl
	scripts/run_deck.sh benches/harmonic_start.sp tt runs/harmonic

crossings: rtl
	$(PYTHON) scripts/crossings.py

controller-power:
	$(PYTHON) scripts/flow.py --record

datasheet:
	$(PYTHON) scripts/block_areas.py doc/block_areas.rst
	$(PYTHON) scripts/datasheet.py build/signoff doc

clean:
	rm -rf build runs
