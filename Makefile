# ------------------------------------------------------------------------------
# Makefile: GOPSAT views, tests and sign-off
# ------------------------------------------------------------------------------

TCLSH   ?= tclsh
SIGNOFF ?= signoff
CONFIG  := signoff/int1.toml

.PHONY: all setup leaf tables bench-extract size bench-size netlist bench views fault-build \
        test check-predict signoff spec-long clean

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

# sizes and predictions
size: setup
	$(TCLSH) bin/gopsat size

# size run timed, written outside design/
bench-size: setup
	$(TCLSH) bin/gopsat size --out build/bench-size

# netlists and testbenches
netlist: setup
	$(TCLSH) bin/gopsat netlist

bench: setup
	$(TCLSH) bin/gopsat bench

# Built apart from the committed views, which signoff's rebuilt check holds
# equal to these.
views: setup
	$(TCLSH) bin/gopsat netlist --out build/netlist
	$(TCLSH) bin/gopsat bench --out build/bench

# what a planted fault's patch touches, rebuilt in place
fault-build:
	$(TCLSH) bin/gopsat netlist
	$(TCLSH) bin/gopsat bench

# tests
# The prediction check and the sizing run even when a Tcl test fails, and
# any failure fails the target. The sizing writes to build/size and must
# equal the committed design files.
test: setup
	@status=0; \
	$(TCLSH) tests/all.tcl || status=1; \
	$(TCLSH) bin/gopsat check-predict || status=1; \
	$(TCLSH) bin/gopsat size --out build/size || status=1; \
	for name in int1.sizes.tsv int1.predict.tsv; do \
	    cmp build/size/$$name design/$$name || status=1; \
	done; \
	exit $$status

# sizing equations against ngspice
check-predict: setup
	$(TCLSH) bin/gopsat check-predict

# sign-off
signoff: setup
	$(SIGNOFF) run $(CONFIG)

# the long forms of the benches
spec-long: setup
	$(SIGNOFF) run $(CONFIG) --only spec -D form=long

clean:
	rm -rf build spec
