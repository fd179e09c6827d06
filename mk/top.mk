# mk/top.mk -- top block `lift` (rung::top, tcl/rung/top.tcl).
#   make --eval 'include mk/top.mk' top-layout-test
# build (all blocks + lift), DRC (Magic drc(full) + KLayout, both 0), LVS
# hierarchical vs the rung::top reference, sign-off LVS (flat vs build/spice lift), liftd
# (lift around the Dickson pump) DRC and sign-off LVS (vs build/spice lift_dickson),
# LRC of the outer ring, PEX, bbox area, and one bad-option call refused.
SHELL := /bin/bash
MAGIC ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
TMAKE = $(MAKE) --no-print-directory
.PHONY: top-bad top-layout-test

# a bad option must be refused, name the option and write nothing; two met4 drops of
# different nets 1.06 um apart in the channel (met in session 6, when the burst regulator preg1,
# since removed, dropped its en spine onto the pump's vp riser) must be refused by rung::_tvcheck
top-bad:
	@mkdir -p build/top_layout; rm -f build/top_layout/badtop.mag build/spice_layout/badtop.spice; \
	printf '%s\n' 'source ../tcl/rung/place.tcl' 'foreach f [lsort [glob ../tcl/rung/*.tcl]] { if {[file tail $$f] ni {place.tcl stamp.tcl}} { source $$f } }' \
	  'if {[catch {rung::top badtop cp5 ldo45 -fingers 3} e]} { puts "REFUSED: $$e" } else { puts "ACCEPTED" }' \
	  'if {[catch {rung::top badtop cp5 nosuchcell} e]} { puts "REFUSED: $$e" } else { puts "ACCEPTED" }' \
	  'if {[catch {rung::_tvcheck badtop {{en 448.745 135.08 144.98 0.6} {vp 447.685 46.3 142.08 1.0}}} e]} { puts "REFUSED: $$e" } else { puts "ACCEPTED" }' \
	  'quit -noprompt' > build/top_layout/bad.tcl; \
	cd build && $(MAGIC) top_layout/bad.tcl </dev/null 2>&1 | grep -E '^(REFUSED|ACCEPTED)' | tee top_layout/bad.log; cd ..; \
	test $$(grep -c "^REFUSED: .*-fingers" build/top_layout/bad.log) -eq 1 && test $$(grep -c "^REFUSED: .*nosuchcell" build/top_layout/bad.log) -eq 1 \
	  && test $$(grep -c "^REFUSED: .*met4 drop of en at x=448.745" build/top_layout/bad.log) -eq 1 \
	  && test ! -e build/mag/badtop.mag && test ! -e build/spice_layout/badtop.spice && echo "top bad options: refused, nothing written"

top-layout-test:
	@set -eo pipefail; t0=$$(date +%s); \
	$(MAKE) --no-print-directory netlist build; \
	$(MAKE) --no-print-directory drc CELL=lift; \
	$(MAKE) --no-print-directory lvs-layout CELL=lift | sed 's/^LVS lift:/LVS lift vs layout netlist:/' | grep '^LVS'; \
	$(MAKE) --no-print-directory lvs CELL=lift | sed 's/^LVS lift:/LVS lift vs build\/spice lift (flat, sign-off):/' | grep '^LVS'; \
	$(MAKE) --no-print-directory drc CELL=liftd | grep '^DRC [^mk]'; \
	$(MAKE) --no-print-directory lvs CELL=liftd | sed 's/^LVS liftd:/LVS liftd vs build\/spice lift_dickson (flat, sign-off):/' | grep '^LVS'; \
	tclsh scripts/lrc.tcl -cell lift -block 'X*' -name lift | tail -1; \
	$(MAKE) --no-print-directory pex CELL=lift | grep '^PEX'; \
	grep '^top lift' build/build.log | sed -n 's/.*size_um {\([^}]*\)} area_mm2 \([0-9.]*\).*/lift bbox \1 um = \2 mm2 (spec limit 0.12 mm2)/p'; \
	$(TMAKE) top-bad; \
	echo "top-layout-test: PASS in $$(( $$(date +%s) - t0 )) s"
