#!/usr/bin/env bash
# Calibration logic through the stock flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
cores=${FLOW_CORES:-2}

# Check the tools
for tool in yosys openroad klayout make; do
  command -v "$tool" >/dev/null || { echo "harden: $tool is not on the path" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "harden: FLOW_HOME does not hold the flow" >&2; exit 1; }

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
echo "harden: flow in $work on $cores cores"

# Run the flow to the final layout
start=$(date +%s)
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" FILSA_ROOT="$root" WORK_HOME="$work" NUM_CORES="$cores" \
  finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  echo "harden: the flow stopped, see $work/flow.log" >&2
  exit 1
}
echo "harden: flow finished in $(( $(date +%s) - start )) s"

# Report the figures from the flow's reports
python3 "$root/flow/figures.py" "$work"
