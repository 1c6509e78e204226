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

## Place and route

`rtl/flow.sh` (or `make flow`) runs the kit's stock OpenROAD flow from `/opt/orfs/flow` on hubal_cal and writes only into `build/flow/`. The settings are in `rtl/flow/config.mk` and the constraints in `rtl/flow/constraint.sdc`. The flow repairs at the slow and fast corners together (CORNERS = slow fast) with a 5% derate early and late, and synthesises with `-nofsm` so that the 25 registers keep their RTL names and binary phase code. The core is 75 um square inside the supply ring margin. Clock tree leaves hold 8 sinks at most because of the Liberty fanout limit of 8, routing tracks follow the cells' 0.48 um by 0.42 um grid, and the filler is sg13g2_fill cells only, because decap cells leak. Inputs and outputs are constrained at a fifth of the 244140.625 ns period, early and late. The run takes about 85 s on two cores.

| File | Contents |
|---|---|
| results/ihp-sg13g2/hubal_cal/base/6_final.odb, .gds, .v, .spef | routed design, its netlist without fillers and its extracted parasitics |
| hubal_cal_routed.spice | the routed netlist as `.subckt hubal_cal`, in the port order of `hubal_cal_cells.spice` |
| flow.log, times.txt | the flow's output and its run time |

The fillers have empty subcircuits in the kit, so the routed SPICE netlist leaves them out. It keeps the clock tree, port and fanout buffers. `benches/logic_leak.py` loads each flip-flop from the register it reaches through buffers and inverters, because port buffers leave a flop's output net without the register's name. The `flow` bench (`benches/flow.py`) takes the route violations from the detailed router's log and DRC report. It then times the final netlist with its SPEF in OpenSTA, one session for each corner, and prints `route_violations` and the setup and hold slack at both corners.
