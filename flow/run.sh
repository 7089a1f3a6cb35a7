#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"

# four threads at most, fewer where fewer cores are given
cores=$(nproc)
[ "$cores" -le 4 ] || cores=4

exec make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-$cores}" \
    finish
