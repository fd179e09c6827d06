# mk/views.mk -- generated hand-over views of a layout cell; `include mk/views.mk` from the Makefile.
#   make views [CELL=lift] [TAGS="sch"] [DS_POINTS="tt_27_1.8 ..."] (datasheet points; default: every point found)
#       build/views/<cell>.sym (xschem), <cell>.lef (+ .gds), the views check, the plot data
#       (bench/plot_*.sp at tt/27/1.8), docs/datasheet.md with docs/datasheet/*.png; for
#       CELL=lift also views/lift.sym, views/lift.lef and views/lift_cace.yaml (committed copies)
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

.PHONY: views views-lef views-plotdata views-test

views: views-lef
	tclsh scripts/views_sym.tcl -cell $(CELL)
	@if [ "$(CELL)" = lift ]; then cp build/views/lift.sym views/lift.sym; cp build/views/lift.lef views/lift.lef; \
	  tclsh scripts/cace_yaml.tcl -cell lift; fi
	tclsh scripts/views_check.tcl -cell $(CELL) -sym build/views/$(CELL).sym -lef build/views/$(CELL).lef \
	  -spice "$(VIEWS_SPICE)" -report build/views/check_$(CELL).txt
	@MAKEFLAGS= $(MAKE) --no-print-directory -k -j4 -f mk/views.mk views-plotdata
	tclsh scripts/datasheet.tcl -cell $(CELL) -tags "$(TAGS)"$(if $(DS_POINTS), -points "$(DS_POINTS)")

# LEF (and GDS) of the built layout; Magic runs in build/
views-lef:
	@mkdir -p build/views
	@test -f build/mag/$(CELL).mag || { echo "views: no build/mag/$(CELL).mag (make build)"; exit 2; }
	cd build && CELL=$(CELL) $(VIEWS_MAGIC) ../scripts/lef.tcl </dev/null > views/lef_$(CELL).log 2>&1; \
	  rc=$$?; grep '^lef.tcl' views/lef_$(CELL).log; exit $$rc

# text data for the waveform plots (bench/plot_*.sp through bench/run.tcl, tt/27 C/1.8 V), rerun
# only when the deck or the netlists change; a failed run leaves its data file missing and fails
# `make views`
PLOT_LOAD_plot_psrr := 100e-6
PLOT_LOAD_plot_noise := 100e-6
PLOT_LOAD_plot_step := 5e-6
PLOT_LOAD_plot_startup := 100e-6
PLOT_DATA := $(patsubst %,build/views/data/%.txt,plot_psrr plot_noise plot_step plot_startup)
views-plotdata: $(PLOT_DATA)
build/views/data/%.txt: bench/%.sp $(wildcard build/spice/*.spice)
	@mkdir -p build/views/data
	@rm -f $@
	tclsh bench/run.tcl -bench $* -corner tt -temp 27 -vin 1.8 -load $(PLOT_LOAD_$*) -out build/views/sim -tag plot || { rm -f $@; exit 1; }
	@test -s $@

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
