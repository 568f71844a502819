# mk/layout.mk: cml23 drawn in Magic (layout/cml23.tcl) and its LVS schematic, into build/layout.
#   make layout   build/layout/cml23.gds (with the generated devices' .mag beside it) and
#                 build/layout/cml23_lvs.spice (circuits/cml23.spice less its wire loads)
# Nothing here is committed: signoff/cml23.toml and signoff/lavssc.toml read these files.
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
LAYOUT_OUT := build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: $(LAYOUT_OUT)/cml23.gds $(LAYOUT_OUT)/cml23_lvs.spice

# Magic's batch mode reports a Tcl error and still exits 0: the rule removes the old GDS first
# and fails unless a new one and the script's closing line are there.
$(LAYOUT_OUT)/cml23.gds: layout/cml23.tcl
	@mkdir -p $(LAYOUT_OUT)
	rm -f $@ $(LAYOUT_OUT)/*.mag
	cd $(LAYOUT_OUT) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/cml23.tcl \
	  $(CURDIR)/$(LAYOUT_OUT) > magic.log 2>&1 < /dev/null
	@grep -q '^cml23: ' $(LAYOUT_OUT)/magic.log && test -s $@ || \
	  { grep -i error $(LAYOUT_OUT)/magic.log; echo "layout: Magic did not finish cml23 (build/layout/magic.log)"; exit 1; }

$(LAYOUT_OUT)/cml23_lvs.spice: circuits/cml23.spice layout/lvs_schematic.py
	@mkdir -p $(LAYOUT_OUT)
	$(PYTHON) layout/lvs_schematic.py circuits/cml23.spice $@
