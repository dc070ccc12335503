# ORFS design configuration of the wake sequencer (sky130hd); paths come from seq/flow/run_flow.py.
export DESIGN_NAME = stailgm_wake
export DESIGN_NICKNAME = stailgm_wake
export PLATFORM = sky130hd

export SYNTH_NETLIST_FILES = $(SEQ_NETLIST)
export VERILOG_FILES = $(SEQ_NETLIST)
export SDC_FILE = $(SEQ_SDC)

# Slow and fast corners of the kit Liberty, timed and repaired together.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# 24 cells: a fixed 50 um square keeps one met4 and one met5 strap of the stock grid on the core.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.4
# One site either side of each cell: conb_1 beside some cells breaks npc.2.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The cells' own drivers face the ports (SLEEP's inverter drives the header gate directly).
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(SEQ_FLOW_DIR)/keep_drivers.tcl
# Seven sinks: the smallest clock buffers and no dummy loads keep the asleep leakage down.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
	-buf_list sky130_fd_sc_hd__clkbuf_1 -root_buf sky130_fd_sc_hd__clkbuf_1

# EN gates the clock ahead of the registers, where report_checks -from never ends.
export SKIP_REPORT_METRICS = 1
