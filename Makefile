# LADE channel: build, benches and CI
SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIG := signoff/lade.toml
OUT := build/signoff

include mk/logic.mk

.PHONY: all build channel test test-signoff test-rtl pending plots clean crossings overload

all: build

build: cosim

# Channel bench at tt, with the logic acting
channel: build
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) channel --corner tt | tee build/channel.log
	@grep -E "^code " build/signoff/lade.sim.channel/spec/channel/tt/run.log
	@grep -E "gain_hz_per_uv|cal_code|zero_gm_mv" build/channel.log

# Runs outside CI, recorded in doc/crossings.md and doc/overload.md. The
# scripts' own tests run first.
crossings:
	python3 -m unittest discover -s sweeps -p "test_*.py"
	bash sweeps/crossings.sh

overload:
	python3 -m unittest discover -s sweeps -p "test_*.py"
	bash sweeps/overload.sh

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# What CI runs: sign-off of every configuration, then the logic self-check.
# Each step is counted, and a step that can't run fails.
test: build
	@passed=0; failed=0; \
	for step in test-signoff test-rtl; do \
	  if $(MAKE) --no-print-directory $$step; then passed=$$((passed+1)); else failed=$$((failed+1)); echo "FAILED: $$step"; fi; \
	done; \
	$(MAKE) --no-print-directory pending; \
	[ -z "$$CI_START" ] || echo "wall time: $$(( $$(date +%s) - CI_START )) s"; \
	echo "$$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

test-signoff:
	$(SIGNOFF) run $(CONFIG)

test-rtl: rtl-test

clean:
	rm -rf build

# Datasheet plots from the last full run (make test); needs matplotlib
plots:
	python3 scripts/plot_datasheet.py $(OUT)/lade/spec
