#!/bin/sh
# ==========================================================================
#  run.sh
#  Stock flow of the self-test logic into one folder
# ==========================================================================
# Usage: flow/run.sh FOLDER
# Every result, log, report and object goes under FOLDER, and make runs
# there, so nothing is written into $FLOW_HOME or the source tree.

set -eu

if [ $# -ne 1 ]; then
    echo "usage: $0 FOLDER" >&2
    exit 2
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: FLOW_HOME does not hold the flow's Makefile" >&2
    exit 1
fi

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
cd "$work"

# Two threads for the router and the placer
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$here/selftest/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish drc
