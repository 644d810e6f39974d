#!/usr/bin/env bash
# Command bench `path_offset` of signoff/hemmer_tap.toml (one mismatch sample a
# run, at the typical corner): the DC offset of inbuf + ctf at the long-channel
# codes, referred to the slicer inputs (benches/blocks/path_offset.sp). The
# ring's codes are those that the blocks bench finds for 500 MHz at tt (band 4,
# fine 116); the filter's are the long-channel preset with tap 1 at 23.
set -euo pipefail
cd "$(dirname "$0")/.."
run="${SIGNOFF_DIR:?run under the sign-off tool}/path_offset"
bash benches/run_deck.sh benches/blocks/path_offset.sp "$run" band=4 fine=116 c0=15 c1=23 c2=4 > "$run.figs"
for k in path_offset_out_mv path_offset_mv path_dc_gain; do
  v=$(sed -n "s/^fig: $k = //p" "$run.figs")
  [ -n "$v" ] || { echo "path_offset: no figure $k" >&2; exit 1; }
  echo "$k = $v"
done
