# scripts/leaf/mk_ldo_nvt_w10l4.tcl -- mag/leaf/ldo_nvt_w10l4.mag (+ .spice): LDO bias native device, nfet_05v0_nvt W10/L4 (bn_w/bn_l) (ldo_lib.tcl)
source [file join [file dirname [file normalize [info script]]] ldo_lib.tcl]
rung::draw_ldo_leaf ldo_nvt_w10l4 {{nvt 10 4}}
quit -noprompt
