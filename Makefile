# sugar-lift make targets; every recipe is a Tcl script or the sign-off tool

CONFIG := signoff/sugar_lift.toml

.PHONY: all test regulate trim signoff

all: test

# the project's own tests
test:
	tclsh tests/run.tcl

# the whole macro regulating at typical, with its figures
regulate:
	signoff sim $(CONFIG) regulate --corner tt

# the production trim at typical, writing trim/typical_trim.spice
trim:
	tclsh trim/trim.tcl write

# the whole sign-off
signoff:
	signoff run $(CONFIG)
