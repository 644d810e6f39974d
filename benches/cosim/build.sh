#!/usr/bin/env bash
# =============================================================================
# build.sh    the lane's logic as an ngspice d_cosim library
# =============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$1; shift
logic_dir=$(readlink -f "${LOGIC_DIR:-$root/logic}")
params=()
for kv in "$@"; do params+=("-G$kv"); done

# A fresh folder, since vlnggen refuses one with a header from a failed build.
rm -rf "$out"
mkdir -p "$out"
cd "$out"

# the logic as built, kept with the run
mkdir -p logic
cp "$logic_dir"/*.sv logic/

# vlnggen names the library after a source ending in .v. Initial edges are
# on, so that a reset held low from time zero resets the registers.
cp "$root/benches/cosim/lane_cosim.sv" lane_cosim.v
ngspice vlnggen -- --top-module lane_cosim -Wno-fatal --x-initial-edge --build-jobs 2 \
  -y logic "${params[@]}" lane_cosim.v > build.log 2>&1 || true
if [ ! -f lane_cosim.so ]; then
  echo "cosim build: no library from vlnggen in $out" >&2
  tail -30 build.log >&2
  exit 1
fi

# pin order
{ sed -n 's/^VL_DATA(\([0-9]*\),\([a-z_]*\),\([0-9]*\),\([0-9]*\)).*/in  \2 \3 \4/p' lane_cosim_obj_dir/inputs.h
  sed -n 's/^VL_DATA(\([0-9]*\),\([a-z_]*\),\([0-9]*\),\([0-9]*\)).*/out \2 \3 \4/p' lane_cosim_obj_dir/outputs.h
} > ports.txt
echo "$out/lane_cosim.so"
