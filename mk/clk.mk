# mk/clk.mk -- pump clock-driver layout targets; include after mk/layout.mk (uses MAGIC, LMAKE).
#   make clk-build [CLK_ARGS="clk1 -tedge 8e-9"]   scripts/build_clk.tcl -> build/mag/<cell>.mag + build/spice_layout/<cell>.spice
#   make clk-layout-test                            clk1: build, DRC (both decks), LVS (layout netlist, hierarchical;
#                                                   sign-off: flat vs build/spice clkdrv), PEX, one bad option refused
# Not in the Makefile yet: make --eval 'include mk/clk.mk' clk-layout-test
ifndef CLK_MK_INCLUDED
CLK_MK_INCLUDED := 1
CLK_ARGS ?=
CLK_BUILD = CLK_ARGS='$(1)' $(MAGIC) scripts/build_clk.tcl </dev/null > build/clk_layout/build.log 2>&1
.PHONY: clk-build clk-layout-test

clk-build:
	@mkdir -p build/clk_layout
	@$(call CLK_BUILD,$(CLK_ARGS)) || { tail -5 build/clk_layout/build.log; exit 1; }
	@grep '^clkdrv ' build/clk_layout/build.log

clk-layout-test:
	@set -e -o pipefail; t0=$$(date +%s); mkdir -p build/clk_layout; \
	$(call CLK_BUILD,clk1) || { tail -5 build/clk_layout/build.log; exit 1; }; grep '^clkdrv ' build/clk_layout/build.log; \
	$(LMAKE) drc CELL=clk1 | grep '^DRC clk1:'; \
	$(LMAKE) lvs-layout CELL=clk1 | sed 's/^LVS clk1:/LVS clk1 vs layout netlist:/' | grep '^LVS'; \
	$(LMAKE) lvs CELL=clk1 | sed 's/^LVS clk1:/LVS clk1 vs build\/spice clkdrv (flat, sign-off):/' | grep '^LVS'; \
	$(LMAKE) pex CELL=clk1 | grep '^PEX'; \
	rm -f build/mag/clk_bad.mag build/spice_layout/clk_bad.spice; \
	if $(call CLK_BUILD,clk_bad -fingers 4); then echo "BAD OPTION NOT REFUSED"; exit 1; fi; \
	grep -q "unknown option '-fingers'" build/clk_layout/build.log || { echo "bad option: unexpected message"; tail -3 build/clk_layout/build.log; exit 1; }; \
	if [ -e build/mag/clk_bad.mag ] || [ -e build/spice_layout/clk_bad.spice ]; then echo "bad option wrote a file"; exit 1; fi; \
	echo "refused: unknown option -fingers (no file written)"; \
	echo "clk-layout-test: passed in $$(( $$(date +%s) - t0 )) s"
endif
