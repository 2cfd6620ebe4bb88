#!/bin/sh
# ------------------------------------------------------------------
# netlists.sh : product netlists with the like-device bias
# ------------------------------------------------------------------
set -e
cd "$(dirname "$0")/../.."
test -f build/netlist/comp_stage.spice

rm -rf build/like
mkdir -p build/like
for netlist in build/netlist/*.spice; do
    name=$(basename "$netlist")
    ln -s "../netlist/$name" "build/like/$name"
done

rm build/like/comp_bias.spice
ln -s ../../sim/like/comp_bias.spice build/like/comp_bias.spice
rm build/like/comp_stage.spice
ln -s ../../sim/like/comp_stage.spice build/like/comp_stage.spice
