# bus_arbiter with the tally-bus cells (cells_tb.v): our LEF, Liberty per corner,
# GDS and CDL are added to the kit's views.
export DESIGN_NICKNAME = arbiter
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk
export VERILOG_FILES = $(ARB_DIR)/bus_arbiter.v $(ARB_DIR)/cells_tb.v

export ADDITIONAL_LEFS      = $(TB_REPO)/lib/lef/tally_bus.lef
export ADDITIONAL_TYP_LIBS  = $(TB_REPO)/lib/liberty/tally_bus_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(TB_REPO)/lib/liberty/tally_bus_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(TB_REPO)/lib/liberty/tally_bus_fast_1p32V_m40C.lib
export ADDITIONAL_GDS       = $(TB_BUILD)/gds/tally_bus.gds
