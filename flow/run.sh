#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

work="$root/build/flow"
# build/flow is wiped first so that no figure can come from an earlier RTL or configuration
rm -rf "$work"
mkdir -p "$work"

# flow, finish by default
start=$(date +%s)
status=0
# the flow's own make must not join a parallel make that called this script
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    "${@:-finish}" >"$work/make.log" 2>&1 || status=$?
end=$(date +%s)
echo "flow: $((end - start)) s, make exit $status, log $work/make.log" >&2
if [ "$status" -ne 0 ]; then
    tail -n 30 "$work/make.log" >&2
    echo "flow: failed" >&2
    exit 1
fi

# final results
results="$work/results/ihp-sg13g2/wraref_trimreg/base"
for f in 6_final.odb 6_final.spef 6_final.sdc; do
    [ -s "$results/$f" ] || { echo "flow: $results/$f is missing" >&2; exit 1; }
done
