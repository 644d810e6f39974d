#!/usr/bin/env bash
# ==============================================================================
# path_offset.sh    one mismatch sample of the path offset
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

# --------------------------------------------------------------------- run
# 500 MHz ring, long preset
run="${SIGNOFF_DIR:?run under the sign-off tool}/path_offset"
bash benches/run_deck.sh benches/blocks/path_offset.sp "$run" band=4 fine=287 c0=15 c1=21 c2=4 > "$run.figs"

# --------------------------------------------------------------- figures
for k in path_offset_out_mv path_offset_mv path_dc_gain; do
  v=$(sed -n "s/^fig: $k = //p" "$run.figs")
  [ -n "$v" ] || { echo "path_offset: no figure $k" >&2; exit 1; }
  echo "$k = $v"
done
