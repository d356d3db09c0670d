.PHONY: rtl test calibrate layout clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_EXE ?= python3

rtl: build/abord_seq.vvp

build/abord_seq.vvp: rtl/abord_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

test: rtl layout
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

calibrate: rtl
	signoff sim signoff/abord.toml calibrate --corner tt

layout:
	$(PYTHON_EXE) layout/abord_core.py

clean:
	rm -rf build
