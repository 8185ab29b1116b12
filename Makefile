# scout-slicer: build and test targets. 'make check' runs the project's own tests; 'make signoff'
# runs the sign-off tool on the configuration (CI runs both, see .ci/run and README.md).
SIM := build/sim
PYTHON ?= python3

.PHONY: all sim netlists check signoff test startup-tt clean

all: netlists sim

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

check: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/scout_slicer.toml

# The README's test command (CI runs it): the project's own tests, then the sign-off run.
test: check signoff

# The whole-circuit calibration and slicing at typical (one run, prints its figures)
startup-tt: all
	signoff sim signoff/scout_slicer.toml startup --corner tt

clean:
	rm -rf build
