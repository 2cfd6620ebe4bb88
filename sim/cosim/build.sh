#!/bin/sh
# ------------------------------------------------------------------
# build.sh : joist_logic shared object for d_cosim
# ------------------------------------------------------------------
#
# usage: sim/cosim/build.sh [output folder]   (default build/cosim)

set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-build/cosim}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# vlnggen names its output after the first .v file and skips .sv, so a
# one-line .v wrapper in the output folder gives joist_logic.so.
cd "$out"
rm -rf joist_logic_obj_dir joist_logic.so inputs.h
{
    echo "\`include \"$root/rtl/joist_ctrl.sv\""
    echo "\`include \"$root/rtl/joist_regs.sv\""
    echo "\`include \"$root/rtl/joist_logic.sv\""
} > joist_logic.v

ngspice vlnggen -- --top-module joist_logic joist_logic.v > vlnggen.log 2>&1 || true

if [ ! -f joist_logic.so ]; then
    tail -n 30 vlnggen.log
    echo "build.sh: no joist_logic.so in $out" >&2
    exit 1
fi
echo "$out/joist_logic.so"
