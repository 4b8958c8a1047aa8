#!/bin/bash
# One bench at one corner on one core, with its CPU time: sim_one.sh CONFIG BENCH CORNER OUT
# signoff owns OUT, so the log and the time go beside it.
set -u
config=$1 bench=$2 corner=$3 out=$4
mkdir -p "$(dirname "$out")"
/usr/bin/time -f "%U %S" -o "$out.cpu" \
  signoff sim "$config" "$bench" --corner "$corner" -j 1 --out "$out" > "$out.log" 2>&1
status=$?
cpu=$(tail -n 1 "$out.cpu" | awk '{print $1 + $2}')
echo "$config $bench $corner: exit $status, $cpu s CPU"
cat "$out.log"
