#!/usr/bin/env bash
#==============================================================================
# dev_cells.sh    leaf cells for design runs outside the sign-off tool
#==============================================================================
set -euo pipefail

# ------------------------------------------------------------ leaf cells
root=$(cd "$(dirname "$0")/.." && pwd)
# Take the filter's folded extraction in place of its schematic, since the
# filter is drawn.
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
