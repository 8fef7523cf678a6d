#!/usr/bin/env bash
# Usage: run.sh [BUILD_DIR]
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build=${1:-$(mktemp -d)}
mkdir -p "$build"
status=0

for bench in tracking_accumulator_tb tracking_accumulator_reset_tb; do
  iverilog -g2012 -Wall -s "$bench" -o "$build/$bench.vvp" \
    "$root/rtl/tracking_accumulator.sv" "$root/tests/rtl/$bench.sv"
  vvp -n "$build/$bench.vvp" | tee "$build/$bench.log"

  # a bench that dies early prints no summary, so a missing line is a failure
  summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$build/$bench.log" | tail -n 1 || true)
  if [[ -z "$summary" || "$summary" != *" 0 failed" ]]; then
    echo "$bench: FAILED" >&2
    status=1
  fi
done

exit "$status"
