#!/bin/sh
set -eu
: "${FLOW_HOME:=/opt/orfs/flow}" "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT
[ -f "$FLOW_HOME/Makefile" ] || { echo "run.sh: no OpenROAD flow at $FLOW_HOME" >&2; exit 1; }

flow=$(cd "$(dirname "$0")" && pwd)
work=${1:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# the installed flow's lvs target fails, so the run stops at its drc
orfs() {
    make -C "$work" -f "$FLOW_HOME/Makefile" --no-print-directory \
        DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" "$@"
}
orfs finish

# The platform's KLayout deck asks for four threads, so a copy on one thread is run.
deck=$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc
grep -q '^threads(4)$' "$deck" || { echo "run.sh: $deck no longer sets threads(4)" >&2; exit 1; }
sed 's/^threads(4)$/threads(1)/' "$deck" > "$work/drc.lydrc"
orfs KLAYOUT_DRC_FILE="$work/drc.lydrc" drc
