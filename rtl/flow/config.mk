# Stock ORFS flow of hubal_cal on ihp-sg13g2; rtl/flow.sh sets FLOW_ROOT and WORK_HOME
export DESIGN_NAME = hubal_cal
export DESIGN_NICKNAME = hubal_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_ROOT)/rtl/hubal_cal.sv
export SDC_FILE = $(FLOW_ROOT)/rtl/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# No FSM recoding: the registers stay those of the RTL (25 flip-flops, phase in binary),
# as in rtl/synth.ys, so the leakage bench can load them by name
export SYNTH_ARGS = -nofsm

# The flow repairs both corners, not one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# A small floorplan: about 2200 um2 of cells in a 75 um square core (40%) inside the ring margin
export DIE_AREA = 0 0 110 110
export CORE_AREA = 17.5 17.5 92.5 92.5
export PLACE_DENSITY = 0.55

# Liberty's fanout limit of 8 binds the clock tree: small leaf clusters, buffered root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a lighter layer adjustment for global routing
export MAKE_TRACKS = $(FLOW_ROOT)/rtl/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/rtl/flow/fastroute.tcl

# Filler only: decap cells leak
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
