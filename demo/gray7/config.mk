# ORFS configuration of the Gray counter; `make gray7` in the project root runs it
GRAY7_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = gray7
export DESIGN_NICKNAME = gray7
export PLATFORM = ihp-sg13g2

# the structural netlist is the synthesis result
export SYNTH_NETLIST_FILES = $(GRAY7_ROOT)/demo/gray7/gray7.v
export SDC_FILE = $(GRAY7_ROOT)/demo/gray7/constraint.sdc

OUR_CELLS = lo_tspc_dfsbp_1 lo_mtspc_dfsbp_1 lo_tspc_div2_1 lo_cml2cmos_1

# the site file comes first, since our double-height cells name its site
export ADDITIONAL_LEFS = $(GRAY7_ROOT)/lef/localclockcells_sites.lef \
	$(foreach cell,$(OUR_CELLS),$(GRAY7_ROOT)/cells/$(cell)/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(OUR_CELLS),$(GRAY7_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(GRAY7_ROOT)/lib/localclockcells_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(GRAY7_ROOT)/lib/localclockcells_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(GRAY7_ROOT)/lib/localclockcells_fast_1p32V_125C.lib
export ADDITIONAL_SITES = lo_site_dh

# a kit buffer on a CML or VBN net would pass DRC and LVS and kill the signal, and the resizer would swap one
# flip-flop for the other (same pins and function), so nothing is buffered, resized or swapped
export DONT_BUFFER_PORTS = 1
export DONT_USE_CELLS += $(OUR_CELLS)
export POST_PDN_TCL = $(GRAY7_ROOT)/demo/gray7/dont_touch.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1
export SKIP_LAST_GASP = 1

# a die under about 35 um wide leaves no room for the TopMetal1 straps
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20.16 22.68 79.68 79.38
export PLACE_DENSITY = 0.5

export IO_PLACER_H = Metal3
export IO_PLACER_V = Metal2
