export DESIGN_NAME = tree128
export DESIGN_NICKNAME = tree128
export PLATFORM = ixtrak_15t
export PLATFORM_DIR = $(IXTRAK_ROOT)/platform/ixtrak_15t

export SYNTH_NETLIST_FILES = $(IXTRAK_BUILD)/block/tree128/tree128.v
export SDC_FILE = $(IXTRAK_ROOT)/block/tree128/constraint.sdc

include $(IXTRAK_BUILD)/block/tree128/floorplan.mk
