# sugar-lift make targets; every recipe is a Tcl script or the sign-off tool

CONFIG := signoff/sugar_lift.toml

.PHONY: all test flow netlists netlists-check regulate regulate-all crossings trim signoff layout plots curves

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

# every operating point of the regulate bench that the sign-off runs, about an hour of CPU
regulate-all: layout
	signoff sim $(CONFIG) regulate

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: layout
	signoff sim benches/crossings.toml pump divider phases osloop kickback cmloop \
		--corner ss_cold_low,ff_hot_low_supply,ff_cold_high,ss_hot_low

# the production trim at typical on the drawn core, writing trim/typical_trim.spice
trim: layout
	signoff sim $(CONFIG) trim --corner tt -D trim_mode=write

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
