# mk/layout.mk -- layout checks; `include mk/layout.mk` from the Makefile.
#   make drc  CELL=<cell> [MAGDIR=<dir>]   Magic drc(full) + KLayout sky130A_mr.drc, both must be 0
#   make lvs  CELL=<cell> [MAGDIR=<dir>]   sign-off LVS of a block of LVS_SCH (lift by default):
#                                          flat, against the subckt the benches simulate
#                                          (every netlist of build/spice, make netlist)
#   make lvs  CELL=<cell> REF=<netlist> [REFCELL=<subckt>] [MAGDIR=<dir>] [FLAT=0|1]
#                                          against a given netlist (leaves, demos, faults)
#   make lvs-layout CELL=<cell>            quick hierarchical check against the netlist the
#                                          generator wrote (build/spice_layout/<cell>.spice)
#   make lvs-signoff                       make lvs of every LVS_SCH block, a CHECKS line
#   make pex  CELL=<cell> [MAGDIR=<dir>] [PEX_OUT=<dir>]   C-only extraction -> build/pex/<cell>/ (or PEX_OUT)
#   make leaves                            redraw mag/leaf/*.mag from scripts/leaf/mk_*.tcl
#   make layout-test                       place.tcl arg checks, leaf + ring demo DRC/LVS/PEX, planted faults (~25 s)
# Cells are looked up in $(MAGDIR), build/mag/, mag/leaf/. Reports go to
# build/reports/ with a tool stamp line. Needs PDK_ROOT/PDK exported.
CELL   ?= lift
MAGDIR ?=
PEX_OUT ?=
REF    ?=
REFCELL ?= $(CELL)
FLAT   ?= 0
# laid-out block : the subckt of build/spice it is signed off against (scripts/build.tcl
# builds the cells; liftd is lift around the Dickson pump cp5d)
LVS_SCH := cp5:pump_xcoupled cp5d:pump_dickson ldo45:ldo bgr1:bgr pctl1:pumpctl clk1:clkdrv \
           vpres1:vpres lift:lift liftd:lift_dickson
SCHCELL = $(patsubst $(CELL):%,%,$(filter $(CELL):%,$(LVS_SCH)))
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
KLDRC  := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/drc/$(PDK)_mr.drc
LMAKE  = $(MAKE) --no-print-directory -f $(firstword $(MAKEFILE_LIST))
LEAVES := $(patsubst scripts/leaf/mk_%.tcl,%,$(wildcard scripts/leaf/mk_*.tcl))

.PHONY: drc drc-magic drc-klayout lvs lvs-layout lvs-signoff pex leaves layout-test

# both decks always run; the target fails if either count is non-zero
drc:
	@m=0; k=0; \
	$(LMAKE) drc-magic CELL=$(CELL) MAGDIR=$(MAGDIR) || m=$$?; \
	$(LMAKE) drc-klayout CELL=$(CELL) || k=$$?; \
	if [ $$m -ne 0 ] || [ $$k -ne 0 ]; then echo "DRC $(CELL): FAIL (magic rc $$m, klayout rc $$k)"; exit 1; fi; \
	echo "DRC $(CELL): 0 on both decks"

drc-magic:
	@mkdir -p build/drc/$(CELL)
	CELL=$(CELL) MAGDIR=$(MAGDIR) $(MAGIC) scripts/drc.tcl </dev/null > build/drc/$(CELL)/magic.log 2>&1; \
	rc=$$?; sed -n '/^DRC magic/,$$p' build/drc/$(CELL)/magic.log; grep '^drc.tcl' build/drc/$(CELL)/magic.log; exit $$rc

# GDS written by drc-magic (build/drc/<cell>/<cell>.gds)
drc-klayout:
	@test -f build/drc/$(CELL)/$(CELL).gds || { echo "no build/drc/$(CELL)/$(CELL).gds (run drc-magic)"; exit 2; }
	klayout -b -r $(KLDRC) -rd input=$(CURDIR)/build/drc/$(CELL)/$(CELL).gds -rd top_cell=$(CELL) \
	  -rd report=$(CURDIR)/build/drc/$(CELL)/$(CELL)_mr.lyrdb -rd feol=true -rd beol=true -rd offgrid=true \
	  > build/drc/$(CELL)/klayout.log 2>&1 || { echo "klayout failed, see build/drc/$(CELL)/klayout.log"; exit 2; }
	tclsh scripts/lyrdb_count.tcl build/drc/$(CELL)/$(CELL)_mr.lyrdb -title $(CELL) \
	  -report build/reports/drc_$(CELL)_klayout.txt

lvs:
ifneq ($(REF),)
	tclsh scripts/lvs.tcl -cell $(CELL) -ref $(REF) -refcell $(REFCELL) -flat $(FLAT) $(if $(MAGDIR),-magdir $(MAGDIR))
