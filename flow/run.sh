#!/usr/bin/env bash
# Stock OpenROAD flow of the PIERT logic in the folder given, then its slack at each corner.
set -euo pipefail

project="$(cd "$(dirname "$0")/.." && pwd)"
work="$(cd "${1:-.}" && pwd)"

# yosys's abc hangs where TERM is unset and TMPDIR is long
export TMPDIR=/tmp
export TERM="${TERM:-dumb}"
# The flow's rows come after every simulated row of the sign-off, so it runs while the
# last benches drain, and routing takes four threads.
export NUM_CORES="${NUM_CORES:-4}"

flow=(make -f "$FLOW_HOME/Makefile" -C "$FLOW_HOME" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work")
"${flow[@]}" finish

# The flow's own report gives only the worst of both corners.
setting() { "${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p"; }
RESULTS_DIR="$(setting RESULTS_DIR)"
SLOW_LIB_FILES="$(setting SLOW_LIB_FILES)"
FAST_LIB_FILES="$(setting FAST_LIB_FILES)"
export RESULTS_DIR SLOW_LIB_FILES FAST_LIB_FILES
sta -no_init -exit "$project/flow/timing.tcl" > "$work/timing.log"
