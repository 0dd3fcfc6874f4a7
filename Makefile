# ------------------------------------------------------------------------------
# Makefile: GOPSAT views, tests and sign-off
# ------------------------------------------------------------------------------

TCLSH   ?= tclsh
SIGNOFF ?= signoff
CONFIG  := signoff/int1.toml

.PHONY: all setup leaf test signoff clean

all: leaf signoff

setup:
	@bash .ci/setup

# leaf cells
leaf: setup
	$(TCLSH) bin/gopsat leaf

# tests
test: setup
	$(TCLSH) tests/all.tcl

# sign-off
signoff: setup
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec
