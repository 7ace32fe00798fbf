CELLS = lo_tspc_dfsbp_1 lo_mtspc_dfsbp_1 lo_tspc_div2_1 lo_cml2cmos_1

# site of each cell that is not on the kit's CoreSite
SITE_lo_cml2cmos_1 = lo_site_dh
# a converter takes its input levels and VBN fixture from its [[cell]] entry of the sign-off configuration
CHAR_DEPS_lo_cml2cmos_1 = signoff/localclockcells.toml

export PDK = ihp-sg13g2
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

KLAYOUT = klayout
MAGIC = magic
PYTHON = python3

PACKAGE = $(wildcard localclockcells/*.py localclockcells/*/*.py)
NETLISTER = localclockcells/netlist.py localclockcells/params.py localclockcells/tech.py
LEFCUTS = localclockcells/lefcuts.py
CHAR = $(wildcard char/*.py) signoff/localclockcells.limits.toml

# characterised cells of each corner, and the Liberty file each corner writes
CHARACTERISED_typ = lo_tspc_dfsbp_1 lo_mtspc_dfsbp_1 lo_tspc_div2_1 lo_cml2cmos_1
CHARACTERISED_slow = $(CHARACTERISED_typ)
CHARACTERISED_hot = $(CHARACTERISED_typ)
LIBNAME_typ = localclockcells_typ_1p20V_25C
LIBNAME_slow = localclockcells_slow_1p08V_125C
LIBNAME_hot = localclockcells_fast_1p32V_125C
CORNERS = $(foreach corner,typ slow hot,$(if $(CHARACTERISED_$(corner)),$(corner)))
LIBS = $(foreach corner,$(CORNERS),build/lib/$(LIBNAME_$(corner)).lib)

# ngspice processes at once; each runs one table on one thread
JOBS ?= $(shell nproc)

# [[set]] names of a cell's params.toml
sets = $(shell $(PYTHON) -c 'import sys, tomllib; print(*(s["name"] for s in tomllib.load(open(sys.argv[1], "rb"))["set"]))' cells/$(1)/params.toml)

GDS = $(CELLS:%=build/gds/%.gds)
LEF = $(CELLS:%=build/lef/%.lef)
PCELLS = $(foreach cell,$(CELLS),$(foreach set,$(call sets,$(cell)),build/pcells/$(cell)__$(set)))

.PHONY: all gds pcells lef lef-update lib lib-update char study gray7 gray7-sim gray7-hot test signoff clean check-pdk
.DELETE_ON_ERROR:

all: gds pcells lef lib
	@printf '%-24s %9s %9s %10s\n' cell "width um" "height um" "area um2"
	@for cell in $(CELLS); do \
		awk -v cell=$$cell '$$1 == "SIZE" { printf "%-24s %9.2f %9.2f %10.4f\n", cell, $$2, $$4, $$2 * $$4 }' build/lef/$$cell.lef; \
	done

gds: $(GDS)
pcells: $(PCELLS:%=%.gds) $(PCELLS:%=%.cdl)
lef: $(LEF)
lib: $(LIBS)

check-pdk:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: export PDK_ROOT, the folder that holds ihp-sg13g2" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "no Magic set-up for ihp-sg13g2 at $(MAGICRC)" >&2; exit 1; }

# GDS and LEF of a cell; Magic crashes when HOME is unset
define cell_rules
build/gds/$(1).gds: cells/$(1)/$(1).py cells/$(1)/params.toml $(PACKAGE)
	@mkdir -p $$(@D)
	$(KLAYOUT) -zz -r cells/$(1)/$(1).py -rd out=$$@

build/lef/$(1).lef: build/gds/$(1).gds cells/$(1)/$(1).cdl lef/write_lef.tcl $(LEFCUTS) | check-pdk
	@mkdir -p $$(@D)
	HOME=$$$${HOME:-$(CURDIR)/build} CELL=$(1) GDS=$$< CDL=cells/$(1)/$(1).cdl LEF=$$@ SITE=$(or $(SITE_$(1)),CoreSite) \
		$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) lef/write_lef.tcl > build/lef/$(1).log 2>&1 \
		|| { cat build/lef/$(1).log; exit 1; }
	$(PYTHON) -m localclockcells.lefcuts add $(1) $$< $$@
	$(PYTHON) -m localclockcells.lefcuts check $(1) $$< $$@

# signoff extract writes the netlist only when lvs matches, so a cell is never characterised on a bad layout
build/extracted/$(1).spice: build/gds/$(1).gds cells/$(1)/$(1).cdl
	@rm -f $$@
	signoff extract signoff/localclockcells.toml $(1)
endef

define char_rules
build/char/$(2)/$(1).json: build/extracted/$(1).spice cells/$(1)/char.toml $(CHAR) $(CHAR_DEPS_$(1))
	$(PYTHON) -m char $(1) $(2) --jobs $(JOBS)
endef

define lib_rules
build/lib/$(LIBNAME_$(1)).lib: $(CHARACTERISED_$(1):%=build/char/$(1)/%.json) $(foreach cell,$(CHARACTERISED_$(1)),cells/$(cell)/$(cell).lef) $(CHAR)
	$(PYTHON) -m char.liberty $(1) $(CHARACTERISED_$(1)) -o $$@
endef

define pcell_rules
build/pcells/$(1)__$(2).gds: cells/$(1)/$(1).py cells/$(1)/params.toml $(PACKAGE)
	@mkdir -p $$(@D)
	$(KLAYOUT) -zz -r cells/$(1)/$(1).py -rd out=$$@ -rd set=$(2) -rd name=$(1)__$(2)

build/pcells/$(1)__$(2).cdl: cells/$(1)/$(1).cdl cells/$(1)/params.toml $(NETLISTER)
	$(PYTHON) -m localclockcells.netlist $(1) --set $(2) --name $(1)__$(2) -o $$@
endef

$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))
$(foreach corner,$(CORNERS),$(foreach cell,$(CHARACTERISED_$(corner)),$(eval $(call char_rules,$(cell),$(corner)))))
$(foreach corner,$(CORNERS),$(eval $(call lib_rules,$(corner))))
$(foreach cell,$(CELLS),$(foreach set,$(call sets,$(cell)),$(eval $(call pcell_rules,$(cell),$(set)))))

lef-update: lef
	@for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef && echo "cells/$$cell/$$cell.lef"; done

lib-update: lib
	@mkdir -p lib
	@for lib in $(LIBS); do cp $$lib lib/ && echo "lib/$$(basename $$lib)"; done

# one cell at one corner, whether or not the corner's Liberty lists it yet: make char CELL=... CORNER=...
char: build/extracted/$(CELL).spice
	@test -n "$(CELL)" || { echo "give CELL=... and CORNER=..." >&2; exit 1; }
	$(PYTHON) -m char $(CELL) $(CORNER) --jobs $(JOBS)

# the toggle rate of the dividers beside the kit's sg13g2_dfrbp_1, every cell in one run
KIT_DIVIDER = sg13g2_dfrbp_1
STUDIED = lo_tspc_div2_1 lo_tspc_dfsbp_1 lo_mtspc_dfsbp_1

build/extracted/$(KIT_DIVIDER).spice:
	signoff extract signoff/localclockcells.toml $(KIT_DIVIDER)

study: $(STUDIED:%=build/extracted/%.spice) build/extracted/$(KIT_DIVIDER).spice
	$(PYTHON) benches/toggle_rate.py study --jobs $(JOBS)

# the Gray counter placed and routed by ORFS into build/block/; the flow reads the committed LEF and Liberty
GRAY7_CELLS = lo_tspc_dfsbp_1 lo_mtspc_dfsbp_1 lo_tspc_div2_1 lo_cml2cmos_1
GRAY7_RESULTS = build/block/flow/results/ihp-sg13g2/gray7/base
GRAY7_INPUTS = $(wildcard demo/gray7/*.v demo/gray7/*.mk demo/gray7/*.sdc demo/gray7/*.tcl) lef/localclockcells_sites.lef \
	$(GRAY7_CELLS:%=build/gds/%.gds) $(foreach cell,$(GRAY7_CELLS),cells/$(cell)/$(cell).lef) $(wildcard lib/*.lib)

gray7: build/block/6_final.odb

build/block/6_final.odb: $(GRAY7_INPUTS)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts" >&2; exit 1; }
	rm -rf build/block
	@mkdir -p build/block
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/demo/gray7/config.mk WORK_HOME=$(CURDIR)/build/block/flow \
		> build/block/flow.log 2>&1 || { tail -n 40 build/block/flow.log; exit 1; }
	@grep -h "Number of violations" build/block/flow/logs/ihp-sg13g2/gray7/base/5_2_route.log | tail -n 1
	cp $(GRAY7_RESULTS)/6_final.v $(GRAY7_RESULTS)/6_final.gds $(GRAY7_RESULTS)/6_final.def $(GRAY7_RESULTS)/6_final.spef build/block/
	cp $(GRAY7_RESULTS)/6_final.odb $@

# the Icarus testbench on the structural and the routed netlist
gray7-sim: build/block/6_final.odb
	sh demo/gray7/tb/run.sh demo/gray7/gray7.v
	sh demo/gray7/tb/run.sh build/block/6_final.v

# the counter from its CML ports at hot, at the low end of its input range (review R2)
GRAY7_CELL_NETLISTS = $(GRAY7_CELLS:%=build/extracted/%.spice) build/extracted/sg13g2_buf_2.spice

build/extracted/sg13g2_buf_2.spice:
	signoff extract signoff/localclockcells.toml sg13g2_buf_2

GRAY7_LOW_MHZ = 680

gray7-hot: build/block/6_final.odb $(GRAY7_CELL_NETLISTS)
	$(PYTHON) demo/gray7/hot_run.py --corner hot --mhz $(GRAY7_LOW_MHZ)

# pytest exits 5 when it collects nothing, which must fail too
test: all gray7 gray7-sim gray7-hot
	$(PYTHON) -m pytest -q tests || { status=$$?; [ $$status -ne 5 ] || echo "pytest ran no test" >&2; exit $$status; }

signoff:
	status=0; \
	signoff run signoff/localclockcells.toml || status=1; \
	signoff run signoff/pcells.toml || status=1; \
	exit $$status

clean:
	rm -rf build
