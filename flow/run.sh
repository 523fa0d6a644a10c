#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh    Controller through the stock OpenROAD flow
# ---------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${FLOW_WORK:-$root/build/flow}"
target="${1:-finish}"

: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in yosys openroad make; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

# Each run starts from nothing, so no stale report can stand in for a new one
rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
status=0
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=1 \
  "$target" > "$work/flow.log" 2>&1 || status=$?
echo "flow_seconds = $(( $(date +%s) - start ))"

if [ "$status" -ne 0 ]; then
  tail -n 30 "$work/flow.log"
  echo "flow failed (exit $status); see $work/flow.log"
  exit "$status"
fi
