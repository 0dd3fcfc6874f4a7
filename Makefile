# ------------------------------------------------------------------------------
# Makefile: GOPSAT views, tests and sign-off
# ------------------------------------------------------------------------------

TCLSH   ?= tclsh
SIGNOFF ?= signoff
CONFIG  := signoff/int1.toml

.PHONY: all setup leaf tables bench-extract test signoff clean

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
test: setup
	$(TCLSH) tests/all.tcl

# sign-off
signoff: setup
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec
