export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CONTROLLER_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE = $(CONTROLLER_ROOT)/flow/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
# The kit's mux2 takes 0.7 ns at the slow library between cmp and the decision
# registers, where nand and aoi gates take under half of that.
export DONT_USE_CELLS += sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__mux2_2 sky130_fd_sc_hd__mux2_4 \
  sky130_fd_sc_hd__mux2_8 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__mux2i_4
# Without dfrtn_1 the falling-edge registers map to dfrtp_1 behind a clock
# inverter, which at the slow library has about 0.1 ns less setup time and
# clock-to-output delay.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfrtn_1

# timing libraries
KIT_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
# ss at 1.60 V covers the ss corner's 1.71 V; the kit's next one, 1.76 V, is faster than the corner
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
# The fastest ff library of the kit bounds hold: its 1.95 V is above the ff
# corner's 1.89 V, and at that supply -40 C is faster than 100 C.
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export OR_SEED = 1
# the macro's control-line buffers follow the ports, so no buffer goes before them
export DONT_BUFFER_PORTS = 1
export POST_FLOORPLAN_TCL = $(CONTROLLER_ROOT)/flow/post_floorplan.tcl

# clock tree: the tree builder's root buffer, with the network below it built by post_cts.tcl;
# its latency counts against every output budget
export CTS_ARGS = -repair_clock_nets -dont_use_dummy_load -root_buf sky130_fd_sc_hd__clkbuf_16 \
  -buf_list sky130_fd_sc_hd__clkbuf_8

# timing repair against budgets that count the tree
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL = $(CONTROLLER_ROOT)/flow/pre_cts.tcl
export POST_CTS_TCL = $(CONTROLLER_ROOT)/flow/post_cts.tcl
export POST_GLOBAL_ROUTE_TCL = $(CONTROLLER_ROOT)/flow/post_global_route.tcl
# repair goes on until each path has 0.2 ns to spare, which sizes up the gates between cmp
# and the decision registers
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
