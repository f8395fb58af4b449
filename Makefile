PYTHON ?= python3
CONFIG := signoff/weaveedge.toml

.PHONY: test unit rtl signoff pulse sizing harmonic clean

test: unit rtl signoff

unit:
	$(PYTHON) -m pytest -q tests

rtl: build/rtl/dll_controller

build/rtl/dll_controller: rtl/dll_controller.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

signoff: rtl
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

pulse: rtl
	signoff sim $(CONFIG) chip --corner tt --samples 0
	$(PYTHON) scripts/plot_pulse.py build/signoff/weaveedge.sim.chip/spec/chip/tt doc/pulse_tt.png

sizing:
	sizing/run_tables.sh

harmonic: rtl
	scripts/run_deck.sh benches/harmonic_start.sp tt runs/harmonic

clean:
	rm -rf build runs
