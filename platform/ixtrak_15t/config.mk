# IXTRAK_BUILD names the build folder of the library (absolute); the technology
# LEF and the merged cell LEF are written there by make_lefs.py
export PROCESS = 130
export PLATFORM_BUILD = $(IXTRAK_BUILD)/block/platform

export TECH_LEF = $(PLATFORM_BUILD)/ixtrak_15t.tlef
export SC_LEF = $(PLATFORM_BUILD)/ixtrak_15t_merged.lef
export LIB_FILES = $(IXTRAK_BUILD)/lib/ixtrak_15t__tt_025C_1v80.lib
export GDS_FILES = $(wildcard $(IXTRAK_BUILD)/gds/ixtrak_15t__*.gds)

export DONT_USE_CELLS =
export FILL_CELLS = ixtrak_15t__fill_8 ixtrak_15t__fill_4 ixtrak_15t__fill_2 ixtrak_15t__fill_1

export TIEHI_CELL_AND_PORT = ixtrak_15t__tie_1 HI
export TIELO_CELL_AND_PORT = ixtrak_15t__tie_1 LO
export MIN_BUF_CELL_AND_PORTS = ixtrak_15t__buf_8 A X

# floorplan
export PLACE_SITE = ixtrak_15t
# initialize_floorplan lays the double rows over pairs of rows from the bottom of the core,
# whose bottom rail is VGND, as inv_32 needs
export ADDITIONAL_SITES = ixtrak_15t_double
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = ixtrak_15t__tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# netlist as written: no resizing, buffering, or repair of design and timing
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/dont_touch.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 0
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# place and route
export PLACE_DENSITY ?= 0.75
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met1
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# extraction rules and the GDS layer map are the sky130hd platform's:
# the metal stack is the kit's
export RCX_RULES = $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt

export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
