#!/bin/sh
# Runs the kit's stock OpenROAD flow (ORFS) on hubal_cal into build/flow/ and writes the routed
# netlist in kit cells, build/flow/hubal_cal_routed.spice. Needs ORFS (FLOW_HOME, default
# /opt/orfs/flow), yosys and PDK_ROOT (default /opt/pdk).
set -eu
cd "$(dirname "$0")/.."
ROOT=$(pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
: "${NUM_CORES:=2}"
CELLS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
OUT=build/flow
FINAL=$OUT/results/ihp-sg13g2/hubal_cal/base
rm -rf $OUT
mkdir -p $OUT
start=$(date +%s)

env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/rtl/flow/config.mk" FLOW_ROOT="$ROOT" \
    WORK_HOME="$ROOT/$OUT" NUM_CORES="$NUM_CORES" finish > $OUT/flow.log 2>&1 ||
    { tail -30 $OUT/flow.log; echo "flow.sh: the flow failed, see $OUT/flow.log" >&2; exit 1; }
test -s $FINAL/6_final.v || { echo "flow.sh: no $FINAL/6_final.v" >&2; exit 1; }

# Routed netlist in kit cells, in the form of build/rtl/hubal_cal_cells.spice. The flow's
# 6_final.v leaves out its physical-only cells (the sg13g2_fill_* filler, whose kit
# subcircuits are empty) and keeps its buffers.
awk '/^\.subckt sg13g2_/ {
    pins = $3; for (i = 4; i <= NF; i++) pins = pins ", " $i
    print "(* blackbox *) module " $2 " (" pins ");"
    for (i = 3; i <= NF; i++) print "  inout " $i ";"
    print "endmodule"
}' $CELLS/spice/sg13g2_stdcell.spice > $OUT/sg13g2_pins.v
yosys -q -l $OUT/spice.log rtl/flow/spice.ys
# OpenROAD orders the ports by name: put them in the order of the synthesised netlist,
# and tie the last two pins of each instance to VDD and VSS as rtl/build.sh does.
PORTS="clk rst_n cal_en cmp code_0_ code_1_ code_2_ code_3_ code_4_ done pd rst conn flp swp"
have=$(grep '^\.SUBCKT hubal_cal ' $OUT/hubal_cal_routed_raw.spice | cut -d' ' -f3- | tr ' ' '\n' | sort | tr '\n' ' ')
want=$(echo $PORTS | tr ' ' '\n' | sort | tr '\n' ' ')
[ "$have" = "$want" ] || { echo "flow.sh: the routed netlist's ports are $have" >&2; exit 1; }
sed -E -e 's/ _NC[0-9]+ _NC[0-9]+ (sg13g2_[a-z0-9_]+)$/ VDD VSS \1/' \
    -e "s/^\\.SUBCKT hubal_cal .*\$/.SUBCKT hubal_cal $PORTS VDD VSS/" \
    $OUT/hubal_cal_routed_raw.spice > $OUT/hubal_cal_routed.spice
if grep -E '^X' $OUT/hubal_cal_routed.spice | grep -v -q ' VDD VSS sg13g2_'; then
    echo "flow.sh: an instance has no supply pins" >&2
    exit 1
fi

end=$(date +%s)
times > $OUT/times.txt
echo "wall $((end - start))s" >> $OUT/times.txt
echo "flow.sh: $FINAL/6_final.odb and $OUT/hubal_cal_routed.spice in $((end - start)) s"
