# ORFS platform config for the nibbletree library (PLATFORM=ihp-sg13g2, PLATFORM_DIR = a folder built
# at run time by demo/make_platform.sh from our committed views plus the kit's technology files).
export PROCESS = ihp-sg13g2
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/nibbletree.lef
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/nibbletree_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/nibbletree_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/nibbletree_fast_1p32V_m40C.lib
export LIB_FILES ?= $(TYP_LIB_FILES)
export GDS_FILES = $(PLATFORM_DIR)/gds/nibbletree.gds
export CDL_FILE = $(PLATFORM_DIR)/cdl/nibbletree.cdl
export DONT_USE_CELLS ?=
export FILL_CELLS ?= nt_fill_1 nt_fill_2 nt_fill_4
export TIEHI_CELL_AND_PORT = nt_tiehi L_HI
export TIELO_CELL_AND_PORT = nt_tielo L_LO
export MIN_BUF_CELL_AND_PORTS = nt_buf_2 A X
export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_latch.v
export CLKGATE_MAP_FILE = $(PLATFORM_DIR)/cells_clkgate.v
export ABC_DRIVER_CELL = nt_buf_4
export ABC_LOAD_IN_FF = 6.0
ifeq ($(origin ABC_CLOCK_PERIOD_IN_PS), undefined)
  ifneq ($(wildcard $(SDC_FILE)),)
    export ABC_CLOCK_PERIOD_IN_PS ?= $(shell sed -nE "s/^set clk_period (.+)|.* -period (.+) .*/\1\2/p" $(SDC_FILE) | head -1 | awk '{print $$1*1000}')
  endif
endif
export MATCH_CELL_FOOTPRINT = 1
export PLACE_SITE = NibbleSite
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export CORE_MARGIN ?= 17.5
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PLACE_DENSITY ?= 0.65
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
