# ---------------------------------------------------------------------------
# Makefile                       build, proof run and tests of opastim
# ---------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all proof unit signoff test crossings flow clean
all: cosim layout

include mk/cosim.mk
include mk/layout.mk
include mk/plots.mk
include mk/datasheet.mk

# whole channel at the typical corner
proof: cosim layout
	signoff sim signoff/opastim.toml channel --corner typical --out build/proof

# Tcl tests of the trim procedure, the bench measurements and the unit
# decks, Python tests of the plots' run readers and the results tables
unit:
	tclsh tests/run.tcl
	python3 tests/test_plots.py
	python3 tests/test_results.py

# sign-off of every configuration, whole
signoff: cosim layout
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: unit signoff

# shortest benches of the core with its cascode bias, and of the stage, at
# the range crossings, outside CI
crossings: cosim layout
	tclsh benches/crossings.tcl signoff/opastim_core.toml core
	tclsh benches/crossings.tcl signoff/opastim.toml wake

# sequencer through the stock OpenROAD flow, into build/flow/
flow:
	tclsh flow/flow.tcl

clean:
	rm -rf build
