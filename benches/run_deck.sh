#!/usr/bin/env bash
# Runs one plain ngspice deck in a run folder of its own.
#   benches/run_deck.sh DECK RUNDIR [NAME=VALUE ...]
# The folder gets: the deck, header.spice (the corner's models: $SIGNOFF_HEADER,
# else $HEADER), cells.spice (the leaf cells: $SIGNOFF_NETLIST, else $CELLS),
# root (a link to the project), and params.spice with a .param line for each
# NAME=VALUE given. The deck includes what it needs of these by relative path
# and prints its figures as lines 'fig: NAME = VALUE'. Exits non-zero when
# ngspice fails or prints an error.
set -euo pipefail
deck=$1; run=$2; shift 2
root=$(cd "$(dirname "$0")/.." && pwd)
hdr=${SIGNOFF_HEADER:-${HEADER:?set SIGNOFF_HEADER or HEADER}}
cells=${SIGNOFF_NETLIST:-${CELLS:?set SIGNOFF_NETLIST or CELLS}}
mkdir -p "$run"
cp "$deck" "$run/deck.sp"
ln -sfn "$(readlink -f "$hdr")" "$run/header.spice"
ln -sfn "$(readlink -f "$cells")" "$run/cells.spice"
ln -sfn "$root" "$run/root"
: > "$run/params.spice"
for kv in "$@"; do echo ".param $kv" >> "$run/params.spice"; done
cd "$run"
# standard output and error apart: ngspice's notes on standard error would
# otherwise land inside a figure's line
if ! ngspice -b deck.sp > deck.log 2> deck.err; then
  echo "run_deck: ngspice failed on $deck in $run" >&2; tail -n 20 deck.log deck.err >&2; exit 1
fi
# the run's CPU time (this shell's children), for the check's time table;
# `times` runs in this shell, as in a pipeline it would see no children
times > cpu.txt
if grep -qiE '^(syntax )?error|fatal|simulation\(s\) aborted|could not find|unknown subckt|no such vector' deck.log deck.err; then
  echo "run_deck: ngspice reported an error on $deck in $run" >&2
  grep -hiE 'error|fatal|aborted|could not find|unknown subckt|no such vector' deck.log deck.err | head -10 >&2; exit 1
fi
grep '^fig: ' deck.log || true
