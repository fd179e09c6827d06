# rung::design -- the few system-level numbers every block's sizing reads.
# Block sizes live in tcl/rung/size_<blk>.tcl and derive from these.
namespace eval rung {
    variable design [dict create \
        vin_nom   1.8     vin_min 1.62  vin_max 1.98 \
        fclk      20e6    \
        vout_nom  4.5     \
        iload_max 100e-6  \
        vref_nom  1.2     \
        vp_set    5.1     \
        pump_style xcoupled \
        pump_stages 5 \
    ]
    # vin_*    : core supply, 1.8 V +-10 % (brief)
    # fclk     : pump clock, from the CLK pin, 0/VIN levels (hand analysis: docs/hand_analysis.md)
    # vref_nom : reference voltage the LDO divider and the pump regulator divide down to
    # vp_set   : pump-regulation set point: 4.5 V + LDO dropout (<=0.4 V) + margin,
    #            and far enough below the 5 V-class oxide limit (rung::oxide_limit 5v,
    #            tcl/rung/oxide.tcl) for ripple and overshoot
}
proc rung::dget {key} { variable design; return [dict get $design $key] }
