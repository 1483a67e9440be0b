# Crossed corners, outside CI: make crossed [CROSSED_JOBS=8]

CROSSED_JOBS ?= 8

.PHONY: crossed crossed-report
crossed: build
	$(PYTHON) tools/crossed.py --jobs $(CROSSED_JOBS) --per-run 2

# tables again from the logs of the last run
crossed-report:
	$(PYTHON) tools/crossed.py --report-only
