# column16: the client's 16-pixel column from Skerro cells, for OpenROAD-flow-scripts
# on platform ihp-sg13g2, placed freely at a production utilization.  Run it with
# `skerro block column16 [--tracks platform|techlef]` (skerro/flow/block.py),
# which sets the SKERRO_* variables below.
export DESIGN_NAME = $(SKERRO_DESIGN)
export DESIGN_NICKNAME = $(SKERRO_DESIGN)
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SKERRO_VERILOG)
export SDC_FILE = $(SKERRO_BLOCK_DIR)/column16.sdc

# The kit's own views, not the platform's older copies (kit-notes).
export TECH_LEF = $(SKERRO_KIT_STDCELL)/lef/sg13g2_tech.lef
export SC_LEF = $(SKERRO_KIT_STDCELL)/lef/sg13g2_stdcell.lef
export GDS_FILES = $(SKERRO_KIT_STDCELL)/gds/sg13g2_stdcell.gds $(ADDITIONAL_GDS)
export TYP_LIB_FILES = $(SKERRO_KIT_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(ADDITIONAL_TYP_LIBS)
export SLOW_LIB_FILES = $(SKERRO_KIT_STDCELL)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES = $(SKERRO_KIT_STDCELL)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib $(ADDITIONAL_FAST_LIBS)

# The Skerro cells (ADDITIONAL_LIBS is ignored on this platform); empty for the kit column.
export ADDITIONAL_LEFS = $(SKERRO_LEFS)
export ADDITIONAL_GDS = $(SKERRO_GDS)
export ADDITIONAL_TYP_LIBS = $(SKERRO_TYP_LIBS)
export ADDITIONAL_SLOW_LIBS = $(SKERRO_SLOW_LIBS)
export ADDITIONAL_FAST_LIBS = $(SKERRO_FAST_LIBS)

# Floorplan from the utilization, the platform's core margin, ring and power grid
# (pdn.tcl of the platform), and its routing tracks unless `--tracks techlef`
# gives the tech LEF's (SKERRO_MAKE_TRACKS, empty: the platform's make_tracks.tcl).
export CORE_UTILIZATION = $(SKERRO_UTILIZATION)
export CORE_ASPECT_RATIO = 1
ifneq ($(SKERRO_MAKE_TRACKS),)
export MAKE_TRACKS = $(SKERRO_MAKE_TRACKS)
endif
export PLACE_DENSITY = $(SKERRO_PLACE_DENSITY)

# Keep the Skerro buffers (X = A) as instantiated, and the kit column's delay gates.
export PRE_FLOORPLAN_TCL = $(SKERRO_BLOCK_DIR)/../allcells/dont_touch.tcl

# Fill cells only: kit decaps break M1.b in the kit DRC.
export FILL_CELLS = $(SKERRO_FILL_CELLS)

# No CTS dummy loads (an inverter with an open output fails the LVS pin check).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# Pin access once, in global routing; the detailed router reuses it.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# The flow may not pick Skerro cells on its own.
export DONT_USE_CELLS += skr_*
