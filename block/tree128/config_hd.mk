# the same tree of the kit's sky130_fd_sc_hd cells, placed for the pin-access comparison
export DESIGN_NAME = tree128
export DESIGN_NICKNAME = tree128
export PLATFORM = sky130hd

export SYNTH_NETLIST_FILES = $(IXTRAK_BUILD)/block_hd/tree128/tree128.v
export SDC_FILE = $(IXTRAK_ROOT)/block/tree128/constraint.sdc

export PRE_FLOORPLAN_TCL = $(IXTRAK_ROOT)/platform/ixtrak_15t/dont_touch.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 0
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export PLACE_DENSITY = 0.75

include $(IXTRAK_BUILD)/block_hd/tree128/floorplan.mk
