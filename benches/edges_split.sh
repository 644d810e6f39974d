#!/usr/bin/env bash
#==============================================================================
# edges_split.sh    clock edges with mismatch in one block only
#==============================================================================
set -euo pipefail

# ---------------------------------------------------------------- arguments
# keep, run folder, deck parameters
keep=$1; run=$2; shift 2
root=$(cd "$(dirname "$0")/.." && pwd)
cells=${CELLS:?set CELLS}
case $keep in
  clkbuf) loud="clkbuf" ;;
  ring)   loud="ring cml_stage" ;;
  *) echo "edges_split: KEEP is clkbuf or ring" >&2; exit 2 ;;
esac

# ------------------------------------------------------------- quiet copies
# Give each subcircuit outside KEEP a local mismatch_factor of 0 rather than
# drop its draws, so every loud device keeps the draw it has in a full run.
quiet() {
  awk -v loud=" $loud " '
    function close_head() {
      if (open && index(loud, " " name " ") == 0) print ".param mismatch_factor=0"
      open = 0
    }
    /^\.subckt/ { close_head(); print; open = 1; name = $2; next }
    open && /^\+/ { print; next }
    { close_head(); print }
    END { close_head() }' "$1"
}

mkdir -p "$run/split"
quiet "$cells" > "$run/split/cells.spice"
quiet "$root/analog/ring.spice" > "$run/split/ring.spice"

# --------------------------------------------------------------------- deck
# ring from the quiet copy
sed 's#^\.include root/analog/ring\.spice#.include split/ring.spice#' \
  "$root/benches/blocks/clock_edges.sp" > "$run/split/clock_edges.sp"
grep -q '^\.include split/ring\.spice' "$run/split/clock_edges.sp" \
  || { echo "edges_split: the deck no longer includes the ring as expected" >&2; exit 1; }

CELLS="$run/split/cells.spice" bash "$root/benches/run_deck.sh" "$run/split/clock_edges.sp" "$run" "$@"
