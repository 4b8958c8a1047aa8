#!/bin/bash
# Overload recovery of the preamplifier at the three corners
set -euo pipefail
out=build/overload

rm -rf "$out"
mkdir -p "$out"
for corner in tt ss_cold ff_hot; do
  echo "sweeps/overload.toml overload $corner $out/overload.$corner"
done | xargs -P 2 -L 1 sweeps/sim_one.sh | tee "$out/sims.log"

python3 sweeps/overload_table.py "$out" | tee "$out/table.md"
