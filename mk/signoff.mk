# mk/signoff.mk -- full PVT sign-off (scripts/signoff.tcl) -> docs/signoff.md
#   make signoff [TAG=signoff] [NETLISTS=build/spice_pex_lift] [JOBS=4] [BENCHES="..."] [LIFT_POINTS="..."]
#   make signoff-report            only rewrite docs/signoff.md from existing results
#   make sim-point CORNER=sf TEMP=-40 VIN=1.62 [NETLISTS=...] [BENCHES=...]   one point, any netlist set
# 45 points = {tt ss ff sf fs} x {-40 27 125} C x VIN {1.62 1.8 1.98}; every spec bench in
# BENCHES runs at all 45 except lift_tran (~10 min per run post-layout), which runs only at
# LIFT_POINTS. Results already present in build/sim/$(TAG) are not re-run.
# Standalone: make -f mk/signoff.mk signoff, or `-include mk/signoff.mk` in the Makefile.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
# the main Makefile sets TAG ?= sch and JOBS ?= nproc before this file: take them only
# when given on the command line
SIGNOFF_TAG  ?= $(if $(filter command line,$(origin TAG)),$(TAG),signoff)
SIGNOFF_JOBS ?= $(if $(filter command line,$(origin JOBS)),$(JOBS),4)
NETLISTS ?= build/spice_pex_lift
BENCHES ?= lift_tran ldo_dc ldo_noise ldo_psrr ldo_lg ldo_step
# lift_tran subset: typical plus each skewed corner at its extreme temperature and VIN
LIFT_POINTS ?= tt_27_1.8 ss_125_1.62 ff_-40_1.98 sf_-40_1.62 fs_125_1.98
SIGNOFF_REPORT ?= docs/signoff.md
SIGNOFF_ARGS = -tag $(SIGNOFF_TAG) -netlists $(NETLISTS) -jobs $(SIGNOFF_JOBS) -benches "$(BENCHES)" \
               -lift_points "$(if $(filter lift_tran,$(BENCHES)),$(LIFT_POINTS))" -report $(SIGNOFF_REPORT)

.PHONY: signoff signoff-report sim-point
signoff:
	@test -d $(NETLISTS) || { echo "signoff: no netlist set $(NETLISTS) (make pex-netlists-lift, or NETLISTS=build/spice after make netlist)"; exit 1; }
	tclsh scripts/signoff.tcl $(SIGNOFF_ARGS) -run 1

signoff-report:
	tclsh scripts/signoff.tcl $(SIGNOFF_ARGS) -run 0

# One PVT point (the Makefile's `make sim`) on any netlist set (default build/spice_pex_lift:
# lift_tran on the whole extracted lift, block benches on the extracted blocks), spec
# benches only, own tag, no re-render of build/spice; report build/reports/sim_<point>.md.
CORNER ?= tt
TEMP ?= 27
VIN ?= $(if $(filter ss,$(CORNER)),1.62,$(if $(filter ff,$(CORNER)),1.98,1.8))
sim-point:
	@case "$(CORNER)" in tt|ss|ff|sf|fs) ;; *) echo "sim-point: CORNER must be tt ss ff sf fs"; exit 1;; esac
	tclsh scripts/signoff.tcl -tag $(SIGNOFF_TAG) -netlists $(NETLISTS) -jobs $(SIGNOFF_JOBS) -benches "$(BENCHES)" \
	  -points $(CORNER)_$(TEMP)_$(VIN) -lift_points "$(if $(filter lift_tran,$(BENCHES)),$(CORNER)_$(TEMP)_$(VIN))" \
	  -report build/reports/sim_$(CORNER)_$(TEMP)_$(VIN).md
