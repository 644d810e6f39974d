#!/usr/bin/env bash
# =============================================================================
# lane.sh    the lane's command benches
# =============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
exec python3 benches/lane.py "$@"
