#!/usr/bin/env bash
# Usage: build.sh OUTDIR [icarus|verilator]
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
rtl=$(dirname "$here")
out=${1:?output folder}
engine=${2:-icarus}
sources=("$rtl/tracking_accumulator.sv" "$here/tracking_accumulator_cosim.sv")

mkdir -p "$out"
out=$(cd "$out" && pwd)
case "$out/" in
  "$rtl"/*) echo "build.sh: output folder must lie outside the source tree" >&2; exit 2 ;;
esac

case "$engine" in
  icarus)
    iverilog -g2012 -Wall -s tracking_accumulator_cosim -o "$out/tracking_accumulator_cosim.vvp" "${sources[@]}"
    model="simulation=\"ivlng\" sim_args=[\"$out/tracking_accumulator_cosim.vvp\"]"
    ;;
  verilator)
    # vlnggen names its library after the first source and builds in the working folder
    cp "$here/tracking_accumulator_cosim.sv" "$out/tracking_accumulator_cosim.v"
    cp "$rtl/tracking_accumulator.sv" "$out/"
    (cd "$out" && ngspice vlnggen -- --top-module tracking_accumulator_cosim -Wno-fatal \
      tracking_accumulator_cosim.v tracking_accumulator.sv)
    model="simulation=\"$out/tracking_accumulator_cosim.so\""
    ;;
  *)
    echo "build.sh: engine is icarus or verilator" >&2; exit 2 ;;
esac

# decks include this model line; its delay is kept off the picosecond grid like every XSPICE delay
echo ".model accumulator d_cosim $model delay=2.013p" > "$out/accumulator.model"
