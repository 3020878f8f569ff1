PYTHON ?= python3
CONFIG := signoff/lna.toml

.PHONY: all rtl gmid test function signoff clean

all: rtl gmid

rtl: build/cal_fsm.vvp

build/cal_fsm.vvp: rtl/cal_fsm_cosim.sv rtl/cal_fsm.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/cal_fsm_cosim.sv rtl/cal_fsm.sv

gmid:
	$(PYTHON) tools/gmid.py build/gmid --corner tt

test: rtl
	$(PYTHON) -m pytest -q tests

function: rtl
	signoff sim $(CONFIG) function --corner tt

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build spec
