# Layout of the first integrator, drawn by Magic from the schematic

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BUILD := build/layout
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
INT1_SOURCES := layout/int1.tcl layout/netlist.tcl layout/draw.tcl layout/extblock.py \
  cells/int1.spice cells/ota1.spice cells/ota1_path.spice

.PHONY: layout
layout: $(LAYOUT_BUILD)/int1.gds build/extracted/int1_merged.spice

# Magic ends with status 0 even when the script fails, so the GDS is removed first and looked for after.
$(LAYOUT_BUILD)/int1.gds: $(INT1_SOURCES)
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/int1.tcl > $(LAYOUT_BUILD)/int1.log 2>&1 </dev/null
	@test -s $@ || { grep -i error $(LAYOUT_BUILD)/int1.log; echo "int1.tcl wrote no GDS"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# The whole-modulator configuration simulates the drawn block from Magic's extraction (signoff
# extract, capacitance only) with its parallel fingers merged, which cuts the transistor count
# from 538 to 62 and keeps every wiring capacitance.
build/extracted/int1_merged.spice: $(LAYOUT_BUILD)/int1.gds tools/merge_fingers.py layout/extract.toml
	$(SIGNOFF) extract layout/extract.toml int1
	python3 tools/merge_fingers.py build/extracted/int1.spice $@

.PHONY: layout-plot
layout-plot: $(LAYOUT_BUILD)/int1.gds
	$(PYTHON_EXE) layout/plot.py $< doc/int1_layout.png
