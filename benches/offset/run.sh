#!/usr/bin/env bash
# offset bench: one mismatch sample at one corner, run by signoff from the project root
set -euo pipefail

root=$(pwd)
bench="$root/benches/offset"
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
cd "$SIGNOFF_DIR"

# one deck a part, each with its own bias tree, all on the sample's models and seed
for part in ota gm_dac paths; do
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" "$bench/$part.sp" > "$part.sp"
  rm -f "$part.log"
  if ! ngspice -b -o "$part.log" "$part.sp" > /dev/null 2>&1; then
    echo "offset: ngspice failed on $part.sp, see $SIGNOFF_DIR/$part.log" >&2
    exit 1
  fi
done

python3 "$bench/measure.py" "$SIGNOFF_DIR"

# CPU of the run, for the record
times > cpu.txt
