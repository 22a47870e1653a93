CORNER ?= tt
TEMP ?=
PYTHON ?= python3
CONFIG = signoff/fultune.toml

# The drawing needs klayout.db, which the EDA Python has
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all sar ratios array gds startup crossings test signoff check lvs pex model clean

all: sar

sar: build/sar/sar_cosim.vvp

build/sar/sar_cosim.vvp: rtl/sar_cosim.sv rtl/sar.sv
	mkdir -p build/sar
	iverilog -g2012 -s sar_cosim -o $@ rtl/sar_cosim.sv rtl/sar.sv

ratios:
	$(PYTHON) -m fultune.ratios

array:
	$(LAYOUT_PYTHON) -m fultune.array

gds:
	$(LAYOUT_PYTHON) -m fultune.layout

# TEMP overrides the corner's own temperature
startup: sar gds
	signoff sim $(CONFIG) startup --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP))

# Each block's shortest bench at the crossings of the supply, temperature and
# passive ranges, outside CI
CROSSINGS = slow_cold,fast_hot_low,ss_passives_low,ff_passives_high
CROSSING_BENCHES = headroom biasstart stability comparator powerdown ac

crossings: sar gds
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings

test: sar
	$(PYTHON) -m pytest -q tests

# Both configurations run whole, and the worse verdict stands
signoff: sar gds
	status=0; \
	signoff run signoff/cap_array.toml || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	exit $$status

check: test signoff

lvs: gds
	signoff run signoff/cap_array.toml --only drc,lvs

pex: gds
	signoff extract signoff/cap_array.toml cap_array

# Block simulations of the model at one corner, and its predicted code, cutoff and noise
model: gds
	signoff sim $(CONFIG) model_params --corner $(CORNER) --samples 0 --out build/model/$(CORNER)

clean:
	rm -rf build
