# Dead band of the channel model near zero input, outside CI, recorded in doc/deadband.md.
# Run from the project root, alone (make -f mk/model.mk deadband) or included.

model_saved_goal := $(.DEFAULT_GOAL)

DEADBAND_CONFIG ?= signoff/lade.toml
DEADBAND_CORNER ?= tt
DEADBAND_OUT := build/deadband

# Lock half-width of the two paths in kHz, the model's coupling term: the
# corner's phase pull in benches/phase_pull.inc, which the phase scan guards.
COUPLING_KHZ ?= $(shell sed -n 's/.*pull_khz_$(DEADBAND_CORNER)=\([0-9.eE+-]*\).*/\1/p' benches/phase_pull.inc)

.PHONY: deadband

# The model bench at the corner gives the parameter file; its model runs need
# build/model/production/model_top (make model-builds).
deadband:
	rm -rf $(DEADBAND_OUT)
	mkdir -p $(DEADBAND_OUT)
	signoff sim $(DEADBAND_CONFIG) model --corner $(DEADBAND_CORNER) --out $(DEADBAND_OUT)/bench > $(DEADBAND_OUT)/bench.log 2>&1; \
	  status=$$?; cat $(DEADBAND_OUT)/bench.log; exit $$status
	python3 benches/model/deadband.py $(DEADBAND_OUT)/bench/spec/model/$(DEADBAND_CORNER)/model.par \
	  $(COUPLING_KHZ) $(DEADBAND_OUT) > $(DEADBAND_OUT)/deadband.log; \
	  status=$$?; cat $(DEADBAND_OUT)/deadband.log; exit $$status

.DEFAULT_GOAL := $(model_saved_goal)
