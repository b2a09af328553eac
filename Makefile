# sugar-lift make targets; every recipe is a Tcl script or the sign-off tool

CONFIG := signoff/sugar_lift.toml

.PHONY: all test flow netlists netlists-check regulate regulate-all crossings trim signoff layout plots curves model yield loadstep

all: test

# the project's own tests
test:
	tclsh tests/run.tcl

# the phase generator's logic through the OpenROAD flow, to build/flow
flow:
	tclsh flow/flow.tcl

# cells/phasegen.spice from the flow's routed netlist and the hand-written timing stage
netlists: flow
	tclsh flow/netlist.tcl

# fails when the committed cells/phasegen.spice is not what the flow gives now
netlists-check: flow
	tclsh flow/netlist.tcl check

# the whole macro regulating at typical and full load, a few CPU minutes
regulate: layout
	signoff sim $(CONFIG) regulate --corner tt --at iload=50u

# every operating point of the regulate bench that the sign-off runs, about 40 minutes of CPU
regulate-all: layout
	signoff sim $(CONFIG) regulate

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: layout
	signoff sim benches/crossings.toml pump divider phases osloop kickback cmloop \
		--corner ss_cold_low,ff_hot_low_supply,ff_cold_high,ss_hot_low

# the production trim at typical on the drawn core, writing trim/typical_trim.spice
trim: layout
	signoff sim $(CONFIG) trim --corner tt -D trim_mode=write

# the model against the transistors at typical, about 9 CPU minutes
model: layout
	signoff sim $(CONFIG) model --corner tt -j 1

# Trim yield through the model, outside CI: the block runs at the three corners, the offset
# bench's 30 seeds and 30 divider samples at typical, then 1000 samples through the model.
# About an hour of CPU, most of it the offset seeds. Each corner's block runs keep two
# ngspice runs going at once. The first two runs exit non-zero while a row of theirs is
# open (model_agreement is not measured in blocks mode, offset_sigma is missed), so their
# status is ignored here, and model/yield.tcl fails on any parameter file or sample figure
# that they did not write.
JOBS ?= 3
yield: layout
	tclsh model/clean.tcl build/yield
	-signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -D model_mode=blocks -j $(JOBS) --out build/yield/blocks
	-signoff sim $(CONFIG) offset --corner tt -j $(JOBS) --out build/yield/offset
	signoff sim $(CONFIG) divider --corner tt --samples 30 -j $(JOBS) --out build/yield/divider
	tclsh model/yield.tcl build/yield 1000

# load step of 5 to 50 to 5 uA through the model at the typical-trim code, outside CI
loadstep: layout
	tclsh model/clean.tcl build/loadstep
	-signoff sim $(CONFIG) model --corner tt -D model_mode=blocks -j 1 --out build/loadstep/blocks
	tclsh model/loadstep.tcl build/loadstep

# the whole sign-off, the drawn core's and the whole macro's
signoff: layout
	signoff run signoff/core.toml
	signoff run $(CONFIG)

# the core's layout, drawn by Magic with the kit's device generators, to build/core.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build
	rm -f build/core.gds
	$(MAGIC) layout/core.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; false)
	test -s build/core.gds

# runs behind the datasheet's curves, outside CI, into build/curves
# About 100 CPU minutes: the regulate bench at five loads and three corners, start-up at
# each corner, the offset bench's 30 seeds, and regulate and start-up with 1 nF more on VOUT.
# GROUPS picks some of regulate, startup, offset and cextra.
CORES ?= 2
GROUPS ?=

curves: layout
	tclsh curves/run.tcl -j $(CORES) $(GROUPS)

# picture of the drawn core, and the datasheet's curves from the runs of make curves
# (gnuplot-nox, which CI does not install, since CI draws no curves)
plots: layout
	$(PYTHON_EXE) layout/plot.py build/core.gds doc/core.png
	tclsh curves/plot.tcl
