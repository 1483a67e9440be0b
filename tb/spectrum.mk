# Transistor spectrum beside the model's, outside CI: make spectrum [SPECTRUM_DIR=build/spectrum]
# The two transistor runs take over an hour of one core each. make spectrum-report writes the
# page again from finished runs alone.

SPECTRUM_DIR ?= build/spectrum
# a paragraph for the page when the runs are of another circuit than the one checked out
SPECTRUM_NOTE ?=
SPECTRUM_RECORD := --at periods=4096 --at tone_bin=3 --at tone_fs=0.5 --at tone_phase=0 --at chop=1
SPECTRUM_SLOW := --corner slow --at temp=85

.PHONY: spectrum spectrum-params spectrum-runs spectrum-report
spectrum: spectrum-params spectrum-runs
	$(MAKE) spectrum-report

# block parameters of the model at both corners, a few CPU-minutes
spectrum-params: build
	$(SIGNOFF) sim $(CONFIG) params --corner tt --samples 0 -j 1 --out $(SPECTRUM_DIR)/params-tt
	$(SIGNOFF) sim $(CONFIG) params $(SPECTRUM_SLOW) --samples 0 -j 1 --out $(SPECTRUM_DIR)/params-slow

# both corners at once, one thread each; a failed run is written on the page, so the exit codes are not kept
spectrum-runs: build
	mkdir -p $(SPECTRUM_DIR)
	git describe --always --dirty > $(SPECTRUM_DIR)/commit.txt
	$(SIGNOFF) sim $(CONFIG) spectrum --corner tt --samples 0 -j 1 --out $(SPECTRUM_DIR)/tt $(SPECTRUM_RECORD) \
	  > $(SPECTRUM_DIR)/tt.log 2>&1 & \
	$(SIGNOFF) sim $(CONFIG) spectrum $(SPECTRUM_SLOW) --samples 0 -j 1 --out $(SPECTRUM_DIR)/slow $(SPECTRUM_RECORD) \
	  > $(SPECTRUM_DIR)/slow.log 2>&1 & \
	wait

spectrum-report: $(PYTHON)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	$(PYTHON) tools/transistor_spectrum.py $(SPECTRUM_DIR) doc/transistor_spectrum.rst doc/transistor_spectrum.png \
	  $(if $(SPECTRUM_NOTE),--circuit "$(SPECTRUM_NOTE)")
