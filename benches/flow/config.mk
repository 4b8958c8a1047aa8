# lade_cal on sky130hd, run by benches/flow/run.sh

export DESIGN_NAME = lade_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(LADE_ROOT)/rtl/lade_cal.sv
export SDC_FILE = $(LADE_ROOT)/benches/flow/lade_cal.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# Liberty corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

export OR_SEED = 1
