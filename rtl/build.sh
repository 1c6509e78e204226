#!/bin/sh
# Builds the co-simulation model and the kit-cell netlist of hubal_cal into build/rtl/
set -eu
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
CELLS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
OUT=build/rtl
mkdir -p $OUT

# Icarus model for d_cosim
iverilog -g2012 -s hubal_cal_cosim -o $OUT/hubal_cal.vvp rtl/hubal_cal_cosim.sv rtl/hubal_cal.sv

# pin stubs in the order of the kit's subcircuits
ln -sf $CELLS/lib/sg13g2_stdcell_typ_1p20V_25C.lib $OUT/stdcell_typ.lib
awk '/^\.subckt sg13g2_/ {
    pins = $3; for (i = 4; i <= NF; i++) pins = pins ", " $i
    print "(* blackbox *) module " $2 " (" pins ");"
    for (i = 3; i <= NF; i++) print "  inout " $i ";"
    print "endmodule"
}' $CELLS/spice/sg13g2_stdcell.spice > $OUT/sg13g2_pins.v

# synthesis
yosys -q -l $OUT/synth.log rtl/synth.ys

# Every kit subcircuit ends in VDD VSS, which Yosys leaves as the last two
# unconnected pins of each instance. Tie them and add them to the ports.
sed -E -e 's/ _NC[0-9]+ _NC[0-9]+ (sg13g2_[a-z0-9_]+)$/ VDD VSS \1/' \
    -e 's/^(\.SUBCKT hubal_cal .*)$/\1 VDD VSS/' \
    $OUT/hubal_cal_raw.spice > $OUT/hubal_cal_cells.spice
if grep -E '^X' $OUT/hubal_cal_cells.spice | grep -v -q ' VDD VSS sg13g2_'; then
    echo "build.sh: an instance has no supply pins" >&2
    exit 1
fi
