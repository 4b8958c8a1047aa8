# Calibration logic: co-simulation images and the model builds.
# Run from the project root, alone (make -f mk/logic.mk TARGET) or included.

logic_saved_goal := $(.DEFAULT_GOAL)

LOGIC_RTL := rtl/lade_cal.sv
LOGIC_IVERILOG := iverilog -g2012 -Wall -Wno-timescale
LOGIC_BUILD := build/logic

.PHONY: cosim model-builds residual-builds residual rtl-synth

# d_cosim images for circuits/lade_logic.spice, each named by the bench that
# loads it: 17.5 us windows for logic_smoke; 7 us windows, a 2 us settle and
# 4 us waits for the channel. At the channel's 0.3 V offset a 7 us window holds
# at least 1.42 counts at ss_cold, more than the synchroniser's 1.25 of error.
cosim: build/lade_logic.vvp build/lade_logic_chan.vvp

build/lade_logic.vvp: LOGIC_BUILD_PARAMETERS := -P lade_logic_top.SETTLE=64 -P lade_logic_top.WINDOW=70
build/lade_logic_chan.vvp: LOGIC_BUILD_PARAMETERS := -P lade_logic_top.SETTLE=8 -P lade_logic_top.WINDOW=28 -P lade_logic_top.RELEASE_WAIT=16
build/lade_logic.vvp build/lade_logic_chan.vvp: benches/cosim/lade_logic_top.sv $(LOGIC_RTL) mk/logic.mk
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -s lade_logic_top $(LOGIC_BUILD_PARAMETERS) -o $@ $(filter %.sv,$^)

# Channel model with the logic, built by Verilator for the model, offset and
# logic benches: the production lengths, a short wait of 4096 clocks (with the
# model's high-pass sped up to match), and the logic bench's build that also
# cuts the settle to 64 clocks and the final windows to 3 ms. Icarus runs the logic bench's cross-check.
MODEL_SOURCES := benches/model/model_top.sv model/lade_model.sv $(LOGIC_RTL)
MODEL_VERILATOR := verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style -CFLAGS -O1 --top-module model_top
MODEL_VARIANTS := production shortwait logic

model-builds: $(foreach variant,$(MODEL_VARIANTS),build/model/$(variant)/model_top) build/model/logic.vvp

build/model/production/model_top: MODEL_PARAMETERS :=
build/model/shortwait/model_top: MODEL_PARAMETERS := -GHP_WAIT=4096
build/model/logic/model_top: MODEL_PARAMETERS := -GSETTLE=64 -GHP_WAIT=4096 -GFINAL_WINDOW=12000
# Outside CI: the residual's attempts, each sample of the last full run
# (make test) calibrated again with each attempt's build, recorded in
# doc/residual.md.
OFFSET_RUN ?= build/signoff/lade/spec/offset
build/model/attempt-nostep/model_top: MODEL_PARAMETERS := -GHP_WAIT=4096 -GEXTRA_STEPS=0
build/model/attempt-long/model_top: MODEL_PARAMETERS := -GHP_WAIT=4096 -GFINAL_WINDOW=1200000

residual-builds: build/model/attempt-nostep/model_top build/model/attempt-long/model_top

residual: model-builds residual-builds
	python3 sweeps/residual_attempts.py $(OFFSET_RUN)

build/model/%/model_top: $(MODEL_SOURCES) mk/logic.mk
	@mkdir -p $(@D)
	$(MODEL_VERILATOR) $(MODEL_PARAMETERS) -Mdir $(@D)/obj -o ../model_top $(MODEL_SOURCES) > $(@D)/verilator.log 2>&1 || { cat $(@D)/verilator.log; exit 1; }

build/model/logic.vvp: $(MODEL_SOURCES) mk/logic.mk
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -s model_top -P model_top.SETTLE=64 -P model_top.HP_WAIT=4096 -P model_top.FINAL_WINDOW=12000 -o $@ $(MODEL_SOURCES)

# generic synthesis, as a quick check that the RTL stays synthesisable
rtl-synth: $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/synth.log -p "read_slang $(LOGIC_RTL); synth -top lade_cal; stat"

.DEFAULT_GOAL := $(logic_saved_goal)
