# mk/bgr.mk -- bandgap layout targets; include after mk/layout.mk (uses MAGIC, LMAKE).
#   make bgr-build [BGR_ARGS="bgr1"]      scripts/build_bgr.tcl -> build/mag/<cell>.mag + build/spice_layout/<cell>.spice
#   make bgr-layout-test                  bgr1: build, DRC (both decks), LVS vs the layout netlist,
#                                         sign-off LVS (flat vs build/spice bgr), LRC (p ring closed), one bad option refused
BGR_ARGS ?=
.PHONY: bgr-build bgr-layout-test

bgr-build:
	@mkdir -p build/bgr_layout
	BGR_ARGS='$(BGR_ARGS)' $(MAGIC) scripts/build_bgr.tcl </dev/null > build/bgr_layout/build.log 2>&1 || { tail -3 build/bgr_layout/build.log; exit 1; }
	@grep '^bgr ' build/bgr_layout/build.log

bgr-layout-test:
	@set -e -o pipefail; t0=$$(date +%s); \
	$(LMAKE) bgr-build BGR_ARGS=''; \
	$(LMAKE) drc CELL=bgr1 | grep '^DRC bgr1:'; \
	grep -q '^total 0' build/reports/drc_bgr1_magic.txt; grep -q '^total 0' build/reports/drc_bgr1_klayout.txt; \
	$(LMAKE) lvs-layout CELL=bgr1 | sed 's/^LVS bgr1:/LVS bgr1 vs layout netlist:/' | grep '^LVS'; \
	$(LMAKE) lvs CELL=bgr1 | sed 's/^LVS bgr1:/LVS bgr1 vs build\/spice bgr (flat, sign-off):/' | grep '^LVS'; \
	tclsh scripts/lrc.tcl -cell bgr1 -block '[A-Z]*' -name bgr -kind p | grep '^LRC'; \
	rm -f build/mag/bgr_bad.mag build/spice_layout/bgr_bad.spice; \
	if $(LMAKE) bgr-build BGR_ARGS='bgr_bad -sizes 3' > build/bgr_layout/bad.log 2>&1; then echo "bad option -sizes NOT refused"; exit 1; fi; \
	grep -q 'unknown option.*-sizes\|-sizes' build/bgr_layout/build.log || { echo "bad option: message does not name -sizes"; tail -2 build/bgr_layout/build.log; exit 1; }; \
	test ! -e build/mag/bgr_bad.mag -a ! -e build/spice_layout/bgr_bad.spice || { echo "bad option wrote files"; exit 1; }; \
	echo "refused: $$(grep '^build_bgr.tcl' build/bgr_layout/build.log)"; \
	$(LMAKE) bgr-build BGR_ARGS='' >/dev/null; \
	echo "bgr-layout-test: passed in $$(( $$(date +%s) - t0 )) s"
