# LADE channel: build, benches and CI
SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIG := signoff/lade.toml
OUT := build/signoff

include mk/logic.mk
include mk/pathdrift.mk
include mk/model.mk

.PHONY: all build channel layout layout-plot test test-signoff test-scripts test-sweeps pending plots clean crossings overload

all: build

build: cosim model-builds layout

# Channel bench at tt, with the logic acting
channel: build
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) channel --corner tt | tee build/channel.log
	@grep -E "^code " build/signoff/lade.sim.channel/spec/channel/tt/run.log
	@grep -E "gain_hz_per_uv|cal_code|zero_gm_mv" build/channel.log

# Preamplifier core layout; klayout.db comes with KLayout's Python
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

layout: build/gds/lade_preamp.gds

build/gds/lade_preamp.gds: layout/lade_preamp.py
	mkdir -p build/gds
	$(PYTHON_KLAYOUT) layout/lade_preamp.py $@

layout-plot: layout
	$(PYTHON_KLAYOUT) layout/plot_layout.py build/gds/lade_preamp.gds doc/plots/lade_preamp_layout.png

# Runs outside CI, recorded in doc/crossings.md and doc/overload.md. The
# scripts' own tests run first.
crossings: test-sweeps
	bash sweeps/crossings.sh

overload: test-sweeps
	bash sweeps/overload.sh

test-sweeps:
	python3 -m unittest discover -s sweeps -p "test_*.py"

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# What CI runs: sign-off of every configuration (the logic bench among its
# benches) and the tests of the project's measurement scripts.
# Each step is counted, and a step that can't run fails.
test: build
	@passed=0; failed=0; \
	for step in test-signoff test-scripts; do \
	  if $(MAKE) --no-print-directory $$step; then passed=$$((passed+1)); else failed=$$((failed+1)); echo "FAILED: $$step"; fi; \
	done; \
	$(MAKE) --no-print-directory pending; \
	[ -z "$$CI_START" ] || echo "wall time: $$(( $$(date +%s) - CI_START )) s"; \
	echo "$$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

# every configuration in signoff/, each counted
test-signoff:
	@status=0; \
	for config in $(CONFIG) signoff/lade_preamp.toml; do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

test-scripts:
	@status=0; \
	for folder in tests/offset tests/logic sweeps benches/flow; do \
	  python3 -m unittest discover -s $$folder -p "test_*.py" || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build

# Datasheet plots from the last full run (make test); needs matplotlib
plots:
	python3 scripts/plot_datasheet.py $(OUT)/lade/spec
