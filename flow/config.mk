# Trim decoder on the stock flow

flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
project_dir := $(patsubst %/,%,$(dir $(flow_dir)))
STDCELL_LIB_DIR ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME = trim_decoder
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(project_dir)/rtl/trim_decoder.sv
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Liberty views
# Every view is the kit's own, a newer revision than the platform's copies. The flow repairs
# at both corners.
export LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The platform's power ring needs a core of about 100 um and 20 um around it. The core's
# corners sit on the site width (0.48 um) and the row height (3.78 um).
export DIE_AREA = 0 0 140.64 147.42
export CORE_AREA = 20.16 22.68 120.48 124.74

# Routing grid
# The platform's own tracks miss the cells' grid, which slows the detailed router.
export MAKE_TRACKS = $(flow_dir)/tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# Fill
# Filler goes in after detailed routing. The decap cells carry supply Metal1 over most of their
# height, which can short a route across the gap, so only plain fill is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
