flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = shaper
export PLATFORM    = sky130hd

export VERILOG_FILES = $(flow_dir)/../rtl/shaper.sv
export SDC_FILE      = $(flow_dir)/constraint.sdc

# floorplan
export DIE_AREA  = 0 0 220 220
export CORE_AREA = 10 10 210 210

# a target of 0.45 against the platform's 0.60 leaves the router room, and
# detailed routing of the rank logic then takes a third less time; the placer
# lifts the target to about 0.51 (GPL-0302) and timing-driven placement further
export PLACE_DENSITY = 0.45

# timing corners
# the slow library is the cold one, because ss cells on this kit are slower at
# -40 c than at 100 c and the dac is specified down to -40 c
lib_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold is repaired on global-route parasitics, and the margin covers the
# change to the extracted ones
export HOLD_SLACK_MARGIN = 0.1

# the global router counts 20 % of met1 and 70 % of met2 as free, against 80 %
# of every layer in the platform, and detailed placement pads each cell by a
# site, so that detailed routing starts with far fewer violations to repair;
# the flow takes half the time with the same slack
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl
