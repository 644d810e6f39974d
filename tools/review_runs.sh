#!/usr/bin/env bash
#==============================================================================
# review_runs.sh    deserialiser margins and two-amplitude filter steps
#==============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/review
mkdir -p "$out"

# ------------------------------------------------------------------- set-up
bash benches/dev_cells.sh > /dev/null
cp build/dev/cells.spice "$out/cells.spice"
{
  echo "# Review runs, $(date -u +%Y-%m-%d), schematic"
  echo
  echo "| corner | input | setup (ps) | hold (ps) | bits wrong |"
  echo "|---|---|---|---|---|"
} > "$out/results.md"
fails=0

# ---------------------------------------------------------- deserialiser
for corner in "tt tt 1.8 27 nom nom" "slow ss 1.71 125 high high" "fast ff 1.89 -40 low low"; do
  set -- $corner
  name=$1; shift
  tools/corner_header.sh "$out/header_$name.spice" "$@"
  for mv in 1 300; do
    run="$out/deser_${name}_${mv}mv"
    if figs=$(HEADER="$out/header_$name.spice" CELLS="$out/cells.spice" \
              bash benches/run_deck.sh benches/blocks/deser.sp "$run" vin_mv=$mv); then
      get() { echo "$figs" | sed -n "s/^fig: $1 = //p"; }
      echo "| $name | $mv mV | $(get deser_setup_ps) | $(get deser_hold_ps) | $(get deser_errors) |" >> "$out/results.md"
    else
      echo "| $name | $mv mV | run failed | | |" >> "$out/results.md"; fails=$((fails+1))
    fi
  done
done
cat "$out/results.md"

# ------------------------------------------------------------- filter steps
python3 tools/review_r1.py "$out" || fails=$((fails+1))
exit $fails
