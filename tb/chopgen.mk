# Chopping-sequence generator for ngspice d_cosim (Icarus, simulation="ivlng")

CHOPGEN_BUILD := build/chopgen

$(CHOPGEN_BUILD)/chopgen.vvp: rtl/chopgen.sv
	mkdir -p $(CHOPGEN_BUILD)
	iverilog -g2012 -s chopgen -o $@ $<

.PHONY: chopgen gen-check flow
chopgen: $(CHOPGEN_BUILD)/chopgen.vvp

# self-checking bench and reset test in build/gen
gen-check:
	bash rtl/gen_check.sh

# stock ORFS flow in build/flow, timed at the slow and fast corners
flow:
	bash flow/flow.sh
