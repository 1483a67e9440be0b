# Layout of the first integrator, drawn by Magic from the schematic

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BUILD := build/layout
PYTHON_EXE ?= python3
INT1_SOURCES := layout/int1.tcl layout/netlist.tcl layout/draw.tcl layout/extblock.py \
  cells/int1.spice cells/ota1.spice cells/ota1_path.spice

.PHONY: layout
layout: $(LAYOUT_BUILD)/int1.gds

# Magic ends with status 0 even when the script fails, so the GDS is removed first and looked for after.
$(LAYOUT_BUILD)/int1.gds: $(INT1_SOURCES)
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/int1.tcl > $(LAYOUT_BUILD)/int1.log 2>&1 </dev/null
	@test -s $@ || { grep -i error $(LAYOUT_BUILD)/int1.log; echo "int1.tcl wrote no GDS"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

.PHONY: layout-plot
layout-plot: $(LAYOUT_BUILD)/int1.gds
	$(PYTHON_EXE) layout/plot.py $< doc/int1_layout.png
