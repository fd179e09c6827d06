# mk/preg.mk -- layout targets of the linear pump regulator pctl1 (rung::pumpctl,
# tcl/rung/pumpctl_lay.tcl, leaves mag/leaf/preg_*), and the closed-loop rail bench
# (bench/pctl_rail.sp); include after mk/layout.mk (uses MAGIC, LMAKE; netlist, BP_PEX, RUNPLAN).
#   make pctl-build [PREG_ARGS="pctl1"]    scripts/build_preg.tcl -> build/mag/<cell>.mag + build/spice_layout/<cell>.spice
#   make preg-leaves                       redraw mag/leaf/preg_*.mag (+ .spice) from scripts/leaf/mk_preg_*.tcl
#   make pctl-layout-test                  DRC (both decks), LVS (layout netlist, hierarchical; sign-off:
#                                          flat vs its build/spice subckt), PEX, LRC, one bad-option call that must be refused
#   make pctl-rail [PCTL_POINTS=..]        the rail bench at six points -> build/sim/rail/pctl_rail/ (not a check)
#   make rail-compare [RAIL_POINTS=tt_27_1.8] [TAG=sch] [RAIL_TAG=rail]
#                                          CI (make test, tt, after the benches): the ripple_pp and
#                                          overshoot rows of lift_tran (build/sim/$(TAG)/lift_tran/, the
#                                          missing ones run) against a fresh pctl_rail run, its
#                                          independent bench (scripts/rail_compare.tcl -run 1; one
#                                          PASS/FAIL line per quantity; tests/t_rail.tcl holds the gate)
# Test alone: make --eval 'include mk/preg.mk' pctl-layout-test
PREG_ARGS ?=
PREG_LEAVES := $(patsubst scripts/leaf/mk_%.tcl,%,$(wildcard scripts/leaf/mk_preg_*.tcl))
.PHONY: pctl-build preg-leaves pctl-layout-test

# $(1) generator (rung::$(1), tcl/rung/$(1)_lay.tcl), $(2) log name
define PREG_BUILD
	@mkdir -p build/preg_layout
	PREG_GEN=$(1) PREG_ARGS='$(PREG_ARGS)' $(MAGIC) scripts/build_preg.tcl </dev/null > build/preg_layout/$(2).log 2>&1 || { tail -3 build/preg_layout/$(2).log; exit 1; }
	@grep '^$(1) ' build/preg_layout/$(2).log
endef
pctl-build:
	$(call PREG_BUILD,pumpctl,pctl)

preg-leaves:
	@mkdir -p build/leaf
	@for l in $(PREG_LEAVES); do \
	  (cd build/leaf && $(MAGIC) ../../scripts/leaf/mk_$$l.tcl </dev/null > mk_$$l.log 2>&1) || { echo "leaf $$l failed: build/leaf/mk_$$l.log"; exit 1; }; \
	  grep '^wrote' build/leaf/mk_$$l.log; done

# $(1) build target prefix (preg|pctl), $(2) cell, $(3) schematic subckt, $(4) log name
define PREG_LAYOUT_TEST
	@set -e -o pipefail; t0=$$(date +%s); \
	$(LMAKE) $(1)-build PREG_ARGS=''; \
	$(LMAKE) drc CELL=$(2) | grep '^DRC $(2):'; \
	$(LMAKE) lvs-layout CELL=$(2) | sed 's/^LVS $(2):/LVS $(2) vs layout netlist:/' | grep '^LVS'; \
	$(LMAKE) lvs CELL=$(2) | sed 's/^LVS $(2):/LVS $(2) vs build\/spice $(3) (flat, sign-off):/' | grep '^LVS'; \
	tclsh scripts/lrc.tcl -cell $(2) -block '[MRCDTI]*' -name $(3) -kind p | grep '^LRC'; \
	$(LMAKE) pex CELL=$(2); \
	rm -f build/mag/$(1)_bad.mag build/spice_layout/$(1)_bad.spice; \
	if $(LMAKE) $(1)-build PREG_ARGS='$(1)_bad -fingers 4' > build/preg_layout/bad_$(1).log 2>&1; then echo "BAD OPTION NOT REFUSED"; exit 1; fi; \
	grep -q "unknown option '-fingers'" build/preg_layout/$(4).log || { echo "bad option: wrong message"; exit 1; }; \
	test ! -e build/mag/$(1)_bad.mag && test ! -e build/spice_layout/$(1)_bad.spice || { echo "bad option wrote a file"; exit 1; }; \
	echo "refused: $(1)_bad -fingers 4 -> $$(grep -o "unknown option '-fingers'" build/preg_layout/$(4).log)"; \
	echo "$(1)-layout-test: passed in $$(( $$(date +%s) - t0 )) s"
endef
pctl-layout-test:
	$(call PREG_LAYOUT_TEST,pctl,pctl1,pumpctl,pctl)

# the closed-loop rail (bench/pctl_rail.sp: lift's blocks instanced in the bench, load 5 ->
# 100 -> 5 uA, the release in 100 ns; ~2 min of one core per point) at six points: results in
# build/sim/rail/pctl_rail/. At tt it is also the independent bench of CI's rail-compare (below).
PCTL_POINTS ?= tt_27_1.8 ss_125_1.62 ff_-40_1.98 sf_-40_1.62 fs_125_1.98 ss_-40_1.62
.PHONY: pctl-rail
pctl-rail: netlist $(BP_PEX)
	@mkdir -p build/sim/rail
	@for pt in $(PCTL_POINTS); do c=$${pt%%_*}; r=$${pt#*_}; t=$${r%%_*}; v=$${r#*_}; \
	  echo "-bench pctl_rail -corner $$c -temp $$t -vin $$v -load 0 -tag rail"; done > build/sim/rail/plan.txt
	@$(RUNPLAN) -plan build/sim/rail/plan.txt -label "rail bench" tclsh bench/run.tcl
	@for f in build/sim/rail/pctl_rail/*.res; do echo "$$(basename $$f .res): $$(grep -v '^#\|^ox\|^oxide' $$f | tr '\n' ' ')"; done

# the independent bench of the ripple_pp and overshoot rows (CI: make test at tt, after the
# benches x3 PVT step): scripts/rail_compare.tcl holds lift_tran's results under
# build/sim/$(TAG)/ (taken as they are; the missing ones are run) to pctl_rail's under
# build/sim/$(RAIL_TAG)/, removed first so that they are never older than the bench or the
# netlists (~2 min of one core per point). Fails on any FAIL or missing result.
RAIL_POINTS ?= tt_27_1.8
RAIL_TAG ?= rail
.PHONY: rail-compare
rail-compare: netlist $(BP_PEX)
	@for pt in $(RAIL_POINTS); do rm -f build/sim/$(RAIL_TAG)/pctl_rail/$${pt}_0.res; done
	tclsh scripts/rail_compare.tcl -tag $(or $(TAG),sch) -rail_tag $(RAIL_TAG) -points "$(RAIL_POINTS)" -run 1 -jobs $(or $(JOBS),3)
