# jindamp_cal in the kit's stock OpenROAD flow (ORFS design configuration).

JINDAMP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
JINDAMP_ROOT := $(abspath $(JINDAMP_FLOW)/../..)
KIT_LIB      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = jindamp_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(JINDAMP_ROOT)/rtl/jindamp_cal.sv
export SDC_FILE           = $(JINDAMP_FLOW)/constraint.sdc
# typedef enum and unique case: Yosys's built-in slang front end reads them as written
export SYNTH_HDL_FRONTEND = slang

# the kit's own Liberty (revision 0.1.4; the platform keeps a copy of 0.1.3)
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
# repair both corners: setup binds at slow, hold at fast
export CORNERS = slow fast
# 0.1 ns over zero, so that hold still holds on the extracted wires after routing
export HOLD_SLACK_MARGIN = 0.1

# About 160 cells, 2,420 um2 with the flow's buffers: a 60 um core (67% used), on the
# site and row grid (0.48 x 3.78 um), inside the platform's 17.5 um for the TopMetal rings
export DIE_AREA  = 0 0 95.52 98.28
export CORE_AREA = 17.76 18.9 77.76 79.38
export PLACE_DENSITY = 0.75

# Liberty's fanout limit of 8 binds the clock tree as well (clusters of 8, buffers 100 um
# apart). The platform's CTS options are given whole so that no dummy load is added: a
# dummy's output drives no net, and the timing sessions refuse a driver without parasitics.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -dont_use_dummy_load

# tracks on the cells' own grid (0.48 um sites, 3.78 um rows = 9 x 0.42 um)
export MAKE_TRACKS   = $(JINDAMP_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(JINDAMP_FLOW)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
