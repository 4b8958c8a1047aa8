#!/bin/bash
# Shortest bench of each block at the crossing corners, the R8 trim run and
# the start-up over 1 ms
set -euo pipefail
out=build/crossings
benches="preamp_swing startup gm_dc trim ifc stability preamp_ac"
corners="ss_cold_rc_low ff_hot_1v65_rc_low ff_hot_1v65_rc_high ff_hot_rc_high"

rm -rf "$out" build/r8
mkdir -p "$out"
python3 sweeps/scale_resistors.py 0.90 circuits build/r8 lade_bias lade_gm

# two simulations at a time, each on one core
{
  for bench in $benches; do
    for corner in $corners; do
      echo "sweeps/crossings.toml $bench $corner $out/$bench.$corner"
    done
  done
  echo "signoff/lade.toml trim ff_hot $out/trim.ff_hot"
  echo "sweeps/r8.toml trim ff_hot $out/r8_trim.ff_hot"
  for corner in tt ss_cold ff_hot $corners; do
    echo "sweeps/startup_window.toml startup_window $corner $out/window/startup_window.$corner"
  done
} | xargs -P 2 -L 1 sweeps/sim_one.sh | tee "$out/sims.log"
grep "^startup_window " "$out/sims.log" > "$out/window.txt"

python3 sweeps/crossings_table.py "$out" | tee "$out/tables.md"
