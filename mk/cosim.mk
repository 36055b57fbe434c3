# ---------------------------------------------------------------------------
# cosim.mk                       sequencer library for ngspice d_cosim
# ---------------------------------------------------------------------------

COSIM_DIR     := build/cosim
COSIM_LIBRARY := $(COSIM_DIR)/opastim_seq_cosim.so
COSIM_MODEL   := $(COSIM_DIR)/opastim_seq_cosim.model
COSIM_SOURCES := benches/opastim_seq_cosim.sv rtl/opastim_seq.sv
COSIM_DELAY   := 0.3n

.PHONY: cosim cosim-moved
cosim: $(COSIM_LIBRARY) $(COSIM_MODEL)

# vlnggen names its library after the first argument ending in .v, so the
# wrapper is linked in under that name. It exits 0 even when Verilator or
# the compiler fails, so only a fresh library counts as a build.
$(COSIM_LIBRARY): $(COSIM_SOURCES) mk/cosim.mk
	mkdir -p $(COSIM_DIR)
	rm -rf $@ $(COSIM_DIR)/opastim_seq_cosim_obj_dir $(COSIM_DIR)/opastim_seq_cosim.v
	ln -s $(abspath benches/opastim_seq_cosim.sv) $(COSIM_DIR)/opastim_seq_cosim.v
	cd $(COSIM_DIR) && ngspice -n vlnggen -- --top-module opastim_seq_cosim \
	    opastim_seq_cosim.v $(abspath rtl/opastim_seq.sv) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "cosim: vlnggen made no $@" >&2; exit 1; }

# d_cosim needs an absolute path, and ngspice expands no variable in a
# model line, so the model card is written here with the path of this tree.
# It is rewritten whenever the tree has moved.
$(COSIM_MODEL): $(COSIM_LIBRARY) mk/cosim.mk \
        $(if $(shell grep -sF '"$(abspath $(COSIM_LIBRARY))"' $(COSIM_MODEL)),,cosim-moved)
	printf '%s\n' '* Written by mk/cosim.mk' \
	    '.model opastim_seq_cosim d_cosim simulation="$(abspath $(COSIM_LIBRARY))" delay=$(COSIM_DELAY)' > $@
