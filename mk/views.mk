# mk/views.mk -- generated hand-over views of a layout cell; `include mk/views.mk` from the Makefile.
#   make views [CELL=lift] [TAGS="sch"] [DS_POINTS="tt_27_1.8 ..."] (datasheet points; default: every point found)
#       build/views/<cell>.sym (xschem), <cell>.lef (+ .gds), the views check, the plot data
#       (bench/plot_*.sp at tt/27/1.8), build/views/datasheet.md with build/views/datasheet/*.png;
#       for CELL=lift also build/views/lift_cace.yaml. Writes nothing outside build/.
#   make datasheet-docs
#       the only target that refreshes the committed copies: docs/datasheet.md (+ the PNGs it
#       links, docs/datasheet/), views/lift.sym, views/lift.lef, views/lift_cace.yaml from
#       build/views/ (after make views CELL=lift TAGS="pex sch"; refused if the page lists a
#       missing input)
#   make datasheet-check
#       scripts/datasheet_cmp.tcl: the committed docs/datasheet.md (and views/lift.lef) against
#       the fresh build/views/ ones, within the tolerances stated per quantity in the script;
#       a stale datasheet fails (make test, after the views step)
#   make views-test
#       symbol netlisted by xschem in batch in port order, pin check of lift (symbol, LEF,
#       template, test schematic) and of a built cell (cp5: `make build` first if
#       build/mag/cp5.mag is missing), the one-edit and planted mismatches (tests/t_views.tcl,
#       tests/cases/views/planted.txt) caught, views/lift_cace.yaml up to date with spec/spec.txt
# Needs `make build` for the layout (build/mag/<cell>.mag, build/spice_layout/<cell>.spice) and
# results under build/sim/ for the datasheet. Every missing input fails: no plot data run, no
# datasheet result, no layout netlist, no LEF is ever skipped or written "not run".
CELL ?= lift
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
TAGS ?= sch
VIEWS_MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
# the simulated netlist when the cell has one (lift: build/spice/lift.spice, make netlist);
# the layout netlist always (a missing one fails)
VIEWS_SPICE = $(if $(wildcard spice/$(CELL).sp.tpl),build/spice/$(CELL).spice) build/spice_layout/$(CELL).spice

.PHONY: views views-lef views-plotdata views-test datasheet-docs datasheet-check

views: views-lef
	tclsh scripts/views_sym.tcl -cell $(CELL)
	@if [ "$(CELL)" = lift ]; then tclsh scripts/cace_yaml.tcl -cell lift -out build/views/lift_cace.yaml; fi
	tclsh scripts/views_check.tcl -cell $(CELL) -sym build/views/$(CELL).sym -lef build/views/$(CELL).lef \
	  -spice "$(VIEWS_SPICE)" -report build/views/check_$(CELL).txt
	@$(MAKE) --no-print-directory views-plotdata
	tclsh scripts/datasheet.tcl -cell $(CELL) -tags "$(TAGS)"$(if $(DS_POINTS), -points "$(DS_POINTS)")

