#!/usr/bin/env bash
# =============================================================================
# run_deck.sh    one ngspice deck in its own run folder
# =============================================================================
set -euo pipefail

# ---------------------------------------------------------------- arguments
deck=$1; run=$2; shift 2
root=$(cd "$(dirname "$0")/.." && pwd)
hdr=${SIGNOFF_HEADER:-${HEADER:?set SIGNOFF_HEADER or HEADER}}
cells=${SIGNOFF_NETLIST:-${CELLS:?set SIGNOFF_NETLIST or CELLS}}

# --------------------------------------------------------------- run folder
mkdir -p "$run"
cp "$deck" "$run/deck.sp"
ln -sfn "$(readlink -f "$hdr")" "$run/header.spice"
ln -sfn "$(readlink -f "$cells")" "$run/cells.spice"
ln -sfn "$root" "$run/root"
: > "$run/params.spice"
for kv in "$@"; do echo ".param $kv" >> "$run/params.spice"; done
cd "$run"

# ---------------------------------------------------------------- ngspice
# Keep standard output and error apart, since ngspice's notes on standard
# error would otherwise land inside a figure's line.
if ! ngspice -b deck.sp > deck.log 2> deck.err; then
  echo "run_deck: ngspice failed on $deck in $run" >&2; tail -n 20 deck.log deck.err >&2; exit 1
fi
# Run times in this shell, since in a pipeline it would see no children.
times > cpu.txt

# ---------------------------------------------------------- errors, figures
if grep -qiE '^(syntax )?error|fatal|simulation\(s\) aborted|could not find|unknown subckt|no such vector' deck.log deck.err; then
  echo "run_deck: ngspice reported an error on $deck in $run" >&2
  grep -hiE 'error|fatal|aborted|could not find|unknown subckt|no such vector' deck.log deck.err | head -10 >&2; exit 1
fi
grep '^fig: ' deck.log || true
