#!/usr/bin/env bash
# Runs larix_top through the stock OpenROAD flow into WORK (ORFS WORK_HOME).
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 WORK" >&2
  exit 2
fi
here="$(cd "$(dirname "$0")" && pwd)"
mkdir -p "$1"
work="$(cd "$1" && pwd)"

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# Three cores, on a machine that CI shares with the other benches
cores="${LARIX_FLOW_CORES:-3}"

# Yosys and klayout write scratch files under TMPDIR
export TMPDIR=/tmp

# Every stage again from synthesis, so an old result never stands in for a new one
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

start=$(date +%s)
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
  finish
echo "flow wall time = $(( $(date +%s) - start )) s"
