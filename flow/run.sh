#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
: "${FLOW_HOME:?FLOW_HOME must name the stock OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

# One thread, so that the flow shares the machine with the benches.
rm -rf "$root/build/flow"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/build/flow" \
    FLOW_DIR="$root/flow" PROJECT_ROOT="$root" NUM_CORES=1 finish
