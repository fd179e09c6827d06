# mk/preg.mk -- pump regulator layout targets; include after mk/layout.mk (uses MAGIC, LMAKE).
#   make preg-build [PREG_ARGS="preg1"]    scripts/build_preg.tcl -> build/mag/<cell>.mag + build/spice_layout/<cell>.spice
#   make preg-leaves                       redraw mag/leaf/preg_*.mag (+ .spice) from scripts/leaf/mk_preg_*.tcl
#   make preg-layout-test                  preg1 DRC (both decks), LVS (layout netlist, hierarchical; sign-off:
#                                          flat vs build/spice pumpreg), PEX, LRC, one bad-option call that must be refused
# Test alone: make --eval 'include mk/preg.mk' preg-layout-test
PREG_ARGS ?=
PREG_LEAVES := $(patsubst scripts/leaf/mk_%.tcl,%,$(wildcard scripts/leaf/mk_preg_*.tcl))
.PHONY: preg-build preg-leaves preg-layout-test

preg-build:
	@mkdir -p build/preg_layout
	PREG_ARGS='$(PREG_ARGS)' $(MAGIC) scripts/build_preg.tcl </dev/null > build/preg_layout/build.log 2>&1 || { tail -3 build/preg_layout/build.log; exit 1; }
	@grep '^pumpreg ' build/preg_layout/build.log

preg-leaves:
	@mkdir -p build/leaf
	@for l in $(PREG_LEAVES); do \
	  (cd build/leaf && $(MAGIC) ../../scripts/leaf/mk_$$l.tcl </dev/null > mk_$$l.log 2>&1) || { echo "leaf $$l failed: build/leaf/mk_$$l.log"; exit 1; }; \
	  grep '^wrote' build/leaf/mk_$$l.log; done

preg-layout-test:
	@set -e -o pipefail; t0=$$(date +%s); \
	$(LMAKE) preg-build PREG_ARGS=''; \
	$(LMAKE) drc CELL=preg1 | grep '^DRC preg1:'; \
	$(LMAKE) lvs-layout CELL=preg1 | sed 's/^LVS preg1:/LVS preg1 vs layout netlist:/' | grep '^LVS'; \
	$(LMAKE) lvs CELL=preg1 | sed 's/^LVS preg1:/LVS preg1 vs build\/spice pumpreg (flat, sign-off):/' | grep '^LVS'; \
	tclsh scripts/lrc.tcl -cell preg1 -block '[MRCDTI]*' -name pumpreg -kind p | grep '^LRC'; \
	$(LMAKE) pex CELL=preg1; \
	rm -f build/mag/preg_bad.mag build/spice_layout/preg_bad.spice; \
	if $(LMAKE) preg-build PREG_ARGS='preg_bad -fingers 4' > build/preg_layout/bad.log 2>&1; then echo "BAD OPTION NOT REFUSED"; exit 1; fi; \
	grep -q "unknown option '-fingers'" build/preg_layout/build.log || { echo "bad option: wrong message"; exit 1; }; \
	test ! -e build/mag/preg_bad.mag && test ! -e build/spice_layout/preg_bad.spice || { echo "bad option wrote a file"; exit 1; }; \
	echo "refused: preg_bad -fingers 4 -> $$(grep -o "unknown option '-fingers'" build/preg_layout/build.log)"; \
	echo "preg-layout-test: passed in $$(( $$(date +%s) - t0 )) s"
