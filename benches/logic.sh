#!/usr/bin/env bash
# =============================================================================
# logic.sh    logic command bench: reset test and closed-loop bench
# =============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."

log()  { echo "logic.sh: $*" >&2; }
fail() { log "$*"; exit 1; }

# ------------------------------------------------------------------ build
# Configure a build folder made for another copy of the project again, since
# it would build that copy's sources.
if [ -f build/model/CMakeCache.txt ] && \
   ! grep -qxF "CMAKE_HOME_DIRECTORY:INTERNAL=$PWD/model" build/model/CMakeCache.txt; then
  log "build/model was configured for another copy: configuring it again"
  rm -rf build/model
fi
if [ ! -f build/model/CMakeCache.txt ]; then
  cmake -S model -B build/model -DCMAKE_BUILD_TYPE=Release >&2 || fail "cmake could not configure model/"
fi
cmake --build build/model -j 2 --target logic_bench >&2 || fail "logic_bench did not build"

# ------------------------------------------------------------ parameters
# synthetic folder, worked by hand
params=tests/cases/model/synthetic
[ -f "$params/model.txt" ] || fail "no parameter folder at $params"

# ------------------------------------------------------------ reset test
# count as the figure
reset_out=$(make --no-print-directory logic-reset 2>&1)
reset_status=$?
echo "$reset_out" >&2
reset_line=$(echo "$reset_out" | grep -E '^reset_unknown = [0-9]+$' | tail -n 1)
[ -n "$reset_line" ] || fail "make logic-reset gave no reset_unknown line (exit $reset_status)"

# ---------------------------------------------------------- loop bench
bench_out=$(build/model/bin/logic_bench --params "$params" --jobs "${LOGIC_JOBS:-2}")
bench_status=$?
# Rename the bench's own count lines in the log, so only the figures below
# are read.
echo "$bench_out" | sed -E 's/^(failures|cases) = /logic_bench \1: /' >&2
[ $bench_status -eq 0 ] || fail "logic_bench could not run (exit $bench_status)"
failures_line=$(echo "$bench_out" | grep -E '^failures = [0-9]+$')
cases_line=$(echo "$bench_out" | grep -E '^cases = [0-9]+$')
[ -n "$failures_line" ] || fail "logic_bench gave no failures line"
[ -n "$cases_line" ] || fail "logic_bench gave no cases line"

# ---------------------------------------------------------- listed misses
# listed misses counted apart
listed=tests/cases/logic/listed_misses.txt
[ -f "$listed" ] || fail "no list of misses at $listed"
failing=$(echo "$bench_out" | awk '$1 == "case" && $3 == "FAIL" { print $2 }')
[ "$(echo "$failing" | grep -c .)" -eq "${failures_line#failures = }" ] || \
  fail "the failing case lines do not add up to the bench's $failures_line"
names=$(grep -v '^#' "$listed" | awk 'NF { print $1 }')
for n in $names; do
  echo "$bench_out" | grep -qE "^case $n +" || fail "listed miss $n is not a case of the bench"
  echo "$failing" | grep -qxF "$n" || fail "listed miss $n passes now: take it off $listed"
done

# failures beyond the list
misses=0; failures=0
for n in $failing; do
  if echo "$names" | grep -qxF "$n"; then misses=$((misses + 1)); log "listed miss: $n"
  else failures=$((failures + 1)); fi
done


# --------------------------------------------------------------- figures
echo "failures = $failures"
echo "listed_misses = $misses"
echo "$cases_line"
echo "$reset_line"
