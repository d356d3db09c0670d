.PHONY: rtl test calibrate layout extracted fingers crossings spread temperature plots clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_EXE ?= python3

rtl: build/abord_seq.vvp

build/abord_seq.vvp: rtl/abord_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

test: rtl extracted
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

calibrate: rtl extracted
	signoff sim signoff/abord.toml calibrate --corner tt

layout:
	$(PYTHON_EXE) layout/abord_core.py

extracted: layout
	signoff extract signoff/abord_core.toml abord_core
	python3 layout/merge_fingers.py build/extracted/abord_core.spice > build/abord_core_merged.spice

# not run by CI: the merged core against the extracted core, nominal and over mismatch
fingers: extracted
	signoff sim signoff/abord.toml fingers --corner ss_cold --at lsb_ua=2 --at vdd=1.08 --out build/fingers

# not run by CI: the corners outside the specification, recorded in doc/crossings.rst
crossings: rtl extracted
	-signoff run signoff/crossings/abord_crossings.toml
	for corner in ff_low_hot ss_bcs_cold ff_wcs_hot; do \
	  signoff sim signoff/crossings/abord_crossings.toml clkd --corner $$corner || exit 1; done

# not run by CI: whole-DAC mismatch runs against the model's spread at the same points
spread: rtl extracted
	signoff sim signoff/abord.toml calibrate --corner ss_cold --samples 8 --at lsb_ua=2 --out build/spread/calibrate_ss_cold_2u
	signoff sim signoff/abord.toml calibrate --corner ff_hot --samples 8 --at lsb_ua=0.5 --out build/spread/calibrate_ff_hot_05u
	signoff sim signoff/abord.toml model --corner ss_cold --at lsb_ua=2 --at vdd=1.08 --out build/spread/model_ss_cold_2u
	signoff sim signoff/abord.toml model --corner ff_hot --at lsb_ua=0.5 --at vdd=1.32 --out build/spread/model_ff_hot_05u
	python3 model/spread.py build/spread

# not run by CI: codes found at one end of the temperature range applied at the other
temperature: rtl extracted
	signoff sim signoff/abord.toml temperature --corner tt --at lsb_ua=0.5,2

# not run by CI: the datasheet curves in doc/, from their own runs under build/plots
plots: rtl extracted
	python3 doc/plots.py all

clean:
	rm -rf build
