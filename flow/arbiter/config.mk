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

# drt lands Via1 inside Metal1 pins (ORFS passes these to pin_access and detailed_route): without
# it, a pin with in-cell Metal2 in its port (tb_ebuf_16's A) has no valid access pattern at most
# row phases (DRT-0085). Only here: with it, the kit-only variant loses a kit pin (DRT-0073 on
# sg13g2_nand4_1 A). tests/cases/pin_access/pin_access.tcl runs with the same (tallybus.pinaccess).
export VIA_IN_PIN_MIN_LAYER = Metal1
export VIA_IN_PIN_MAX_LAYER = Metal1
