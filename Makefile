# sugar-lift make targets; every recipe is a Tcl script or the sign-off tool

CONFIG := signoff/sugar_lift.toml

.PHONY: all test regulate regulate-all crossings trim signoff

all: test

# the project's own tests
test:
	tclsh tests/run.tcl

# the whole macro regulating at typical and full load, a few CPU minutes
regulate:
	signoff sim $(CONFIG) regulate --corner tt --at iload=50u

# every operating point of the regulate bench that the sign-off runs, about an hour of CPU
regulate-all:
	signoff sim $(CONFIG) regulate

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings:
	signoff sim benches/crossings.toml pump divider phases osloop kickback \
		--corner ss_cold_low,ff_hot_low_supply,ff_cold_high,ss_hot_low

# the production trim at typical, writing trim/typical_trim.spice
trim:
	tclsh trim/trim.tcl write

# the whole sign-off
signoff:
	signoff run $(CONFIG)
