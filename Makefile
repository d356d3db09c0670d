.PHONY: rtl test calibrate layout extracted crossings clean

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

# not run by CI: the corners outside the specification, recorded in doc/crossings.rst
crossings: rtl extracted
	-signoff run signoff/crossings/abord_crossings.toml
	for corner in ff_low_hot ss_bcs_cold ff_wcs_hot; do \
	  signoff sim signoff/crossings/abord_crossings.toml clkd --corner $$corner || exit 1; done

clean:
	rm -rf build
