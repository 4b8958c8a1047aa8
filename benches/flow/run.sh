#!/usr/bin/env bash
# flow bench: lade_cal through the stock OpenROAD flow on sky130hd, then timing at two Liberty corners
set -euo pipefail

root=$(pwd)
bench="$root/benches/flow"
: "${SIGNOFF_DIR:?}" "${FLOW_HOME:?}" "${PDK_ROOT:?}"
cd "$SIGNOFF_DIR"

python3 "$bench/test_figures.py" > figures_test.log 2>&1 || {
  echo "flow: the tests of figures.py failed, see $SIGNOFF_DIR/figures_test.log" >&2
  exit 1
}

# place and route
# The flow's make lvs fails as installed, so the run stops at finish.
work="$SIGNOFF_DIR/orfs"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$bench/config.mk" WORK_HOME="$work" \
    LADE_ROOT="$root" NUM_CORES=2 finish > flow.log 2>&1; then
  echo "flow: the flow stopped, see $SIGNOFF_DIR/flow.log" >&2
  exit 1
fi

# timing at each corner
results="$work/results/sky130hd/lade_cal/base"
mkdir -p timing
for corner in ss_n40C_1v60 ff_n40C_1v95; do
  if ! FLOW_LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib" \
      FLOW_NETLIST="$results/6_final.v" FLOW_SPEF="$results/6_final.spef" FLOW_SDC="$bench/lade_cal.sdc" \
      sta -no_init -no_splash -exit "$bench/sta.tcl" > "timing/$corner.log" 2>&1; then
    echo "flow: timing at $corner failed, see $SIGNOFF_DIR/timing/$corner.log" >&2
    exit 1
  fi
done

python3 "$bench/figures.py" "$work/logs/sky130hd/lade_cal/base/5_2_route.json" \
  timing/ss_n40C_1v60.log timing/ff_n40C_1v95.log

# CPU of the run, for the record
times > cpu.txt
