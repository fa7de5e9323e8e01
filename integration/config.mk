# paths
PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
INTEGRATION := $(PROJECT)/integration

export DESIGN_NAME = sampler_top
export PLATFORM = sky130hd
export VERILOG_FILES = $(INTEGRATION)/sampler_top.sv $(PROJECT)/cells/sampler.v
export SDC_FILE = $(INTEGRATION)/constraint.sdc

# macro views
# the abstract and layout that make layout writes; SAMPLER_LEF and SAMPLER_GDS
# in the environment point elsewhere
SAMPLER_LEF ?= $(PROJECT)/build/layout/sampler.lef
SAMPLER_GDS ?= $(PROJECT)/build/layout/sampler.gds
export ADDITIONAL_LEFS = $(SAMPLER_LEF)
export ADDITIONAL_GDS = $(SAMPLER_GDS)

# floorplan
# the core starts on the site and row grid that initialize_floorplan snaps to
export DIE_AREA = 0 0 232.30 299.20
export CORE_AREA = 4.60 5.44 227.70 293.76

# macro placement
# the x origin is a common multiple of the metal2 and metal3 pitches (0.46 and
# 0.68 um), so the south pins are on track on either layer. The two y origins
# are 13.6 um apart, half the pitch of the stock metal5 straps, and 20 metal3
# pitches, so the west and east pins stay on track at both
PLACEMENT ?= lower
SAMPLER_X = 31.28
SAMPLER_Y_lower = 31.28
SAMPLER_Y_upper = 44.88
ifeq ($(SAMPLER_Y_$(PLACEMENT)),)
$(error PLACEMENT must be lower or upper, not $(PLACEMENT))
endif
export SAMPLER_ORIGIN = $(SAMPLER_X) $(SAMPLER_Y_$(PLACEMENT))
export MACRO_PLACEMENT_TCL = $(INTEGRATION)/placement.tcl

# the macro placer still runs on the fixed macro, and its stock 40 um halo
# does not fit this core
export MACRO_PLACE_HALO = 2 2

# analog nets
# no port buffers, and the nets kept from every repair step
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(INTEGRATION)/dont_touch.tcl
export IO_CONSTRAINTS = $(INTEGRATION)/pins.tcl
export PRE_IO_PLACEMENT_TCL = $(INTEGRATION)/analog_pins.tcl

# power grid
export PDN_TCL = $(INTEGRATION)/pdn.tcl

export NUM_CORES = 1
