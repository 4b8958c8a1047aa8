#!/usr/bin/env bash
# model bench: the channel model against the transistor chain at one corner, run by signoff from the project root
set -euo pipefail

root=$(pwd)
bench="$root/benches/model"
offset="$root/benches/offset"
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
cd "$SIGNOFF_DIR"

if ! python3 -c "import numpy" 2> /dev/null; then
  echo "model: $(command -v python3) has no numpy" >&2
  exit 1
fi
if [ ! -x "$root/build/model/production/model_top" ]; then
  echo "model: no build/model/production/model_top; run make model-builds" >&2
  exit 1
fi

run_deck() {
  rm -f "$1.log"
  if ! ngspice -b -o "$1.log" "$1.sp" > /dev/null 2>&1; then
    echo "model: ngspice failed on $1.sp, see $SIGNOFF_DIR/$1.log" >&2
    exit 1
  fi
}

# Sets a .param of a generated deck, and fails if the deck no longer has it.
set_param() {
  sed -i "s|^\.param $2\$|.param $3|" "$1.sp"
  if ! grep -q "^\.param $3\$" "$1.sp"; then
    echo "model: $1.sp has no line .param $2" >&2
    exit 1
  fi
}

# block runs: the offset bench's decks on the corner's nominal models, the
# transconductor swept +/-0.45 V
rm -f dac_bits.txt model.par chain_pulses.txt
for part in ota gm_dac paths; do
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" "$offset/$part.sp" > "$part.sp"
done
sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" "$bench/sinks.sp" > sinks.sp
set_param gm_dac "gm_span=0.1" "gm_span=0.45"
python3 "$bench/compare.py" deck "$bench/chain.sp" chain.sp "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"

for part in ota gm_dac sinks; do
  run_deck "$part"
done

# The paths deck's ideal sinks lack the transconductor's and the DAC's output
# capacitance (about 0.19 pF a side at tt, 10% of the integrator), which the
# chain's integrators carry, so the paths run with it added. Their two sink
# levels span the currents of the chain's levels (0.33 to 0.64 uA at tt), so
# the model interpolates Q and T rather than extrapolating from 10% apart.
capacitances=$(python3 "$bench/compare.py" sinks "$SIGNOFF_DIR")
read -r c_sink_a c_sink_b <<< "$capacitances"
set_param paths "c_sink_a=0 c_sink_b=0" "c_sink_a=$c_sink_a c_sink_b=$c_sink_b"
set_param paths "isink0=0.5u isink1=0.55u tstep=8u tstop=14u" "isink0=0.35u isink1=0.65u tstep=12u tstop=20u"

for part in paths chain; do
  run_deck "$part"
done

python3 "$bench/compare.py" "$SIGNOFF_DIR" "$SIGNOFF_CORNER"

# CPU of the whole run, ngspice and the model included
times > cpu.txt
awk 'NR == 2 {
  total = 0
  for (field = 1; field <= 2; field++) {
    split($field, part, "m")
    total += part[1] * 60 + substr(part[2], 1, length(part[2]) - 1)
  }
  printf "cpu_s = %.1f\n", total
}' cpu.txt
