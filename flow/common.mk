# Flow settings shared by the logic's blocks
export PLATFORM = sky130hd
SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# the RTL is SystemVerilog; -noabc: Yosys's coarse pass leaves the mapping to the flow's own abc run
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# repair and timing at the two ends of the macro's range (1.62-1.98 V, -40..105 C). Slow: ss at 1.60 V, the
# nearest below 1.62 V; at that supply the cells are slower cold than hot (temperature inversion: the routed
# col_logic has 0.3-0.5 ns less setup slack at -40 C than at 100 C, the hottest view there is), so the flow repairs
# at -40 C and the figures time 100 C too. Fast: ff at 1.95 V, -40 C, the fastest cells (least hold slack).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
SLOW_HOT_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
# hold repaired 0.1 ns past zero, so the routed layout keeps a margin
export HOLD_SLACK_MARGIN = 0.1

# no repair inside CTS: post_cts.tcl reads the SDC again with the tree's latencies, then repairs
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ALTCOLSD_FLOW)/post_cts.tcl
