#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   ORFS flow of pll_ctrl on asap7, RTL to routed GDS
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not name the ORFS flow folder"; exit 1
fi

# The flow runs in two parts, placed and routed, so that a design whose
# placed timing cannot close is never routed. ORFS tracks files and not
# settings, so the placed part starts from an empty folder. The paths stay
# relative to this copy of the project.

case "${1:-}" in
  placed) targets="synth floorplan place"; rm -rf build/flow; mkdir -p build/flow ;;
  routed) targets="cts route finish" ;;
  *) echo "flow: usage: flow/run.sh placed|routed"; exit 1 ;;
esac

# The flow's lvs target fails as installed and is never made.

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" \
    $targets >>build/flow/make.log 2>&1; then
  tail -n 30 build/flow/make.log
  echo "flow: ORFS failed, see build/flow/make.log"
  exit 1
fi
echo "flow: $1 part done, see build/flow/make.log"
