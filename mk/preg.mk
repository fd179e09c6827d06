# mk/preg.mk -- pump regulator layout targets; include after mk/layout.mk (uses MAGIC, LMAKE).
# Two regulators share the leaves (mag/leaf/preg_*) and this recipe: preg1 (rung::pumpreg,
# the burst comparator lift uses) and pctl1 (rung::pumpctl, the linear regulator of issue 16).
#   make preg-build [PREG_ARGS="preg1"]    scripts/build_preg.tcl -> build/mag/<cell>.mag + build/spice_layout/<cell>.spice
#   make pctl-build [PREG_ARGS="pctl1"]    the same for rung::pumpctl
#   make preg-leaves                       redraw mag/leaf/preg_*.mag (+ .spice) from scripts/leaf/mk_preg_*.tcl
#   make preg-layout-test / pctl-layout-test
#                                          DRC (both decks), LVS (layout netlist, hierarchical; sign-off:
#                                          flat vs its build/spice subckt), PEX, LRC, one bad-option call that must be refused
# Test alone: make --eval 'include mk/preg.mk' preg-layout-test
PREG_ARGS ?=
PREG_LEAVES := $(patsubst scripts/leaf/mk_%.tcl,%,$(wildcard scripts/leaf/mk_preg_*.tcl))
.PHONY: preg-build pctl-build preg-leaves preg-layout-test pctl-layout-test

# $(1) generator (rung::$(1), tcl/rung/$(1)_lay.tcl), $(2) log name
define PREG_BUILD
	@mkdir -p build/preg_layout
	PREG_GEN=$(1) PREG_ARGS='$(PREG_ARGS)' $(MAGIC) scripts/build_preg.tcl </dev/null > build/preg_layout/$(2).log 2>&1 || { tail -3 build/preg_layout/$(2).log; exit 1; }
	@grep '^$(1) ' build/preg_layout/$(2).log
endef
preg-build:
	$(call PREG_BUILD,pumpreg,build)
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
preg-layout-test:
	$(call PREG_LAYOUT_TEST,preg,preg1,pumpreg,build)
pctl-layout-test:
	$(call PREG_LAYOUT_TEST,pctl,pctl1,pumpctl,pctl)

# the closed-loop rail with the linear regulator (bench/pctl_rail.sp; not in CI, ~8 min of
# one core per point): results in build/sim/rail/pctl_rail/
PCTL_POINTS ?= tt_27_1.8 ss_125_1.62 ff_-40_1.98 sf_-40_1.62 fs_125_1.98 ss_-40_1.62
.PHONY: pctl-rail
pctl-rail: netlist $(BP_PEX)
	@mkdir -p build/sim/rail
	@for pt in $(PCTL_POINTS); do c=$${pt%%_*}; r=$${pt#*_}; t=$${r%%_*}; v=$${r#*_}; \
	  echo "-bench pctl_rail -corner $$c -temp $$t -vin $$v -load 0 -tag rail"; done > build/sim/rail/plan.txt
	@$(RUNPLAN) -plan build/sim/rail/plan.txt -label "rail bench" tclsh bench/run.tcl
	@for f in build/sim/rail/pctl_rail/*.res; do echo "$$(basename $$f .res): $$(grep -v '^#\|^ox\|^oxide' $$f | tr '\n' ' ')"; done
