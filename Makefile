CORNER ?= tt
TEMP ?=
# RANGE=fast runs the 80 kHz range's bench where a target has one
RANGE ?= slow
FAST = $(if $(filter fast,$(RANGE)),_fast)
# TEMP is the corner temperature of `make startup`, not a folder: iverilog would take
# it from the environment as its temporary folder.
unexport TEMP
PYTHON ?= python3
CONFIG = signoff/fultune.toml

# The drawing needs klayout.db, which the EDA Python has
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all sar ratios array gds startup crossings test signoff check lvs pex model clean
.PHONY: model-agreement model-sweep trim-curve plots plot-files plot-ac plot-noise plot-startup mismatch mismatch-blocks
.PHONY: cm-offset

all: sar

sar: build/sar/sar_cosim.vvp

build/sar/sar_cosim.vvp: rtl/sar_cosim.sv rtl/sar.sv
	mkdir -p build/sar
	iverilog -g2012 -s sar_cosim -o $@ rtl/sar_cosim.sv rtl/sar.sv

ratios:
	$(PYTHON) -m fultune.ratios

# The placement and its netlist, then the drawing from that netlist, which needs klayout.db
array:
	$(PYTHON) -m fultune.array
	$(LAYOUT_PYTHON) -m fultune.layout

gds:
	$(LAYOUT_PYTHON) -m fultune.layout

# TEMP overrides the corner's own temperature
startup: sar gds
	signoff sim $(CONFIG) startup$(FAST) --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP))

# Each block's shortest bench at the crossings of the supply, temperature and
# passive ranges, outside CI
CROSSINGS = slow_cold,fast_hot_low,ss_passives_low,ff_passives_high
CROSSING_BENCHES = headroom biasstart stability comparator powerdown ac

crossings: sar gds
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings

# The 20 mismatch samples of the ac bench at tt, one line a sample, outside CI
JOBS ?= 4
MISMATCH = build/mismatch

mismatch: sar gds
	signoff sim $(CONFIG) ac --corner tt --samples 20 -j $(JOBS) --out $(MISMATCH)
	$(PYTHON) -m fultune.mismatch $(MISMATCH)/spec/ac

# The comparator's trip point and the replica's offset with Vref = 0, 20 samples at tt
# each (benches/mismatch.toml), outside CI; about 40 minutes on three cores
mismatch-blocks: sar gds
	signoff sim benches/mismatch.toml comparator replica_offset --corner tt --samples 20 -j 3 \
		--out build/mismatch_blocks

# Each device group's share of one cell's common-mode offset at one sigma, at tt
# (benches/mismatch.toml), outside CI; about 6 minutes on one core
cm-offset: sar gds
	signoff sim benches/mismatch.toml cm_offset --corner tt --samples 0 --out build/cm_offset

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

# DATASHEET PLOTS
# The benches run at tt (ac also at ss and ff) into build/plots, and plot-files
# redraws doc/*.png from those run folders without simulating. The cutoff plot
# also needs the model's sweep, so make model-sweep comes first.
PLOTS = build/plots
AC_RUNS = $(PLOTS)/ac/spec/ac/tt $(PLOTS)/ac/spec/ac/ss $(PLOTS)/ac/spec/ac/ff
NOISE_RUN = $(PLOTS)/noise/spec/noise/tt
STARTUP_RUN = $(PLOTS)/startup/spec/startup/tt
MODEL_SWEEP = build/model/cutoff_sweep.csv

# make -j 3 plots runs the three benches side by side (five ngspice runs)
plots: plot-ac plot-noise plot-startup
	$(MAKE) plot-files

plot-ac: sar gds
	signoff sim $(CONFIG) ac --corner tt,ss,ff --samples 0 -j 3 --out $(PLOTS)/ac

plot-noise: sar gds
	signoff sim $(CONFIG) noise --corner tt --samples 0 --out $(PLOTS)/noise

plot-startup: sar gds
	signoff sim $(CONFIG) startup --corner tt --samples 0 --out $(PLOTS)/startup

plot-files:
	$(PYTHON) -m fultune.plots response $(AC_RUNS) -o doc/response.png
	$(PYTHON) -m fultune.plots noise $(NOISE_RUN) -o doc/noise.png
	$(PYTHON) -m fultune.plots startup $(STARTUP_RUN) -o doc/startup.png
	$(PYTHON) -m fultune.plots cutoff $(MODEL_SWEEP) $(AC_RUNS) -o doc/cutoff_sweep.png

# Block simulations of the model at one corner, and its predicted code, cutoff and noise
# (benches/model.toml). model-agreement runs the model bench of the sign-off
# configuration, which CI runs too, with the channel on transistors beside it.
MODEL_CONFIG = benches/model.toml

model: sar gds
	signoff sim $(MODEL_CONFIG) model_params --corner $(CORNER) --samples 0 --out build/model/$(CORNER)

model-agreement: sar gds
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model/agreement_$(CORNER)

# Records too long for CI, from the model's block simulations. model-sweep runs them at
# every process corner over 0, 27 and 70 C and 1.62, 1.8 and 1.98 V (27 runs, about
# 17 minutes on six cores) and writes each combination's code and calibrated cutoff; trim-curve
# writes the cutoff at every code, half step off and on, from the typical corner's run.
SWEEP_RUNS = build/model/sweep
TRIM_CURVE = build/model/trim_curve.csv

model-sweep: sar gds
	signoff sim $(MODEL_CONFIG) model_params --corner tt,ss,ff --at temp=0,27,70 --at vdd=1.62,1.8,1.98 \
		--samples 0 -j 6 --out $(SWEEP_RUNS)
	$(PYTHON) -m fultune.model sweep $(SWEEP_RUNS) --csv $(MODEL_SWEEP)

trim-curve:
	$(PYTHON) -m fultune.model curve $(SWEEP_RUNS)/spec/model_params/tt_temp_27.0_vdd_1.8/model_params.json \
		--csv $(TRIM_CURVE)

clean:
	rm -rf build
