#!/usr/bin/env bash
# LO sequencer through the stock OpenROAD flow, printed as sign-off figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${LOGIC_FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"

# Every run starts from synthesis
rm -rf "$work"/{logs,objects,reports,results}/ihp-sg13g2/lo_sequencer
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "logic_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi

cd "$root"
exec python3 -m measure.logic_flow --work "$work"
