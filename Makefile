# rung-lift -- make setup | make (main job) | make test (CI) | make sim CORNER= TEMP= VIN= | make mc RUNS= | make spec | make faults | make release
# make test writes only under build/ (the datasheet to build/views/datasheet.md); make datasheet-docs alone
# refreshes the committed docs/datasheet.md, docs/datasheet/*.png and views/lift.{sym,lef}, views/lift_cace.yaml
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
JOBS ?= $(shell nproc)
CORNER ?= tt
TEMP ?= 27
VIN ?= $(if $(filter ss,$(CORNER)),1.62,$(if $(filter ff,$(CORNER)),1.98,1.8))
# draws of the fixed-seed mismatch MC (CI's vout_mc, make mc): 200. With 20 the untrimmed
# 3-sigma figure moved from 2.86 % to 1.77 % when two dummies joined the draw order alone,
# across the 2 % limit; 200 draws take ~80 s on one core (session 8, issue 15).
RUNS ?= 200
TAG ?= sch
# the PVT points CI runs: the "points:" line of spec/spec.txt (tests/t_brief.tcl holds it
# against the brief: typical, two extreme corners, the three VIN values)
CI_POINTS := $(shell sed -n 's/^points: *//p' spec/spec.txt)
STEP = scripts/step.sh
UNMET = tclsh spec/unmet.tcl
TSTEP = scripts/step.sh -k
# the end of make and make test: the unmet list, the failed steps, "N passed, N failed"
CLOSE = scripts/close.sh
# runs a plan's lines JOBS at a time, one "<label> k/N done: ..." line per finished run
RUNPLAN = tclsh tcl/rung/runs.tcl -jobs $(JOBS)

.PHONY: all build pex-sim pex-netlists pex-netlists-all setup netlist stamp sim spec mc faults test ci-sim clean unit thesis \
        area-layout unmet release ci-points bp-pex pex-repro
all: setup netlist
	@rm -f build/failed_steps build/tally.txt
	@$(TSTEP) "build layout (scripts/build.tcl)" $(MAKE) --no-print-directory build
	@$(TSTEP) "drc lift" $(MAKE) --no-print-directory drc CELL=lift
	@$(TSTEP) "lvs lift" $(MAKE) --no-print-directory lvs CELL=lift
	@$(TSTEP) "sim tt" $(MAKE) --no-print-directory ci-sim POINTS=tt_27_1.8 MCRUNS=$(RUNS)
	@$(TSTEP) "spec tt" $(MAKE) --no-print-directory spec POINTS=tt_27_1.8 SPEC_REPORT=build/reports/spec_tt.txt
	@$(CLOSE) make

