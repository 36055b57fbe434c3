# ---------------------------------------------------------------------------
# datasheet.mk                   results tables from the sign-off run
# ---------------------------------------------------------------------------

RESULTS_PYTHON := python3
RESULTS_CONFIG := signoff/opastim.toml
RESULTS_VALUES ?= build/signoff/opastim/spec/values.csv
RESULTS_RUN    ?= sign-off run of commit $(shell git rev-parse --short HEAD)

.PHONY: datasheet

# doc/results.rst and the README's table, rewritten in place; a row without
# a figure fails unless it stands in signoff/pending
datasheet:
	$(RESULTS_PYTHON) doc/results.py $(RESULTS_CONFIG) $(RESULTS_VALUES) \
	    --run "$(RESULTS_RUN)" --pending signoff/pending \
	    --rst doc/results.rst --readme README.md
