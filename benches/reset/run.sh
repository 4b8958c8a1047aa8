#!/usr/bin/env bash
# reset test: lade_cal in Icarus, default build and the short builds of the transistor-level benches
set -euo pipefail

root=$(pwd)
bench="$root/benches/reset"
: "${SIGNOFF_DIR:?}"
cd "$SIGNOFF_DIR"

# name, testbench parameters; the short builds follow mk/logic.mk
builds=(
  "default SHORT=0 CYCLES=3000"
  "smoke SHORT=1 SETTLE=64 WINDOW=70 RELEASE_WAIT=64 CYCLES=4000"
  "channel SHORT=1 SETTLE=8 WINDOW=20 RELEASE_WAIT=32 CYCLES=2000"
)

unknown=0
checks=0
for build in "${builds[@]}"; do
  read -r name settings <<< "$build"
  parameters=()
  for setting in $settings; do parameters+=(-P "tb_reset.$setting"); done

  if ! iverilog -g2012 -Wall -Wno-timescale -s tb_reset "${parameters[@]}" -o "$name.vvp" \
      "$bench/tb_reset.sv" "$root/benches/cosim/lade_logic_top.sv" "$root/rtl/lade_cal.sv" > "$name.compile.log" 2>&1; then
    echo "reset: the $name build did not compile, see $SIGNOFF_DIR/$name.compile.log" >&2
    exit 1
  fi
  if ! vvp -n "$name.vvp" > "$name.log" 2>&1; then
    echo "reset: the $name build stopped, see $SIGNOFF_DIR/$name.log" >&2
    exit 1
  fi

  result=$(grep -E "^result unknown_bits [0-9]+ checks [0-9]+ done_at -?[0-9]+$" "$name.log" || true)
  if [ -z "$result" ]; then
    echo "reset: the $name build gave no result, see $SIGNOFF_DIR/$name.log" >&2
    exit 1
  fi
  read -r _ _ build_unknown _ build_checks _ done_at <<< "$result"
  echo "$name build: $build_unknown unknown output bits in $build_checks checks, done at clock $done_at after release"
  grep -h "^first unknown output" "$name.log" || true

  # Icarus takes an unknown condition as false, so a register left unknown can
  # hold the sequence in one state while every output stays known. A short
  # build must therefore finish within its clocks.
  if [[ $settings == *SHORT=1* && $done_at -lt 0 ]]; then
    echo "reset: the $name build never raised done after release, see $SIGNOFF_DIR/$name.log" >&2
    exit 1
  fi
  unknown=$((unknown + build_unknown))
  checks=$((checks + build_checks))
done

echo "unknown_outputs = $unknown"
echo "output_checks = $checks"
