#!/usr/bin/env bash
# tisel_ctrl through the stock flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=${NUM_CORES:-2}

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "run_flow: FLOW_HOME does not hold the stock flow" >&2
  exit 1
fi

# Run synthesis to the final report
echo "run_flow: tisel_ctrl on ihp-sg13g2, work in $work, $cores cores"
mkdir -p "$work"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  TISEL_ROOT="$root" NUM_CORES="$cores" "${@:-finish}"

# Check that the routed block is there
results=$work/results/ihp-sg13g2/tisel_ctrl/base
for file in 6_final.odb 6_final.v 6_final.spef; do
  if [[ ! -s "$results/$file" ]]; then
    echo "run_flow: $results/$file is missing" >&2
    exit 1
  fi
done
echo "run_flow: done in $(( $(date +%s) - start )) s"
