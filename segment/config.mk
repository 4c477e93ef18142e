# Pad-frame segment for OpenROAD-flow-scripts
export SEGMENT_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_DIR := $(realpath $(SEGMENT_DIR)/..)

export DESIGN_NAME = ucp_segment
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(SEGMENT_DIR)/rtl/ucp_segment.v
export SDC_FILE      = $(SEGMENT_DIR)/ucp_segment.sdc

# The kit's I/O cells from the kit itself, whose Liberty has the analog pad that the platform's copy lacks,
# and the Ucoupe pads after them, because their LEF takes its site from the kit's
export FOOTPRINT_TCL = $(SEGMENT_DIR)/footprint.tcl
export LOAD_ADDITIONAL_FILES = 0
KIT_IO = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_io
UCOUPE_CELLS = ucp_in_cc ucp_bidir_cc ucp_clamp_iovdd ucp_fill10 ucp_ground_iovss ucp_ground_vss ucp_clamp_vdd \
  ucp_fill1 ucp_fill2 ucp_fill5
export ADDITIONAL_LEFS = $(KIT_IO)/lef/sg13g2_io.lef $(PLATFORM_DIR)/lef/bondpad_70x70.lef \
  $(foreach cell,$(UCOUPE_CELLS),$(PROJECT_DIR)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(KIT_IO)/gds/sg13g2_io.gds $(PLATFORM_DIR)/gds/bondpad_70x70.gds \
  $(foreach cell,$(UCOUPE_CELLS),$(PROJECT_DIR)/build/gds/$(cell).gds)
export ADDITIONAL_SLOW_LIBS = $(KIT_IO)/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib \
  $(PROJECT_DIR)/lib/ucp_io_slow_1p08V_3p00V_125C.lib
export ADDITIONAL_TYP_LIBS = $(KIT_IO)/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib \
  $(PROJECT_DIR)/lib/ucp_io_typ_1p20V_3p30V_25C.lib

# A 1 mm2 die, within which the kit's DRC runs untiled
export DIE_AREA  = 0 0 1000 1000
export CORE_AREA = 345 345 655 655

export PLACE_DENSITY = 0.35
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
