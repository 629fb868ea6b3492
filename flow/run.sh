#!/usr/bin/env bash
# wake_sequencer through the kit's stock OpenROAD flow, in a fresh work folder
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:-$here/../build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}

rm -rf "$work"
mkdir -p "$work"

# one thread, since the sign-off runs its benches side by side
start=$SECONDS
if ! make -C "$flow_home" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "flow: the flow failed, log in $work/flow.log" >&2
    exit 1
fi
echo "flow: finished in $((SECONDS - start)) s, results in $work/results/ihp-sg13g2/wake_sequencer/base"
