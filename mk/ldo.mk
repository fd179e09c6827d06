# mk/ldo.mk -- LDO layout targets; include after mk/layout.mk (uses MAGIC, LMAKE).
#   make ldo-build [LDO_ARGS="ldo45 -pass_fingers 16 -cc_um 20x20"]   scripts/build_ldo.tcl -> build/mag/<cell>.mag
#   make ldo-sweep                        every case of tests/cases/ldo_sweep.txt (~70 s)
#   make ldo-layout-test                  ldo45 DRC, LVS (sign-off: flat vs build/spice ldo; layout netlist),
#                                         LRC, PEX, one sweep set, two bad calls, one planted fault (< 2 min)
LDO_ARGS ?=
.PHONY: ldo-build ldo-sweep ldo-layout-test

ldo-build:
	@mkdir -p build/ldo_layout
	LDO_ARGS='$(LDO_ARGS)' $(MAGIC) scripts/build_ldo.tcl </dev/null > build/ldo_layout/build.log 2>&1 || { tail -3 build/ldo_layout/build.log; exit 1; }
	@grep '^ldo ' build/ldo_layout/build.log

ldo-sweep:
	tclsh scripts/ldo_sweep.tcl

ldo-layout-test:
	@set -e -o pipefail; t0=$$(date +%s); \
	$(LMAKE) ldo-build LDO_ARGS=''; \
	$(LMAKE) drc CELL=ldo45 | grep '^DRC ldo45:'; \
	$(LMAKE) lvs-layout CELL=ldo45 | sed 's/^LVS ldo45:/LVS ldo45 vs layout netlist:/' | grep '^LVS'; \
	$(LMAKE) lvs CELL=ldo45 | sed 's/^LVS ldo45:/LVS ldo45 vs build\/spice ldo (flat, sign-off):/' | grep '^LVS'; \
	tclsh scripts/lrc.tcl -cell ldo45 -block '[MRC]*' -name ldo -kind p | grep '^LRC'; \
	$(LMAKE) pex CELL=ldo45; \
	tclsh scripts/ldo_sweep.tcl -only 'ldo_p8 ldo_badcc ldo_badopt'; \
	if $(LMAKE) lvs CELL=ldo_p8 SCHCELL=ldo >/dev/null 2>&1; then \
	  echo "FAULT NOT CAUGHT: 8 pass fingers in layout vs the 16-finger schematic"; exit 1; fi; \
	grep -q 'FAIL' build/reports/lvs_ldo_p8.txt; echo "caught: pass fingers halved (ldo_p8 layout vs ldo45 schematic) -> LVS $$(grep -o 'FAIL: [^ ]*' build/reports/lvs_ldo_p8.txt)"; \
	echo "ldo-layout-test: passed in $$(( $$(date +%s) - t0 )) s"
