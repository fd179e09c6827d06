# mk/bgr.mk -- bandgap layout targets; include after mk/layout.mk (uses MAGIC, LMAKE).
#   make bgr-build [BGR_ARGS="bgr1"]      scripts/build_bgr.tcl -> build/mag/<cell>.mag + build/spice_layout/<cell>.spice
#   make bgr-sch CELL=bgr1                schematic for the layout -> build/bgr_layout/<cell>_sch.spice
#   make bgr-layout-test                  bgr1: build, DRC (both decks), LVS vs the lnet reference,
#                                         flat LVS vs the rendered schematic, LRC (p ring closed), one bad option refused
BGR_ARGS ?=
.PHONY: bgr-build bgr-sch bgr-layout-test

bgr-build:
	@mkdir -p build/bgr_layout
	BGR_ARGS='$(BGR_ARGS)' $(MAGIC) scripts/build_bgr.tcl </dev/null > build/bgr_layout/build.log 2>&1 || { tail -3 build/bgr_layout/build.log; exit 1; }
	@grep '^bgr ' build/bgr_layout/build.log

bgr-sch:
	@mkdir -p build/bgr_layout
	tclsh scripts/bgr_sch.tcl -out build/bgr_layout/$(CELL)_sch.spice

bgr-layout-test:
	@set -e -o pipefail; t0=$$(date +%s); \
	$(LMAKE) bgr-build BGR_ARGS=''; \
	$(LMAKE) drc CELL=bgr1 | grep '^DRC bgr1:'; \
	grep -q '^total 0' build/reports/drc_bgr1_magic.txt; grep -q '^total 0' build/reports/drc_bgr1_klayout.txt; \
	$(LMAKE) lvs CELL=bgr1 | grep '^LVS'; \
	$(LMAKE) bgr-sch CELL=bgr1 >/dev/null; \
	$(LMAKE) lvs CELL=bgr1 FLAT=1 REF=build/bgr_layout/bgr1_sch.spice REFCELL=bgr | sed 's/^LVS bgr1:/LVS bgr1 vs schematic (flat):/' | grep '^LVS'; \
	tclsh scripts/lrc.tcl -cell bgr1 -block '[A-Z]*' -name bgr -kind p | grep '^LRC'; \
	rm -f build/mag/bgr_bad.mag build/spice_layout/bgr_bad.spice; \
	if $(LMAKE) bgr-build BGR_ARGS='bgr_bad -sizes 3' > build/bgr_layout/bad.log 2>&1; then echo "bad option -sizes NOT refused"; exit 1; fi; \
	grep -q 'unknown option.*-sizes\|-sizes' build/bgr_layout/build.log || { echo "bad option: message does not name -sizes"; tail -2 build/bgr_layout/build.log; exit 1; }; \
	test ! -e build/mag/bgr_bad.mag -a ! -e build/spice_layout/bgr_bad.spice || { echo "bad option wrote files"; exit 1; }; \
	echo "refused: $$(grep '^build_bgr.tcl' build/bgr_layout/build.log)"; \
	$(LMAKE) bgr-build BGR_ARGS='' >/dev/null; \
	echo "bgr-layout-test: passed in $$(( $$(date +%s) - t0 )) s"
