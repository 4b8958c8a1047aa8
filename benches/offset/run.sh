#!/usr/bin/env bash
# offset bench: one mismatch sample at one corner, run by signoff from the project root
set -euo pipefail

root=$(pwd)
bench="$root/benches/offset"
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
cd "$SIGNOFF_DIR"

# the noise synthesis needs numpy
if ! python3 -c "import numpy" 2> /dev/null; then
  echo "offset: $(command -v python3) has no numpy" >&2
  exit 1
fi

run_deck() {
  rm -f "$1.log"
  if ! ngspice -b -o "$1.log" "$1.sp" > /dev/null 2>&1; then
    echo "offset: ngspice failed on $1.sp, see $SIGNOFF_DIR/$1.log" >&2
    exit 1
  fi
}

# one deck a part, each with its own bias tree, all on the sample's models and seed
# gm_dac.sp appends to dac_bits.txt, so a file left from an earlier run must go.
rm -f dac_bits.txt model.par
for part in ota gm_dac sinks paths; do
  source_deck="$bench/$part.sp"
  [ "$part" = sinks ] && source_deck="$root/benches/model/sinks.sp"
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" "$source_deck" > "$part.sp"
done
for part in ota gm_dac sinks; do
  run_deck "$part"
done

# The paths run with the output capacitance that the transconductor and the
# DAC hang on each integrator, so the model's Q is that of the channel.
read -r c_sink_a c_sink_b <<< "$(python3 "$root/benches/model/compare.py" sinks "$SIGNOFF_DIR")"
sed -i "s|^\.param c_sink_a=0 c_sink_b=0\$|.param c_sink_a=$c_sink_a c_sink_b=$c_sink_b|" paths.sp
if ! grep -q "^\.param c_sink_a=$c_sink_a c_sink_b=$c_sink_b\$" paths.sp; then
  echo "offset: paths.sp has no line .param c_sink_a=0 c_sink_b=0" >&2
  exit 1
fi
run_deck paths

# With init open, x and mid hang on femtoamps, and at some samples no stepping
# finds the operating point at 1e-15 S. That deck is run again at 1e-14 S,
# 0.5% of the element's conductance, and the log says so.
if grep -q "source stepping failed" ota.log; then
  echo "offset: ota.sp found no operating point at the configured gmin; run again with gmin = 1e-14 S"
  sed -i 's|^\.nodeset |.options gmin=1e-14\n.nodeset |' ota.sp
  run_deck ota
fi

python3 "$bench/measure.py" "$SIGNOFF_DIR" "$SIGNOFF_CORNER" "${SIGNOFF_SEED:-}"

# the logic calibrates the model of this sample, judged in use
python3 "$bench/calibrate.py" "$SIGNOFF_DIR"

# CPU of the run, for the record
times > cpu.txt
