#!/usr/bin/env bash
#==============================================================================
# setup.sh    installs what the build, benches and plots use
#==============================================================================
set -euo pipefail

# --------------------------------------------------------- Debian packages
missing_apt=()
command -v cmake   >/dev/null 2>&1 || missing_apt+=(cmake)
command -v g++     >/dev/null 2>&1 || missing_apt+=(g++)
command -v make    >/dev/null 2>&1 || missing_apt+=(make)
command -v python3 >/dev/null 2>&1 || missing_apt+=(python3)
python3 -c 'import numpy' >/dev/null 2>&1 || missing_apt+=(python3-numpy)
python3 -c 'import matplotlib' >/dev/null 2>&1 || missing_apt+=(python3-matplotlib)
if [ ${#missing_apt[@]} -gt 0 ]; then
  echo "setup: installing ${missing_apt[*]}"
  if [ "$(id -u)" = 0 ]; then
    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing_apt[@]}" >/dev/null
  else
    echo "setup: not root, can't install ${missing_apt[*]}" >&2; exit 1
  fi
  # Fall back to pip, since python3 on PATH may not be Debian's.
  python3 -c 'import numpy' >/dev/null 2>&1 || python3 -m pip install -q numpy
  python3 -c 'import matplotlib' >/dev/null 2>&1 || python3 -m pip install -q matplotlib
fi

# ------------------------------------------------------ the machine's tools
fail=0
command -v ngspice >/dev/null 2>&1 || { echo "setup: ngspice is missing (the machine's own)" >&2; fail=1; }
command -v verilator >/dev/null 2>&1 || { echo "setup: verilator is missing (the machine's own)" >&2; fail=1; }
command -v iverilog >/dev/null 2>&1 || { echo "setup: iverilog is missing (the machine's own)" >&2; fail=1; }
command -v yosys >/dev/null 2>&1 || { echo "setup: yosys is missing (the machine's own)" >&2; fail=1; }
command -v openroad >/dev/null 2>&1 || { echo "setup: openroad is missing (the machine's own)" >&2; fail=1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] \
  || { echo "setup: the OpenROAD flow is not at \$FLOW_HOME" >&2; fail=1; }
command -v signoff >/dev/null 2>&1 || { echo "setup: the sign-off command 'signoff' is missing (the machine's own)" >&2; fail=1; }
command -v magic >/dev/null 2>&1 || { echo "setup: magic is missing (the machine's own; the filter's extraction)" >&2; fail=1; }
command -v netgen >/dev/null 2>&1 || { echo "setup: netgen is missing (the machine's own; the filter's match)" >&2; fail=1; }
[ -n "${PYTHON_EXE:-}" ] && "$PYTHON_EXE" -c 'import klayout.db' >/dev/null 2>&1 \
  || { echo "setup: \$PYTHON_EXE is not a Python with the klayout module (the filter's layout)" >&2; fail=1; }
command -v klayout >/dev/null 2>&1 || { echo "setup: klayout is missing (the machine's own; the layout picture)" >&2; fail=1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.tech/combined" ] \
  || { echo "setup: the SKY130 kit is not at \$PDK_ROOT/sky130A" >&2; fail=1; }
exit $fail
