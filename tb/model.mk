# Model sweeps and datasheet curves, outside CI: make interferer, make plots

.PHONY: interferer plots
interferer: build
	for corner in slow fast; do \
	  $(SIGNOFF) sim $(CONFIG) interferer --corner $$corner --samples 0 -j 2 \
	    --out build/interferer/$$corner || exit 1; \
	done
	$(PYTHON) tools/interferer_report.py build/interferer doc/interferer.rst

plots: build layout-plot
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --at temp=27 --out build/plots/sim
	$(PYTHON) tools/plots.py $$(ls build/plots/sim/spec/model/*/params.json | head -n 1) doc
