# allcells: the every-cell check block (each Skerro cell twice among kit cells),
# for OpenROAD-flow-scripts on ihp-sg13g2, placed freely.  Run it with
# `skerro block allcells [--tracks techlef|platform]` (skerro/flow/block.py), which
# sets the SKERRO_* variables below: the cell views, the floorplan and the
# routing tracks, all written into build/block/allcells at run time.
export DESIGN_NAME = allcells
export DESIGN_NICKNAME = allcells
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SKERRO_VERILOG)
export SDC_FILE = $(SKERRO_BLOCK_DIR)/allcells.sdc

# The kit's own views, not the platform's older copies (kit-notes), so the block
# meets the same kit cells as the abutment and XOR checks.
export TECH_LEF = $(SKERRO_KIT_STDCELL)/lef/sg13g2_tech.lef
export SC_LEF = $(SKERRO_KIT_STDCELL)/lef/sg13g2_stdcell.lef
export GDS_FILES = $(SKERRO_KIT_STDCELL)/gds/sg13g2_stdcell.gds $(ADDITIONAL_GDS)
export TYP_LIB_FILES = $(SKERRO_KIT_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(ADDITIONAL_TYP_LIBS)
export SLOW_LIB_FILES = $(SKERRO_KIT_STDCELL)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES = $(SKERRO_KIT_STDCELL)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib $(ADDITIONAL_FAST_LIBS)

# The Skerro cells (ADDITIONAL_LIBS is ignored on this platform).
export ADDITIONAL_LEFS = $(SKERRO_LEFS)
export ADDITIONAL_GDS = $(SKERRO_GDS)
export ADDITIONAL_TYP_LIBS = $(SKERRO_TYP_LIBS)
export ADDITIONAL_SLOW_LIBS = $(SKERRO_SLOW_LIBS)
export ADDITIONAL_FAST_LIBS = $(SKERRO_FAST_LIBS)

# Die and core sized from the synthesized area; the routing tracks of the
# chosen set-up (SKERRO_MAKE_TRACKS empty: the platform's make_tracks.tcl).
export DIE_AREA = $(SKERRO_DIE_AREA)
export CORE_AREA = $(SKERRO_CORE_AREA)
ifneq ($(SKERRO_MAKE_TRACKS),)
export MAKE_TRACKS = $(SKERRO_MAKE_TRACKS)
endif

# Power: Metal1 rails and TopMetal1 straps; the platform's ring wants a 100 um core.
export PDN_TCL = $(SKERRO_BLOCK_DIR)/pdn.tcl
# Keep every Skerro instance as instantiated (no resizing, no buffer removal).
export PRE_FLOORPLAN_TCL = $(SKERRO_BLOCK_DIR)/dont_touch.tcl

# Fill cells only: kit decaps break M1.b in the kit DRC.
export FILL_CELLS = $(SKERRO_FILL_CELLS)

export PLACE_DENSITY = 0.60

# No CTS dummy loads: a dummy load is an inverter with its output open, and the
# extracted layout drops a floating pin, which skerro's LVS verdict (pin names
# compared on every circuit, to catch a lost gate contact) reports as missing.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# A small check block: plain global placement (the routability and timing loops
# cost minutes on 2 cores and buy nothing at this size).
export GPL_ROUTABILITY_DRIVEN = 0
export GPL_TIMING_DRIVEN = 0

# Pin access runs once, in global routing (ORFS's global_route.tcl), and its
# access points are stored in the database; the detailed router reuses them
# instead of computing them again (half of its time on this block).  The rest
# are ORFS's defaults for detailed_route.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# The flow may not pick Skerro cells on its own (the resizer took the clock
# buffers as data buffers): the block has exactly the Skerro instances of its Verilog.
export DONT_USE_CELLS += skr_*
