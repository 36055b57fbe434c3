# ---------------------------------------------------------------------------
# layout.mk                      core layout from the Magic script
# ---------------------------------------------------------------------------

LAYOUT_DIR    := build/layout
LAYOUT_GDS    := $(LAYOUT_DIR)/opastim_core.gds
LAYOUT_SCRIPT := layout/opastim_core.tcl
LAYOUT_PNG    := doc/opastim_core_layout.png
MAGIC_RC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png
layout: $(LAYOUT_GDS)

# Magic exits 0 after a script error, so the old GDS is removed first and
# only a fresh one with a clean log counts as a build.
$(LAYOUT_GDS): $(LAYOUT_SCRIPT) mk/layout.mk
	mkdir -p $(LAYOUT_DIR)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $(LAYOUT_SCRIPT) \
	    < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1
	! grep -E '^Error|error while|invalid command' $(LAYOUT_DIR)/magic.log \
	    || { echo "layout: Magic reported an error" >&2; exit 1; }
	test -f $@ || { cat $(LAYOUT_DIR)/magic.log; echo "layout: no $@" >&2; exit 1; }

# picture for the documentation, not part of CI
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) doc/opastim_core_layout.py $(LAYOUT_GDS) $(LAYOUT_PNG)
