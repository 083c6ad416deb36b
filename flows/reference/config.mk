# ORFS design config for the reference block: rtl/rca.v (N = 8) on sky130_fd_sc_hd.
# make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> FLOW_VARIANT=fa|nofa USE_FA=1|0 WORK_HOME=<build dir>
export DESIGN_NAME     = rca
export DESIGN_NICKNAME = rca
export PLATFORM        = sky130hd
export DESIGN_DIR     := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES   = $(abspath $(DESIGN_DIR)../../rtl/rca.v)
export SDC_FILE        = $(DESIGN_DIR)constraint.sdc
# A tiny block with CORE_UTILIZATION could end up smaller than the PDN strap
# pitch (met4 27.14 um, met5 27.2 um): fix die and core instead.
export DIE_AREA        = 0 0 80 80
export CORE_AREA       = 10 10 70 70
export PLACE_DENSITY   = 0.5
# fa_1 comes from extract_fa + techmap with ADDER_MAP_FILE, not from ABC, and
# DONT_USE_CELLS is not applied to that techmap: empty the map file to forbid it.
USE_FA ?= 1
ifeq ($(USE_FA),0)
export ADDER_MAP_FILE :=
export DONT_USE_CELLS += sky130_fd_sc_hd__fa_* sky130_fd_sc_hd__ha_*
endif
# Without this ORFS buffers every port at placement, which pollutes a
# cell-for-cell comparison with the itsy-slice macro.
export DONT_BUFFER_PORTS = 1
