# Calibration logic

`hubal_cal.sv` is the SAR controller of the replica and `hubal_cal_cosim.sv` is the wrapper that ngspice runs through d_cosim. The wrapper has one input and one output vector because the co-simulation loaders can reorder scalar ports.

## Building

Run `rtl/build.sh` from anywhere. It needs iverilog, yosys and `PDK_ROOT` (default /opt/pdk) and writes only into `build/rtl/`:

| File | Contents |
|---|---|
| hubal_cal.vvp | Icarus model of hubal_cal_cosim for `simulation="ivlng"` |
| hubal_cal_mapped.v | gate netlist in kit cells |
| hubal_cal_cells.spice | the same netlist as `.subckt hubal_cal`, supplies VDD and VSS last |
| hubal_cal.stat | cell count and area from the typical Liberty |
| sg13g2_pins.v | blackbox stubs in the pin order of the kit's SPICE subcircuits |

Yosys leaves the supply pins of every instance unconnected, so build.sh ties the last two pins of each instance to VDD and VSS. Every subcircuit in the kit's netlist ends in `VDD VSS`, and the script stops if an instance does not.

## Co-simulation vectors

In a d_cosim instance the first node of each list is the vector's MSB. The lines below are those of `benches/cosim_smoke.sp`:

```
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hubal_cal.vvp"]
acal [cmp cal_en rst_n clk] [swp flp conn rst pd done code4 code3 code2 code1 code0] cal_logic
```

| Vector | Bits |
|---|---|
| din[3:0] | cmp, cal_en, rst_n, clk |
| dout[10:0] | swp, flp, conn, rst, pd, done, code[4:0] |

signoff replaces `$ROOT` with the project root and copies the model beside the run. For a hand run in ngspice, replace `$ROOT` with the absolute path of the checkout.

## Kit-cell netlist

The port order of `hubal_cal_cells.spice` is

```
clk rst_n cal_en cmp code_0_ code_1_ code_2_ code_3_ code_4_ done pd rst conn flp swp VDD VSS
```

The typical synthesis has 137 cells, of which 25 are sg13g2_dfrbpq_1 flip-flops. `benches/logic_leak.sp` holds the netlist in its reset state with the clock stopped and prints its supply current as `idd_na`.
