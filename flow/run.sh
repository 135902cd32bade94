#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# abc can hang under a long TMPDIR
export PROJECT_ROOT=$root TMPDIR=/tmp NUM_CORES=2

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi

openroad -exit -no_init -no_splash "$root/flow/routed_checks.tcl" 2>&1 | tee checks.log
grep -q '^slack_fast_ns = ' checks.log
