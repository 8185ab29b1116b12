SIM := build/sim
PYTHON ?= python3

.PHONY: all sim netlists check signoff test startup-tt crossings clean gds rules layout-png plots datasheet

all: netlists sim gds

# Icarus images that the d_cosim benches load ($ROOT/build/sim/*.vvp)
sim: $(SIM)/cal_ctrl.vvp $(SIM)/startup_top.vvp

$(SIM)/cal_ctrl.vvp: rtl/cal_ctrl.sv
	@mkdir -p $(SIM)
	iverilog -g2012 -o $@ $<

$(SIM)/startup_top.vvp: benches/startup/startup_top.v benches/startup/stim.v rtl/cal_ctrl.sv
	@mkdir -p $(SIM)
	iverilog -g2012 -o $@ $^

# The DAC's regular netlist is typed out by its generator; this fails if the committed copy is stale.
netlists:
	@mkdir -p build
	$(PYTHON) cells/trimdac_gen.py > build/trimdac.spice.new
	cmp build/trimdac.spice.new cells/trimdac.spice

check: all rules
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the whole slicer last
signoff: all
	signoff run signoff/preamp.toml
	signoff run signoff/strongarm.toml
	signoff run signoff/scout_slicer.toml

# The README's test command (CI runs it): the project's own tests, then the sign-off run.
test: check signoff

# The whole-circuit calibration and slicing at typical (one run, prints its figures)
startup-tt: all
	signoff sim signoff/scout_slicer.toml startup --corner tt

# Drawn core from the kit's PCells; the GDS stays in build/gds and is never committed
PDK_ROOT ?= /opt/pdk
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := build/gds/preamp.gds build/gds/strongarm.gds

gds: $(GDS)

build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -r $< -rd output=$@

# LU.b and the wide-line spacing rules, measured by the project's own script
rules: gds
	$(PYTHON) layout/rules.py $(GDS)

# The layout pictures in doc/ (committed; remade by hand after a layout change)
layout-png: gds
	KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -r layout/picture.py

# The datasheet's curves and figure table, from a sign-off run's folder (committed; remade by
# hand from the run that the datasheet names)
RUN ?= build/signoff/scout_slicer
LABEL ?= the sign-off run in $(RUN)
plots:
	$(PYTHON) doc/plots.py $(RUN)

datasheet:
	$(PYTHON) doc/figure_table.py $(RUN) --label "$(LABEL)"

# Each block's shortest benches at the crossings of the ranges, once, outside CI
JOBS ?= 2
CROSS_BENCHES := preamp_ac trim headroom dac_load delay latch_block held
crossings: all
	signoff sim crossings/crossings.toml $(CROSS_BENCHES) -j $(JOBS) --corner ff_hot --at vdd=1.08 --out build/crossings/ff_1v08
	signoff sim crossings/crossings.toml $(CROSS_BENCHES) -j $(JOBS) --corner ss_cold --at vdd=1.32 --out build/crossings/ss_cold_1v32
	signoff sim crossings/crossings.toml $(CROSS_BENCHES) -j $(JOBS) --corner ss_hot --at vdd=1.32 --out build/crossings/ss_hot_1v32
	signoff sim crossings/crossings.toml $(CROSS_BENCHES) -j $(JOBS) --corner tt_wcs,tt_bcs,ss_bcs,ff_wcs --out build/crossings/passives

clean:
	rm -rf build
