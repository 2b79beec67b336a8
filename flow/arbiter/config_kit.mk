# Kit-only comparison variant: same RTL, kit drivers/keepers/muxes (cells_kit.v).
export DESIGN_NICKNAME = arbiter_kit
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk
export VERILOG_FILES = $(ARB_DIR)/bus_arbiter.v $(ARB_DIR)/cells_kit.v
