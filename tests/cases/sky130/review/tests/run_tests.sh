#!/bin/sh
# usage: tests/run_tests.sh
set -u
here=$(cd "$(dirname "$0")" && pwd)
run=$here/../run
RUNS=$(mktemp -d)
export RUNS
trap 'rm -rf "$RUNS"' EXIT
failures=0

pass() { echo "pass  $1"; }
miss() { echo "FAIL  $1"; failures=$((failures + 1)); }

# runs that must succeed with a given figure
expect() {
  label=$1 figure=$2; shift 2
  if output=$("$run" "$@" 2>&1) && printf '%s\n' "$output" | grep -qx "$figure"; then
    pass "$label"
  else
    miss "$label: $output"
  fi
}

# runs that must fail with a message and leave nothing behind
refuse() {
  label=$1 message=$2; shift 2
  before=$(ls -A "$RUNS" | sort)
  if output=$("$run" "$@" 2>&1); then
    miss "$label: passed with $output"
  elif ! printf '%s\n' "$output" | grep -q "$message"; then
    miss "$label: wrong message: $output"
  elif [ "$(ls -A "$RUNS" | sort)" != "$before" ]; then
    miss "$label: left files in $RUNS"
  else
    pass "$label"
  fi
}

cd "$here"
expect "finite figure" "half = 0.5" good.sp tt 27
[ -f "$RUNS/good_tt_27/figures.txt" ] && pass "figures kept" || miss "figures kept"
expect "parameter edit" "half = 1" good.sp tt 27 top=2
expect "largest double" "largest = 1e308" largest.sp tt 27
refuse "just past the largest double" "non-finite figure" overflow.sp tt 27
refuse "nan figure" "garbled figure" nan.sp tt 27
refuse "empty figure" "garbled figure" empty.sp tt 27
refuse "division by zero" "reported an error" divide.sp tt 27
refuse "no figure" "no figure printed" nofigure.sp tt 27
refuse "unknown model" "ngspice" badmodel.sp tt 27
refuse "failed measurement" "reported an error" failedmeas.sp tt 27
refuse "missing deck" "no deck" nodeck.sp tt 27
refuse "unknown parameter" "has no parameter bottom" good.sp tt 27 bottom=1
refuse "assignment without value" "bad assignment" good.sp tt 27 top=
refuse "unknown corner" "unknown corner nokit" good.sp nokit 27
refuse "temperature not a number" "is not a number" good.sp tt warm
refuse "missing arguments" "usage" good.sp tt
PDK_ROOT= refuse "no PDK_ROOT" "PDK_ROOT is not set" good.sp tt 27
[ -f "$RUNS/good_tt_27/figures.txt" ] && pass "older run kept after a failed rerun" || miss "older run kept after a failed rerun"
expect "peak at the low end" "peak_at_v = 0.1" peak_low.sp tt 27
expect "peak at the high end" "peak_at_v = 1.7" peak_high.sp tt 27
expect "peak inside" "peak_at_v = 0.88" peak_middle.sp tt 27

echo "$failures failed"
[ "$failures" -eq 0 ]
