#!/usr/bin/env bash
# Stock ORFS flow on mbatspc_ctrl for asap7, built under build/flow/
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
mkdir -p "$work"
exec make -C "${FLOW_HOME:-/opt/orfs/flow}" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    "${@:-finish}"
