#!/usr/bin/env bash
# Usage: run_loop.sh RUN_DIR [preset error, fraction] [phase error, UI] [auto]
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
run=${1:?run folder}
error=${2:-0.003}
phase=${3:-0.2}
gear_option=()
[[ "${4:-}" == auto ]] && gear_option=(--auto-gear)

mkdir -p "$run"
run=$(cd "$run" && pwd)
cd "$run"
: "${PDK_ROOT:?PDK_ROOT is not set}"
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi %s/asap7/models/osdi/bsimcmg.osdi\nsetcs sourcepath = ( $sourcepath %s/asap7/models/ngspice )\n' "$PDK_ROOT" "$PDK_ROOT" > .spiceinit
"$root/rtl/cosim/build.sh" "$run"

# a run that aborts can still exit 0, so every step checks its log
check() {
  if grep -q -i -E "timestep too small|simulation\(s\) aborted|fatal" "$1"; then
    echo "run_loop.sh: $1 reports an aborted run" >&2
    exit 1
  fi
}

ngspice -b "$here/loop_freerun.sp" > freerun.log 2>&1
check freerun.log
python3 "$here/loop_start.py" freerun.log loop_start.inc --error "$error" --phase "$phase" "${gear_option[@]}"

ngspice -b "$here/loop_acquire.sp" > acquire.log 2>&1
check acquire.log
python3 "$here/loop_report.py" loop_acquire.raw --table 24 | tee report.txt
