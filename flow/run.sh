#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   ORFS flow of pll_ctrl on asap7, RTL to routed GDS
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not name the ORFS flow folder"; exit 1
fi

# ORFS tracks files and not settings, so every run starts from an empty
# folder. The paths stay relative to this copy of the project.

rm -rf build/flow
mkdir -p build/flow

# The flow's lvs target fails as installed and is never made.

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" \
    synth floorplan place cts route finish >build/flow/make.log 2>&1; then
  tail -n 30 build/flow/make.log
  echo "flow: ORFS failed, see build/flow/make.log"
  exit 1
fi
echo "flow: done, see build/flow/make.log"