# the spec's area row: the bounding box of the lift layout (rebuilt when a layout source changed)
LAYOUT_SRC := scripts/build.tcl $(wildcard tcl/rung/*.tcl mag/leaf/*.mag)
build/mag/lift.mag: $(LAYOUT_SRC)
	$(MAKE) --no-print-directory build
area-layout: build/mag/lift.mag
	tclsh bench/area_layout.tcl -cell lift -tag $(TAG) -points "$(POINTS)"

# the list of figures not yet met (spec/unmet.txt); make release refuses while it holds a row
unmet:
	@$(UNMET)
release:
	@$(UNMET) -release 1
	$(MAKE) --no-print-directory test
	@mkdir -p build/release
	tar czf build/release/rung-lift-$$(git describe --always --dirty).tar.gz README.md spec views docs/datasheet.md docs/datasheet
	@echo "release: build/release/rung-lift-$$(git describe --always --dirty).tar.gz"
ci-points:
	@echo $(CI_POINTS)

# the user's command line: cp5 and ldo45 (and lift once rung::top exists) into build/mag/
build:
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc scripts/build.tcl </dev/null > build/build.log 2>&1; \
	  rc=$$?; grep -E '^(pump|ldo|bgr|clkdrv|clk |vpres|top|lift|build.tcl)' build/build.log | cut -c1-160; \
	  grep -q '^build.tcl: done' build/build.log || { grep -m3 -i error build/build.log; echo "build: scripts/build.tcl did not finish"; exit 1; }; exit $$rc

setup:
	@scripts/setup.sh

stamp:
	@mkdir -p build && tclsh tcl/rung/stamp.tcl > build/stamp.txt && cat build/stamp.txt

netlist: stamp
	tclsh scripts/netlist.tcl

# one PVT point, every bench, then the table for that point. POST=1 (default): on the
# post-layout set build/spice_pex_lift (the whole extracted lift for lift_tran, extracted
# blocks for the block benches: make pex-netlists-lift) via sim-point
# (mk/signoff.mk); POST=0: on the schematic netlists. Any of tt ss ff sf fs.
POST ?= 1
SIM_BENCHES ?= lift_tran ldo_dc ldo_noise ldo_psrr ldo_lg ldo_step
sim: netlist
	@rm -f build/failed_steps build/tally.txt
ifeq ($(POST),1)
	@$(TSTEP) "post-layout netlists (whole extracted lift)" $(MAKE) --no-print-directory pex-netlists-lift
	@$(TSTEP) "sim $(CORNER)_$(TEMP)_$(VIN) post-layout" $(MAKE) --no-print-directory sim-point NETLISTS=build/spice_pex_lift SIGNOFF_TAG=pex_sim \
	   CORNER=$(CORNER) TEMP=$(TEMP) VIN=$(VIN) BENCHES="$(SIM_BENCHES)"
else
	@$(TSTEP) "sim $(CORNER)_$(TEMP)_$(VIN)" $(MAKE) --no-print-directory ci-sim POINTS=$(CORNER)_$(TEMP)_$(VIN) MCRUNS=0
	@$(TSTEP) "spec $(CORNER)_$(TEMP)_$(VIN)" $(MAKE) --no-print-directory spec POINTS=$(CORNER)_$(TEMP)_$(VIN) \
	   SPEC_ROWS="vin vout load dropout iq noise ripple psrr pm undershoot startup area oxide oxide_1v8 ripple_pp overshoot" SPEC_REPORT=build/reports/spec_$(CORNER)_$(TEMP)_$(VIN).txt
endif
	@$(CLOSE) "make sim"

# Bench inputs read from build/ are prerequisites (issue 15), so a figure does not depend
# on what happened to be built before: the rendered netlists (netlist) and the bottom-plate
# ratio of the pump caps (bench/run.tcl's cbp for the schematic pump benches), measured on
# the extracted cp5 and re-extracted when a layout source changes; a bench that needs the
# ratio without the extraction is a status error in bench/run.tcl, never a silent 0.
BP_PEX := build/pex/cp5/cp5_pex_c.spice
$(BP_PEX): build/mag/lift.mag scripts/pex.tcl
	$(MAKE) --no-print-directory pex CELL=cp5
bp-pex: $(BP_PEX)

POINTS ?= $(CI_POINTS)
MCRUNS ?= $(RUNS)
ci-sim: netlist $(BP_PEX)
	@mkdir -p build/sim/$(TAG)
	tclsh bench/area.tcl -points "$(POINTS)" -tag $(TAG)
	tclsh bench/plan.tcl -points "$(POINTS)" -tag $(TAG) -mc_runs $(MCRUNS) > build/sim/$(TAG)/plan.txt
	@$(RUNPLAN) -plan build/sim/$(TAG)/plan.txt -label bench tclsh bench/run.tcl

SPEC_REPORT ?= build/reports/spec.txt
SPEC_ROWS ?=
spec:
	$(MAKE) --no-print-directory area-layout POINTS="$(POINTS)"
	tclsh spec/check.tcl -points "$(POINTS)" -tag $(TAG) -report $(SPEC_REPORT)$(if $(SPEC_ROWS), -rows "$(SPEC_ROWS)")

# mismatch MC of every row matching drives (bench/mc.tcl, mk/mc.mk): VOUT trimmed and
# untrimmed, VREF, the error-amp and pair offsets; mean, sigma, worst run, yield, progress
mc: netlist
	$(MAKE) --no-print-directory mc-report RUNS=$(RUNS)

# every planted fault: schematic (faults/sch_*.tcl), extracted layout (faults/pex_*.tcl)
# and layout (faults/run_layout.tcl: LVS short/open/mis-size, DRC HV spacing, LRC ring)
# (the logs get everything; the terminal the progress lines, tcl/rung/runs.tcl)
PROGRESS = grep --line-buffered -E ' [0-9]+/[0-9]+ done[:,] '
faults: netlist pex-netlists
	@rc=0; tclsh faults/run.tcl -points "$(CI_POINTS)" -jobs $(JOBS) 2>&1 | tee build/faults_spec.log | $(PROGRESS); \
	[ $${PIPESTATUS[0]} -eq 0 ] || rc=1; \
	tclsh faults/run_layout.tcl 2>&1 | tee build/faults_layout.log | $(PROGRESS); [ $${PIPESTATUS[0]} -eq 0 ] || rc=1; \
	grep -h '^CAUGHT\|^MISSED' build/faults_spec.log build/faults_layout.log; \
	n=$$(cat build/faults_spec.log build/faults_layout.log | grep -c '^CAUGHT'); \
	m=$$(cat build/faults_spec.log build/faults_layout.log | grep -c '^MISSED'); \
	echo "faults: $$n caught, $$m missed (logs build/faults_spec.log, build/faults_layout.log)"; \
	echo "CHECKS faults: $$n passed, $$((m + (rc != 0 && m == 0))) failed"; \
	test $$rc -eq 0 -a $$m -eq 0 -a $$n -ge 9

# Two post-layout netlist sets (scripts/pex_netlists.tcl, Magic C extraction, flat):
#  build/spice_pex       (pex-netlists, CI): extracted cp5, cp5d, ldo45 and pctl1 in place of the
#                        schematic pumps, LDO and linear regulator; bgr, clkdrv, vpres and the
#                        top stay schematic.
#                        lift_tran on it takes ~170 s (one thread).
#  build/spice_pex_lift  (pex-netlists-lift: make sim, make signoff): also bgr1, clk1,
#                        and lift.spice = the whole extracted lift (top wiring included), so
#                        lift_tran runs on the extracted lift; ~550-1000 s per lift_tran.
PEX_CELLS      := pump_xcoupled:cp5 ldo:ldo45 pump_dickson:cp5d pumpctl:pctl1
PEX_CELLS_LIFT := $(PEX_CELLS) bgr:bgr1 clkdrv:clk1 lift:lift
# $(1): block:cell pairs to extract, $(2): output folder
define pex_set
	$(MAKE) --no-print-directory build
	@set -e; for bc in $(1); do $(MAKE) --no-print-directory pex CELL=$${bc#*:} | grep '^PEX'; done
	tclsh scripts/pex_netlists.tcl -blocks "$(1)" -out $(2)
endef
pex-netlists: netlist
	$(call pex_set,$(PEX_CELLS),build/spice_pex)
pex-netlists-lift: netlist
	$(call pex_set,$(PEX_CELLS_LIFT),build/spice_pex_lift)
pex-netlists-all: pex-netlists pex-netlists-lift

# post-layout benches at the PVT points on one of the sets (PEXSET=ci: build/spice_pex,
# the CI default; PEXSET=lift: build/spice_pex_lift, lift_tran on the whole extracted lift);
# the table is labelled post-layout.
PEXSET ?= ci
PEXDIR  = $(if $(filter lift,$(PEXSET)),build/spice_pex_lift,build/spice_pex)
PEXLABEL = $(if $(filter lift,$(PEXSET)),extracted lift; block benches on extracted cp5 cp5d ldo45,extracted cp5 cp5d ldo45 in the schematic top)
PEX_BENCHES ?= lift_tran:100e-6,0 pump_load_xcoupled:130e-6,0 pump_load_dickson:130e-6 ldo_step:5e-6 ldo_dc:0,100e-6 \
               ldo_noise:0,100e-6 ldo_psrr:0,100e-6 ldo_lg:0,1e-6,10e-6,100e-6 pumpctl:0
PEX_ROWS ?= vout load dropout iq noise ripple psrr pm undershoot startup area oxide oxide_1v8 ripple_pp overshoot
pex-sim: $(if $(filter lift,$(PEXSET)),pex-netlists-lift,pex-netlists)
	@mkdir -p build/sim/pex
	@for bl in $(PEX_BENCHES); do for pt in $(POINTS); do c=$${pt%%_*}; r=$${pt#*_}; t=$${r%%_*}; v=$${r#*_}; \
	  b=$${bl%%:*}; for l in $$(echo $${bl#*:} | tr , ' '); do \
	    echo "-bench $$b -corner $$c -temp $$t -vin $$v -load $$l -tag pex -netlists $(PEXDIR)"; done; done; done \
	  > build/sim/pex/plan.txt
	@$(RUNPLAN) -plan build/sim/pex/plan.txt -label "post-layout bench" tclsh bench/run.tcl
	tclsh bench/area_layout.tcl -cell lift -tag pex -points "$(POINTS)"
	tclsh spec/check.tcl -tag pex -points "$(POINTS)" -label "post-layout ($(PEXLABEL))" \
	  -rows "$(PEX_ROWS)" -report build/reports/spec_pex.txt

# issue 15 on the extracted layout: cp5 and ldo45 extracted twice (two folders) must be the
# same bytes, and the same short post-layout benches on each must give the same figures
# (scripts/pex_repro.tcl, ~40 s on 2 cores)
pex-repro: netlist build/mag/lift.mag
	tclsh scripts/pex_repro.tcl -out build/pex_repro

# the thesis's own 4-stage Dickson (1.2 V, 2 pF, 20 MHz) on SKY130 devices, beside its figures
thesis: netlist
	tclsh bench/run.tcl -bench thesis_dickson -corner tt -temp 27 -vin 1.2 -load 0 -tag thesis
	@grep -v '^#' build/sim/thesis/thesis_dickson/tt_27_1.2_0.res

unit:
	tclsh tests/run.tcl

# every step runs; the target fails at the end if any step failed (build/failed_steps)
test: setup netlist
	@rm -f build/failed_steps build/tally.txt
	@$(TSTEP) "unit tests" $(MAKE) --no-print-directory unit
	@$(TSTEP) "benches x3 PVT + MC" $(MAKE) --no-print-directory ci-sim POINTS="$(CI_POINTS)" MCRUNS=$(RUNS)
	@$(TSTEP) "rail bench against lift_tran (ripple_pp, overshoot) at tt" $(MAKE) --no-print-directory rail-compare RAIL_POINTS=tt_27_1.8 TAG=sch
	@$(TSTEP) "spec check (schematic, area from the layout)" $(MAKE) --no-print-directory spec POINTS="$(CI_POINTS)"
	@$(TSTEP) "planted faults" $(MAKE) --no-print-directory faults
	@$(TSTEP) "pump layout (cp5 DRC/LVS/LRC/PEX, sweep, bad options, layout faults)" $(MAKE) --no-print-directory pump-layout-test
	@$(TSTEP) "LDO layout (ldo45 DRC/LVS/PEX, sweep, bad options)" $(MAKE) --no-print-directory ldo-layout-test
	@$(TSTEP) "reference layout (bgr1 DRC/LVS, bad option)" $(MAKE) --no-print-directory bgr-layout-test
	@$(TSTEP) "linear pump regulator layout (pctl1 DRC/LVS, bad option)" $(MAKE) --no-print-directory pctl-layout-test
	@$(TSTEP) "clock driver layout (clk1 DRC/LVS, bad option)" $(MAKE) --no-print-directory clk-layout-test
	@$(TSTEP) "top layout (lift and liftd DRC, LVS hier + sign-off, LRC, PEX, bad options)" $(MAKE) --no-print-directory top-layout-test
	@$(TSTEP) "sign-off LVS of every block, flat, against the simulated netlists (build/spice)" $(MAKE) --no-print-directory lvs-signoff
	@$(TSTEP) "post-layout benches x3 PVT (extracted cp5, cp5d, ldo45)" $(MAKE) --no-print-directory pex-sim POINTS="$(CI_POINTS)"
	@$(TSTEP) "post-layout repeatability (two extractions, same figures)" $(MAKE) --no-print-directory pex-repro
	@$(TSTEP) "thesis port" $(MAKE) --no-print-directory thesis
	@$(TSTEP) "views (symbol netlisted by xschem, pin cross-check, planted mismatches)" $(MAKE) --no-print-directory views-test
	@$(TSTEP) "Verilog-A model (OpenVAF) against the post-layout transistor level" $(MAKE) --no-print-directory va-compare VA_TAG=pex
	@$(TSTEP) "views of lift (LEF, datasheet from the post-layout results)" $(MAKE) --no-print-directory views CELL=lift TAGS="pex sch" DS_POINTS="$(CI_POINTS)"
	@$(TSTEP) "committed datasheet against the fresh one (stale figures fail)" $(MAKE) --no-print-directory datasheet-check
	@$(CLOSE) "make test"

clean:
	rm -rf build

include mk/layout.mk
include mk/layout2.mk
include mk/pump.mk
include mk/ldo.mk
include mk/bgr.mk
include mk/preg.mk
include mk/clk.mk
include mk/top.mk
include mk/views.mk
include mk/views_va.mk
include mk/mc.mk
include mk/signoff.mk
