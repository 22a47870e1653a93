CORNER ?= tt
TEMP ?=
PYTHON ?= python3
CONFIG = signoff/fultune.toml

.PHONY: all sar ratios array startup test signoff check lvs pex model clean

all: sar

sar: build/sar/sar_cosim.vvp

build/sar/sar_cosim.vvp: rtl/sar_cosim.sv rtl/sar.sv
	mkdir -p build/sar
	iverilog -g2012 -s sar_cosim -o $@ rtl/sar_cosim.sv rtl/sar.sv

ratios:
	$(PYTHON) -m fultune.ratios

array:
	$(PYTHON) -m fultune.array

# TEMP overrides the corner's own temperature
startup: sar
	signoff sim $(CONFIG) startup --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP))

test: sar
	$(PYTHON) -m pytest -q tests

signoff: sar
	signoff run $(CONFIG)

check: test signoff

lvs pex:
	@echo "make $@: the capacitor array is placed but not drawn yet, so there is nothing to check or extract" >&2
	@exit 1

model:
	@echo "make model: the Python model of trim quantisation, ratio error and noise is not built yet" >&2
	@exit 1

clean:
	rm -rf build
