# ------------------------------------------------------------------------------
# Makefile: GOPSAT views, tests and sign-off
# ------------------------------------------------------------------------------

TCLSH   ?= tclsh
SIGNOFF ?= signoff
CONFIG  := signoff/int1.toml

.PHONY: all setup leaf tables bench-extract test check-predict signoff clean

all: leaf signoff

setup:
	@bash .ci/setup

# leaf cells
leaf: setup
	$(TCLSH) bin/gopsat leaf

# device tables
tables: setup
	$(TCLSH) bin/gopsat extract

# one corner timed, written outside tables/
bench-extract: setup
	$(TCLSH) bin/gopsat extract --corner tt --out build/bench-extract

# tests
# The prediction check runs even when a Tcl test fails, and either failure
# fails the target.
test: setup
	@status=0; \
	$(TCLSH) tests/all.tcl || status=1; \
	$(TCLSH) bin/gopsat check-predict || status=1; \
	exit $$status

# sizing equations against ngspice
check-predict: setup
	$(TCLSH) bin/gopsat check-predict

# sign-off
signoff: setup
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec
