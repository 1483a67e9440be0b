# Zinchop build, benches and tests

SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIG := signoff/zinchop.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt

.PHONY: all build test pytest comparator dc sim signoff pending clean

all: build

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

include tb/chopgen.mk
include layout/layout.mk
include tb/crossed.mk
include tb/model.mk
include tb/spectrum.mk

build: $(PYTHON) chopgen layout

# unit tests of the measurement code, then the comparator latch deck, which no row judges
test: pytest comparator

pytest: $(PYTHON)
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

comparator: build
	$(SIGNOFF) sim $(CONFIG) comparator --corner slow
	$(PYTHON) -m zinchop.bench_check 'build/signoff/zinchop.sim.comparator/spec/comparator/*/run.log' \
	  'latch_hold_failures<=0' 'q_sign_ok>=1' 't_resolve_ns<=1.5'

# the main job: the typical-corner dc run at -0.5, 0 and +0.5 FS
dc: build
	$(SIGNOFF) sim $(CONFIG) dc --corner tt

# one bench at one corner while designing, for example: make sim BENCH=loop1 CORNER=slow
sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: build
	$(SIGNOFF) run $(CONFIG)

pending:
	cat signoff/pending

clean:
	rm -rf build
