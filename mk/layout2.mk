# mk/layout2.mk -- milestone-2 layout checks; included by the Makefile after
# mk/layout.mk (uses its MAGIC, LMAKE, CELL, MAGDIR).
#   make leaf-drc        drc(full) 0 and KLayout 0 for every leaf in mag/leaf (or its wrapper)
#   make leaf-lvs        every leaf extracted and compared with mag/leaf/<leaf>.spice (or its wrapper)
#   make lrc CELL=<cell> BLOCK=<instance glob> [BLOCKNAME=<text>] [KIND=p|n] [MAGDIR=<dir>]
#                        closed guard ring around the block (tcl/rung/lrc.tcl)
#   make layout2-demos   build dnw_demo, via_demo, clkdrv_demo into build/layout2
#   make layout2-test    everything above plus the milestone-2 planted faults
# A leaf with no device or that is not DRC-clean alone names its wrapper in
# LEAF_WRAP (leaf:wrapper); scripts/leaf/wrap_<w>.tcl draws build/leaf_wrap/<w>.mag
# and its reference build/spice_layout/<w>.spice. Recipes need SHELL=bash (pipefail).
BLOCK     ?=
BLOCKNAME ?=
KIND      ?= p
LEAF_WRAP := guard_ptap_straight:wrap_guard guard_ptap_corner:wrap_guard \
             guard_ntap_straight:wrap_guard guard_ntap_corner:wrap_guard
