#!/usr/bin/env bash
#==============================================================================
# dev_cells.sh    leaf cells for design runs outside the sign-off tool
#==============================================================================
# Writes build/dev/cells.spice, every leaf cell of analog/ (afe.spice and
# ring.spice, the levels above, left out) in one file, as $SIGNOFF_NETLIST
# would hold them, and prints its path. The filter is drawn: its folded
# extraction (make layout) stands in place of its schematic, and a run
# without it fails here.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
folded="$root/build/layout/ctf_folded.spice"
[ -f "$folded" ] || { echo "dev_cells: no $folded (make layout)" >&2; exit 1; }
mkdir -p "$root/build/dev"
out="$root/build/dev/cells.spice"
{ echo "* leaf cells for design runs, concatenated by benches/dev_cells.sh"
  for f in "$root"/analog/*.spice; do
    case "$(basename "$f")" in afe.spice|ring.spice) continue;; esac
    if [ "$(basename "$f")" = ctf.spice ]; then cat "$folded"; else cat "$f"; fi
    echo
  done; } > "$out"
echo "$out"
