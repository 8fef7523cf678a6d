#!/usr/bin/env bash
# Usage: run.sh [BUILD_DIR]
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build=${1:-$(mktemp -d)}
mkdir -p "$build"
status=0

for tool in iverilog vvp verilator yosys; do
  command -v "$tool" >/dev/null || { echo "run.sh: $tool is not installed" >&2; exit 1; }
done

logic=("$root"/rtl/*.sv)
standin="$root/tests/rtl/loop_standin.sv"

# ICARUS BENCHES
run_bench() {
  local bench=$1
  shift
  if ! iverilog -g2012 -Wall -s "$bench" -o "$build/$bench.vvp" "$@" "$root/tests/rtl/$bench.sv"; then
    echo "$bench: FAILED to compile" >&2
    status=1
    return
  fi
  vvp -n "$build/$bench.vvp" | tee "$build/$bench.log"

  # a bench that dies early prints no summary, so a missing line is a failure
  summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$build/$bench.log" | tail -n 1 || true)
  if [[ -z "$summary" || "$summary" != *" 0 failed" ]]; then
    echo "$bench: FAILED" >&2
    status=1
  fi
}

run_bench tracking_accumulator_tb "$root/rtl/tracking_accumulator.sv"
run_bench tracking_accumulator_reset_tb "$root/rtl/tracking_accumulator.sv"
run_bench sumilo_logic_reset_tb "${logic[@]}" "$standin"
run_bench sumilo_logic_tb "${logic[@]}" "$standin"

unknown=$(grep -E '^reset_unknown_outputs [0-9]+$' "$build/sumilo_logic_reset_tb.log" | tail -n 1 || true)
if [[ "$unknown" != "reset_unknown_outputs 0" ]]; then
  echo "sumilo_logic_reset_tb: unknown outputs after reset (${unknown:-no count printed})" >&2
  status=1
fi

# VERILATOR LINT
if ! verilator --lint-only -Wall --top-module sumilo_logic "${logic[@]}" > "$build/lint.log" 2>&1; then
  cat "$build/lint.log" >&2
  echo "verilator lint: FAILED" >&2
  status=1
fi

# SYNTHESIS
if yosys -p "read_slang ${logic[*]}; synth -top sumilo_logic; stat" > "$build/yosys.log" 2>&1; then
  grep -E '^ +[0-9]+ +cells$' "$build/yosys.log" | tail -n 1
else
  tail -n 20 "$build/yosys.log" >&2
  echo "yosys synth: FAILED" >&2
  status=1
fi

exit "$status"
