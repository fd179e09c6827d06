# mk/views_va.mk -- Verilog-A behavioural view of lift (views/lift.va); included by the Makefile.
#   make va-build                         openvaf views/lift.va -> build/views/lift.osdi
#   make va-compare [VA_TAG=sch] [VA_OPTS='-set "tstart=40e-6"' | '-run 1 -netlists build/spice_pex']
#       model vs transistor-level lift at tt_27_1.8 and ss_125_1.62 (0, 100 uA); fails outside
#       the tolerances printed per line (scripts/va_compare.tcl) or on a missing result. Needs
#       the lift_tran (with its long-window keys), ldo_psrr and ldo_dc results under
#       build/sim/$(VA_TAG)/ (or -run 1 to make the missing ones). tests/t_va.tcl holds the
#       gate itself to committed fixture results (make unit).
VA_TAG ?= $(if $(TAG),$(TAG),sch)
VA_OPTS ?=
.PHONY: va-build va-compare

build/views/lift.osdi: views/lift.va
	@mkdir -p build/views
	openvaf views/lift.va -o $@

va-build: build/views/lift.osdi

va-compare: build/views/lift.osdi
	tclsh scripts/va_compare.tcl -tag $(VA_TAG) $(VA_OPTS)
