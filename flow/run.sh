#!/bin/sh
# =============================================================================
# run.sh
# Exponent assembly through the stock flow, then slack at each corner
# =============================================================================

set -eu

ROOT=$(pwd)
WORK="$ROOT/build/flow"
CORES=${NUM_CORES:-2}

for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || { echo "error: $tool not found" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "error: FLOW_HOME has no flow" >&2; exit 1; }

# flow
# Yosys's abc hangs with a long TMPDIR, so it is kept short. The flow's make
# must not inherit the jobs of an outer make -j, under which its floorplan step
# found no rule for 2_1_floorplan.sdc.
rm -rf "$WORK"
mkdir -p "$WORK"
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES="$CORES" \
    > "$WORK/flow.log" 2>&1 || { tail -n 40 "$WORK/flow.log" >&2; echo "error: the flow failed" >&2; exit 1; }

# timing and figures
python3 -m cavrange.flow "$WORK"