DS_NEW := build/views/datasheet.md
datasheet-docs:
	@test -s $(DS_NEW) || { echo "datasheet-docs: no $(DS_NEW) (make views CELL=lift TAGS=\"pex sch\" first)"; exit 1; }
	@grep -q '^Nothing: every input was present.$$' $(DS_NEW) || { echo "datasheet-docs: $(DS_NEW) lists missing inputs; not copied"; exit 1; }
	@pngs=$$(sed -n 's/^!\[.*\](datasheet\/\([^)]*\.png\))$$/\1/p' $(DS_NEW)); \
	for p in $$pngs; do test -s build/views/datasheet/$$p || { echo "datasheet-docs: build/views/datasheet/$$p missing"; exit 1; }; done; \
	mkdir -p docs/datasheet; rm -f docs/datasheet/*.png; for p in $$pngs; do cp build/views/datasheet/$$p docs/datasheet/; done; \
	cp $(DS_NEW) docs/datasheet.md; cp build/views/lift.sym build/views/lift.lef build/views/lift_cace.yaml views/; \
	echo "datasheet-docs: docs/datasheet.md, $$(echo $$pngs | wc -w) PNGs in docs/datasheet/, views/lift.sym, views/lift.lef, views/lift_cace.yaml refreshed from build/views/"

datasheet-check:
	tclsh scripts/datasheet_cmp.tcl -committed docs/datasheet.md -fresh $(DS_NEW) -lef views/lift.lef -fresh_lef build/views/lift.lef

# LEF (and GDS) of the built layout; Magic runs in build/
views-lef:
	@mkdir -p build/views
	@test -f build/mag/$(CELL).mag || { echo "views: no build/mag/$(CELL).mag (make build)"; exit 2; }
	cd build && CELL=$(CELL) $(VIEWS_MAGIC) ../scripts/lef.tcl </dev/null > views/lef_$(CELL).log 2>&1; \
	  rc=$$?; grep '^lef.tcl' views/lef_$(CELL).log; exit $$rc

# text data for the waveform plots (bench/plot_*.sp through bench/run.tcl, tt/27 C/1.8 V), rerun
# only when missing or older than the deck or a netlist, JOBS at a time with a progress line
# each (RUNPLAN, tcl/rung/runs.tcl); a failed run leaves its data file missing and fails `make views`
PLOT_LOAD_plot_psrr := 100e-6
PLOT_LOAD_plot_noise := 100e-6
PLOT_LOAD_plot_step := 5e-6
PLOT_LOAD_plot_startup := 100e-6
PLOTS := plot_psrr plot_noise plot_step plot_startup
views-plotdata:
	@mkdir -p build/views/data; : > build/views/plot_plan.txt; \
	$(foreach p,$(PLOTS),f=build/views/data/$(p).txt; \
	  if [ ! -s $$f ] || [ -n "$$(find bench/$(p).sp $(wildcard build/spice/*.spice) -newer $$f)" ]; then rm -f $$f; \
	    echo "-bench $(p) -corner tt -temp 27 -vin 1.8 -load $(PLOT_LOAD_$(p)) -out build/views/sim -tag plot" >> build/views/plot_plan.txt; fi;) \
	rc=0; if [ -s build/views/plot_plan.txt ]; then $(RUNPLAN) -plan build/views/plot_plan.txt -label "plot data" tclsh bench/run.tcl || { rc=1; \
	  rm -f $$(sed 's|^-bench \([^ ]*\) .*|build/views/data/\1.txt|' build/views/plot_plan.txt); }; \
	else echo "plot data: up to date ($(PLOTS))"; fi; \
	for p in $(PLOTS); do test -s build/views/data/$$p.txt || { echo "views: no plot data build/views/data/$$p.txt"; rc=1; }; done; exit $$rc

VT := tests/cases/views
views-test:
	@mkdir -p build/views
	tclsh scripts/views_sym.tcl -cell lift -out build/views/test_lift.sym
	@cmp -s build/views/test_lift.sym views/lift.sym || { echo "views-test: views/lift.sym is not what scripts/views_sym.tcl writes from views/pins_lift.txt"; exit 1; }
	tclsh scripts/views_check.tcl -cell lift -sym views/lift.sym -spice build/spice/lift.spice -tb $(VT)/lift_tb.sch \
	  -lef views/lift.lef
	@# the LEF of a built cell: build the layout first when it is not there
	@test -f build/mag/cp5.mag -a -f build/spice_layout/cp5.spice || MAKEFLAGS= $(MAKE) --no-print-directory build
	MAKEFLAGS= $(MAKE) --no-print-directory -f mk/views.mk views-lef CELL=cp5
	tclsh scripts/views_sym.tcl -cell cp5
	tclsh scripts/views_check.tcl -cell cp5 -sym build/views/cp5.sym -lef build/views/cp5.lef -spice build/spice_layout/cp5.spice
	@# one-edit mismatches of every check and the planted ones of $(VT)/planted.txt
	tclsh tests/run.tcl -only t_views
	tclsh scripts/cace_yaml.tcl -cell lift -out build/views/test_lift_cace.yaml
	@cmp -s build/views/test_lift_cace.yaml views/lift_cace.yaml || { echo "views-test: views/lift_cace.yaml has drifted from spec/spec.txt (make views)"; exit 1; }
	@echo "views-test: PASS"
