#!/usr/bin/env bash
# The lane's command benches for signoff/hemmer_tap.toml:
#   bash benches/lane.sh blocks   block runs at the corner and their figures
#   bash benches/lane.sh lane     code-finding block runs, then the whole
#                                 transistor lane over the long channel
# The sign-off tool runs it from the project's root with SIGNOFF_HEADER,
# SIGNOFF_NETLIST, SIGNOFF_DIR and the corner set; see benches/lane.py.
set -euo pipefail
cd "$(dirname "$0")/.."
exec python3 benches/lane.py "$@"
