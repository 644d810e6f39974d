#!/usr/bin/env bash
# While designing (not used by signoff): writes build/dev/cells.spice, every leaf
# cell of analog/ (afe.spice and ring.spice, the levels above, left out) in one file, as
# $SIGNOFF_NETLIST would hold them, and prints its path. The corner headers that
# signoff writes are copied to build/dev/HEADER_CORNER.spice by `make dev-headers`.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build/dev"
out="$root/build/dev/cells.spice"
{ echo "* leaf cells for design runs, concatenated by benches/dev_cells.sh"
  for f in "$root"/analog/*.spice; do
    case "$(basename "$f")" in afe.spice|ring.spice) continue;; esac
    cat "$f"; echo
  done; } > "$out"
echo "$out"