ALL_LEAVES := $(patsubst mag/leaf/%.mag,%,$(wildcard mag/leaf/*.mag))
leafwrap = $(patsubst $(1):%,%,$(filter $(1):%,$(LEAF_WRAP)))
WRAPS      := $(sort $(foreach l,$(ALL_LEAVES),$(call leafwrap,$(l))))
BARE       := $(foreach l,$(ALL_LEAVES),$(if $(call leafwrap,$(l)),,$(l)))
L2 := tests/cases/layout2

.PHONY: leaf-wraps leaf-drc leaf-lvs lrc layout2-demos layout2-test

leaf-wraps:
	@mkdir -p build/leaf_wrap
	@for w in $(WRAPS); do \
	  (cd build/leaf_wrap && $(MAGIC) ../../scripts/leaf/$$w.tcl </dev/null > $$w.log 2>&1) || { echo "wrapper $$w failed: build/leaf_wrap/$$w.log"; exit 2; }; \
	  grep '^wrote' build/leaf_wrap/$$w.log; done

leaf-drc: leaf-wraps
	@set -o pipefail; f=""; for c in $(BARE); do $(LMAKE) drc CELL=$$c MAGDIR=mag/leaf | grep '^DRC [^m]' || f="$$f $$c"; \
	  grep -q '^total 0' build/reports/drc_$${c}_magic.txt || f="$$f $$c"; done; \
	for w in $(WRAPS); do $(LMAKE) drc CELL=$$w MAGDIR=build/leaf_wrap | grep '^DRC [^m]' || f="$$f $$w"; \
	  grep -q '^total 0' build/reports/drc_$${w}_magic.txt || f="$$f $$w"; done; \
	if [ -n "$$f" ]; then echo "leaf-drc: FAIL:$$f"; exit 1; fi; \
	echo "leaf-drc: $(words $(ALL_LEAVES)) leaves ($(words $(BARE)) alone, the rest in $(WRAPS)): 0 on both decks"

leaf-lvs: leaf-wraps
	@set -o pipefail; f=""; for l in $(ALL_LEAVES); do test -f mag/leaf/$$l.spice || { echo "no mag/leaf/$$l.spice"; f="$$f $$l"; }; done; \
	for c in $(BARE); do $(LMAKE) lvs CELL=$$c MAGDIR=mag/leaf REF=mag/leaf/$$c.spice | grep '^LVS' || f="$$f $$c"; done; \
	for w in $(WRAPS); do $(LMAKE) lvs CELL=$$w MAGDIR=build/leaf_wrap REF=build/spice_layout/$$w.spice | grep '^LVS' || f="$$f $$w"; done; \
	if [ -n "$$f" ]; then echo "leaf-lvs: FAIL:$$f"; exit 1; fi; \
	echo "leaf-lvs: $(words $(ALL_LEAVES)) leaves ($(words $(BARE)) alone, the rest in $(WRAPS)): CLEAN"

lrc:
	@test -n "$(BLOCK)" || { echo "make lrc: give BLOCK=<instance glob>"; exit 2; }
	tclsh scripts/lrc.tcl -cell $(CELL) -block '$(BLOCK)' -name '$(or $(BLOCKNAME),$(BLOCK))' -kind $(KIND) $(if $(MAGDIR),-magdir $(MAGDIR))

layout2-demos:
	@mkdir -p build/layout2
	@for d in dnw_demo via_demo clkdrv_demo; do \
	  (cd build/layout2 && $(MAGIC) ../../$(L2)/$$d.tcl </dev/null > $$d.log 2>&1) || { echo "$$d failed: build/layout2/$$d.log"; exit 1; }; \
	  test -f build/layout2/$$d.mag || { echo "$$d wrote no .mag (build/layout2/$$d.log)"; exit 1; }; done

# clean cells pass, planted faults fail (each with the expected message)
layout2-test: layout2-demos
	@set -e -o pipefail; \
	(cd build/layout2 && $(MAGIC) ../../$(L2)/layout2_args.tcl </dev/null > layout2_args.log 2>&1) || { grep FAIL build/layout2/layout2_args.log; exit 1; }; \
	grep 'layout2_args:' build/layout2/layout2_args.log; \
	test -f build/layout_test/ring_demo.mag || $(LMAKE) layout-test; \
	$(LMAKE) leaf-drc; $(LMAKE) leaf-lvs; \
	for d in dnw_demo via_demo clkdrv_demo; do $(LMAKE) drc CELL=$$d MAGDIR=build/layout2 | grep '^DRC [^m]'; done; \
	$(LMAKE) lvs-layout CELL=dnw_demo MAGDIR=build/layout2 | grep '^LVS'; \
	$(LMAKE) lvs-layout CELL=clkdrv_demo MAGDIR=build/layout2 | grep '^LVS'; \
	$(LMAKE) lvs-layout CELL=clkdrv_demo MAGDIR=build/layout2 FLAT=1 | grep '^LVS'; \
	tclsh scripts/lrc.tcl -cell ring_demo -magdir build/layout_test -block M1 -name pump -kind p; \
	tclsh scripts/lrc.tcl -cell ring_demo -magdir build/layout_test -block M1 -name pump -kind n; \
	tclsh scripts/lrc.tcl -cell wrap_guard -magdir build/leaf_wrap -block M1 -name pump; \
	tclsh $(L2)/mk_lrc_faults.tcl >/dev/null; tclsh $(L2)/mk_faults2.tcl >/dev/null; \
	chk() { exp="$$1"; shift; if out=$$("$$@" 2>&1); then echo "FAULT NOT CAUGHT: $$*"; exit 1; fi; \
	  echo "$$out" | grep -q -- "$$exp" || { echo "wrong message from $$*: $$out"; exit 1; }; echo "caught: $$exp"; }; \
	chk 'missing guard ring around pump' tclsh scripts/lrc.tcl -cell ring_demo_noring -magdir build/faults_layout2 -block M1 -name pump; \
	chk 'guard ring around pump open at (2.390,-0.970)' tclsh scripts/lrc.tcl -cell ring_demo_gap -magdir build/faults_layout2 -block M1 -name pump; \
	chk 'guard ring around pump open at (' tclsh scripts/lrc.tcl -cell ring_demo_nocorner -magdir build/faults_layout2 -block M1 -name pump; \
	chk 'missing guard ring around M1' tclsh scripts/lrc.tcl -cell dnw_demo -magdir build/layout2 -block M1 -kind p; \
	chk 'nwell.5a' $(LMAKE) drc-magic CELL=dnw_demo_noband MAGDIR=build/faults_layout2; \
	chk 'FAIL: ' $(LMAKE) lvs CELL=clkdrv_demo MAGDIR=build/layout2 REF=build/faults_layout2/clkdrv_demo_badnet.spice; \
	echo "layout2-test: clean cells pass, 6 planted faults caught"
