#!/bin/bash
set -euo pipefail

root=$(pwd)
work="$root/build/flow"
design="$root/flow/lna_selftest"
rm -rf "$work"
mkdir -p "$work"

# FLOW
# The flow's own lvs target fails as installed, so it is left out. The drc target runs the
# platform's minimal KLayout deck on the final GDS.
start=$(date +%s)
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$design/config.mk" \
    PROJECT_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish drc > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; echo "flow failed, see build/flow/flow.log" >&2; exit 1; }
echo "flow wall time $(( $(date +%s) - start )) s"

# SIGN-OFF FIGURES
results="$work/results/ihp-sg13g2/lna_selftest/base"
reports="$work/reports/ihp-sg13g2/lna_selftest/base"
RESULTS_DIR="$results" REPORTS_DIR="$reports" SDC_PATH="$design/constraint.sdc" \
PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" \
    openroad -exit -no_init "$root/flow/report.tcl" > "$work/report.log" 2>&1 \
    || { tail -n 40 "$work/report.log"; echo "timing report failed" >&2; exit 1; }

python3 "$root/flow/figures.py" "$work/report.log" "$reports/5_route_drc.rpt" "$reports/6_drc.lyrdb"
