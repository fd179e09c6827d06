# mk/pump.mk -- pump layout targets (tcl/rung/pump.tcl); included by the Makefile
# after mk/layout.mk and mk/layout2.mk (uses MAGIC, LMAKE).
#   make pump-build            scripts/build.tcl exactly as the user runs it (-> build/mag/cp5.mag)
#   make pump-sweep [PUMP_CASES='px3 pd4']   build the cases of tests/cases/pump_sweep.txt,
#                              DRC (both decks) + LVS every "ok" case, check every "error:" case
#   make bp-ratio [CELL=cp5]   bottom-plate ratio from build/pex/<cell>/<cell>_pex_c.spice
#   make pump-layout-test      cp5: DRC + LVS (layout netlist; sign-off flat vs build/spice) + LRC + PEX
#                              + bp_ratio; sweep sets px4s30 and pd3s30; bad options bad_style,
#                              bad_cap; prints counts, non-zero exit on any failure
PUMP_CASES    ?=
PUMP_TEST_OK  := px4s30 pd3s30
PUMP_TEST_BAD := bad_style bad_cap

.PHONY: pump-build pump-sweep bp-ratio pump-layout-test

pump-build:
	@mkdir -p build
	@$(MAGIC) scripts/build.tcl </dev/null > build/build_tcl.log 2>&1 || { tail -5 build/build_tcl.log; exit 1; }
	@grep '^pump \|^build.tcl' build/build_tcl.log

# $(1): case names; builds them, then DRC + LVS of the "ok" ones
define pump_cases
	@set -o pipefail; mkdir -p build/pump_layout; \
	(cd build && PUMP_CASES='$(1)' $(MAGIC) ../scripts/pump_sweep.tcl </dev/null > pump_layout/sweep.log 2>&1); rc=$$?; \
	grep '^SWEEP\|^pump_sweep' build/pump_layout/sweep.log | sed 's/ lrc_block.*//'; \
	test -f build/pump_layout/sweep.log && grep -q '^pump_sweep:' build/pump_layout/sweep.log || { echo "pump_sweep.tcl crashed: build/pump_layout/sweep.log"; exit 1; }; \
	f=0; d=0; l=0; s=0; r=0; n=0; for c in $$(sed -n 's/^SWEEP \([^ ]*\) built.*/\1/p' build/pump_layout/sweep.log); do n=$$((n+1)); \
	  if $(LMAKE) drc CELL=$$c MAGDIR=build/pump_layout | grep '^DRC [^mk]'; then d=$$((d+1)); else f=$$((f+1)); fi; \
	  if $(LMAKE) lvs-layout CELL=$$c MAGDIR=build/pump_layout | grep '^LVS'; then l=$$((l+1)); else f=$$((f+1)); fi; \
	  st=$$(sed -n "s/^SWEEP $$c built .* style \([a-z]*\) .*/\1/p" build/pump_layout/sweep.log); \
	  if $(LMAKE) lvs CELL=$$c MAGDIR=build/pump_layout FLAT=1 REF=build/pump_layout/$${c}_sch.spice REFCELL=pump_$$st | grep '^LVS' | sed "s/^LVS $$c:/LVS $$c vs schematic pump_$$st (flat):/"; then s=$$((s+1)); else f=$$((f+1)); fi; \
	  if tclsh scripts/lrc.tcl -cell $$c -magdir build/pump_layout -block '[CM]*' -name pump -kind p; then r=$$((r+1)); else f=$$((f+1)); fi; done; \
	echo "pump cases: $$n built, DRC 0 on both decks $$d/$$n, LVS clean $$l/$$n (lnet), $$s/$$n (schematic), LRC $$r/$$n, sweep rc $$rc, check failures $$f"; \
	test $$rc -eq 0 -a $$f -eq 0
endef

pump-sweep:
	$(call pump_cases,$(PUMP_CASES))

bp-ratio:
	@tclsh tcl/rung/bp_ratio.tcl -file build/pex/$(or $(filter-out lift,$(CELL)),cp5)/$(or $(filter-out lift,$(CELL)),cp5)_pex_c.spice

pump-layout-test:
	@set -e -o pipefail; t0=$$(date +%s); \
	$(LMAKE) pump-build; \
	$(LMAKE) drc CELL=cp5 | grep '^DRC [^mk]'; \
	$(LMAKE) lvs-layout CELL=cp5 | sed 's/^LVS cp5:/LVS cp5 vs layout netlist:/' | grep '^LVS'; \
	$(LMAKE) lvs CELL=cp5 | sed 's/^LVS cp5:/LVS cp5 vs build\/spice pump_xcoupled (flat, sign-off):/' | grep '^LVS'; \
	tclsh scripts/lrc.tcl -cell cp5 -block '[CM]*' -name pump -kind p; \
	$(LMAKE) pex CELL=cp5; \
	tclsh tcl/rung/bp_ratio.tcl -file build/pex/cp5/cp5_pex_c.spice | tail -1; \
	$(LMAKE) pump-sweep PUMP_CASES='$(PUMP_TEST_OK) $(PUMP_TEST_BAD)'; \
	(cd build && $(MAGIC) ../tests/cases/pump_faults.tcl </dev/null > faults_pump.log 2>&1) || { tail -3 build/faults_pump.log; exit 1; }; \
	grep '^pump_faults' build/faults_pump.log; \
	if $(LMAKE) lvs CELL=cp5_short MAGDIR=build/faults_pump REF=build/faults_pump/cp5.spice REFCELL=cp5 >/dev/null 2>&1; then echo "FAULT NOT CAUGHT: x2-y2 short"; exit 1; fi; \
	grep -q 'FAIL: .*badnets' build/reports/lvs_cp5_short.txt || { echo "x2-y2 short failed LVS for another reason: $$(grep -m1 FAIL build/reports/lvs_cp5_short.txt)"; exit 1; }; \
	echo "caught: x2-y2 short -> $$(grep -m1 FAIL build/reports/lvs_cp5_short.txt)"; \
	if out=$$(tclsh scripts/lrc.tcl -cell cp5_noring -magdir build/faults_pump -block '[CM]*' -name pump -kind p 2>&1); then echo "FAULT NOT CAUGHT: no ring"; exit 1; fi; \
	echo "$$out" | grep -q 'missing guard ring around pump' || { echo "no ring failed LRC for another reason: $$out"; exit 1; }; \
	echo "caught: $$out"; \
	echo "pump-layout-test: cp5 DRC/LVS/LRC/PEX pass, $(words $(PUMP_TEST_OK)) sweep sets clean, $(words $(PUMP_TEST_BAD)) bad options rejected, 2 planted faults caught, $$(( $$(date +%s) - t0 )) s"