else ifneq ($(SCHCELL),)
	@tclsh scripts/netlist.tcl > /dev/null
	tclsh scripts/lvs.tcl -cell $(CELL) -sch build/spice -refcell $(SCHCELL) $(if $(MAGDIR),-magdir $(MAGDIR))
else
	@echo "make lvs: $(CELL) is not a block of LVS_SCH ($(LVS_SCH)); give REF=<netlist> or use lvs-layout"; exit 2
endif
lvs-layout:
	tclsh scripts/lvs.tcl -cell $(CELL) -ref build/spice_layout/$(CELL).spice -flat $(FLAT) $(if $(MAGDIR),-magdir $(MAGDIR))
lvs-signoff:
	@n=0; f=0; for p in $(LVS_SCH); do c=$${p%%:*}; \
	  if $(LMAKE) lvs CELL=$$c | grep '^LVS'; then n=$$((n+1)); else f=$$((f+1)); echo "LVS $$c: see build/reports/lvs_$$c.txt"; fi; done; \
	echo "CHECKS lvs-signoff: $$n passed, $$f failed"; test $$f -eq 0 -a $$n -eq $(words $(LVS_SCH))

pex:
	CELL=$(CELL) MAGDIR=$(MAGDIR) PEX_OUT=$(PEX_OUT) $(MAGIC) scripts/pex.tcl </dev/null > build/pex_$(CELL).log 2>&1; \
	rc=$$?; grep '^PEX\|^pex.tcl' build/pex_$(CELL).log; exit $$rc

# the leaf .mag files are committed; this redraws them (run in build/leaf so
# Magic's scratch files stay in build/)
leaves:
	@mkdir -p build/leaf
	@for l in $(LEAVES); do \
	  (cd build/leaf && $(MAGIC) ../../scripts/leaf/mk_$$l.tcl </dev/null > mk_$$l.log 2>&1) || { echo "leaf $$l failed: build/leaf/mk_$$l.log"; exit 1; }; \
	  grep '^wrote' build/leaf/mk_$$l.log; done

# proves the flow passes clean cells and FAILS planted faults
LT := tests/cases/layout
layout-test:
	@mkdir -p build/layout_test build/faults_layout
	@set -e; \
	(cd build/layout_test && $(MAGIC) ../../$(LT)/place_args.tcl </dev/null > place_args.log 2>&1) || { grep FAIL build/layout_test/place_args.log; exit 1; }; \
	(cd build/layout_test && $(MAGIC) ../../$(LT)/ring_demo.tcl </dev/null > ring_demo.log 2>&1); \
	(cd build/layout_test && $(MAGIC) ../../$(LT)/mk_spacing_cut.tcl </dev/null > cut.log 2>&1); \
	(cd build/layout_test && $(MAGIC) ../../$(LT)/mk_short.tcl </dev/null > short.log 2>&1); \
	$(LMAKE) drc CELL=hvnfet_w10l0p5; \
	$(LMAKE) drc CELL=ring_demo MAGDIR=build/layout_test; \
	$(LMAKE) lvs CELL=hvnfet_w10l0p5 REF=$(LT)/hvnfet_w10l0p5.spice; \
	$(LMAKE) lvs CELL=ring_demo MAGDIR=build/layout_test REF=$(LT)/ring_demo.spice; \
	$(LMAKE) lvs CELL=ring_demo MAGDIR=build/layout_test REF=$(LT)/ring_demo.spice FLAT=1; \
	$(LMAKE) pex CELL=ring_demo MAGDIR=build/layout_test; \
	if $(LMAKE) drc CELL=hvnfet_w10l0p5_cut MAGDIR=build/faults_layout; then echo "FAULT NOT CAUGHT: spacing cut"; exit 1; fi; \
	grep -q 'diff/tap' build/reports/drc_hvnfet_w10l0p5_cut_magic.txt; grep -q 'difftap' build/reports/drc_hvnfet_w10l0p5_cut_klayout.txt; \
	if $(LMAKE) lvs CELL=hvnfet_w10l0p5 REF=$(LT)/hvnfet_w10l0p5_badW.spice; then echo "FAULT NOT CAUGHT: W changed"; exit 1; fi; \
	grep -q 'FAIL: .*properties' build/reports/lvs_hvnfet_w10l0p5.txt; \
	if $(LMAKE) lvs CELL=ring_demo_short MAGDIR=build/faults_layout REF=$(LT)/ring_demo.spice REFCELL=ring_demo; then echo "FAULT NOT CAUGHT: S-D short"; exit 1; fi; \
	echo "layout-test: clean cells pass, 3 planted layout faults caught"
