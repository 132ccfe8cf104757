# ----------------------------------------------------------------------------
# config.mk  OpenROAD-flow-scripts set-up of exs_demo
# ----------------------------------------------------------------------------

ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
CELLS ?= exs_fa_mirror_1

export DESIGN_NAME = exs_demo
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(ROOT)/build/block/exs_demo.v
export SDC_FILE      = $(ROOT)/blocks/exs_demo/exs_demo.sdc

# Library views. The site LEF comes first, so that the cells find their site.
# ADDITIONAL_LIBS is not read on ihp-sg13g2, so each corner gets its own list.
export ADDITIONAL_LEFS      = $(ROOT)/lef/ExsDoubleSite.lef $(CELLS:%=$(ROOT)/lef/%.lef)
export ADDITIONAL_TYP_LIBS  = $(ROOT)/lib/exsumma_tt_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ROOT)/lib/exsumma_ss_1p08V_125C.lib
export ADDITIONAL_GDS       = $(CELLS:%=$(ROOT)/build/gds/%.gds)
export ADDITIONAL_SITES     = ExsDoubleSite

# The core starts on the 7.56 um grid of the double rows and spans 30 single
# rows, because the floorplan snaps a double-height core to that grid and an
# odd row count leaves half a double row.
export DIE_AREA  = 0 0 158.76 158.76
export CORE_AREA = 22.68 22.68 135.96 136.08

export PLACE_DENSITY = 0.40
export USE_FILL      = 1
