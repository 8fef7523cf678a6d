#!/usr/bin/env bash
# Usage: run_cosim.sh RUN_DIR [icarus|verilator]
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
run=${1:?run folder}
engine=${2:-icarus}

mkdir -p "$run"
run=$(cd "$run" && pwd)
cd "$run"
: "${PDK_ROOT:?PDK_ROOT is not set}"
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi %s/asap7/models/osdi/bsimcmg.osdi\nsetcs sourcepath = ( $sourcepath %s/asap7/models/ngspice )\n' "$PDK_ROOT" "$PDK_ROOT" > .spiceinit
"$root/rtl/cosim/build.sh" "$run" "$engine" > build.log 2>&1

ngspice -b "$here/accumulator_cosim.sp" > cosim.log 2>&1
if grep -q -i -E "timestep too small|simulation\(s\) aborted|failed" cosim.log; then
  echo "run_cosim.sh: cosim.log reports an aborted run or a failed measure" >&2
  exit 1
fi

# expected codes at the five instants of the deck
status=0
for expect in code_reset=256 code_fast=255 code_fast_end=255 code_slow=255 code_back=256; do
  name=${expect%=*}
  value=$(awk -v name="$name" '$1 == name { printf "%d", $3 + 0.5 }' cosim.log)
  if [[ "$value" == "${expect#*=}" ]]; then
    echo "$name $value ok"
  else
    echo "$name ${value:-missing}, expected ${expect#*=}"
    status=1
  fi
done
grep -E "^step_delay" cosim.log
exit "$status"
