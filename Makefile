PYTHON ?= python3
CONFIG := signoff/lna.toml
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PDK_ROOT=$(PDK_ROOT) klayout -zz
BLOCKS := $(basename $(notdir $(filter-out layout/common.py,$(wildcard layout/*.py))))

.PHONY: all rtl gmid test function signoff crossings layout layout-png clean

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

# the table is written even when a row misses, and the target then fails with signoff
crossings:
	signoff run $(SIGNOFF_FLAGS) signoff/crossings.toml; status=$$?; \
	$(PYTHON) tools/crossings_table.py doc/crossings.rst && exit $$status

layout: $(BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/common.py
	$(KLAYOUT) -r $<

layout-png: $(BLOCKS:%=doc/layout_%.png)

doc/layout_%.png: build/gds/%.gds tools/plot_layout.py
	$(KLAYOUT) -r tools/plot_layout.py -rd gds=$< -rd png=$@

.PHONY: rules

rules:
	@set -- build/gds/*.gds; \
	if [ ! -e "$$1" ]; then echo "rules: no GDS in build/gds" >&2; exit 1; fi; \
	status=0; \
	for gds in "$$@"; do \
	  echo "== $$gds"; \
	  $(PYTHON) tools/rules/latchup.py "$$gds" || status=1; \
	  $(PYTHON) tools/rules/wide_metal.py "$$gds" || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build spec
