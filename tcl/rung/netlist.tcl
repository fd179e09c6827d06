# rung::render / rung::write_netlists -- one mechanism that turns a block's
# SPICE template (spice/<blk>.sp.tpl) plus the dict from its sizing proc
# (rung::size_<blk>, tcl/rung/size_<blk>.tcl) into build/spice/<blk>.spice.
# Placeholders are @key@; a placeholder with no value, or a value with no
# placeholder, is an error that names the block and the key.
namespace eval rung {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Merge "-name value" options over a defaults dict; unknown option is an error.
proc rung::opts {who defaults args} {
    if {[llength $args] == 1} {set args [lindex $args 0]}
    if {[llength $args] % 2} {error "$who: options must be -name value pairs, got '$args'"}
    set d $defaults
    foreach {k v} $args {
        set key [string trimleft $k -]
        if {![string match -* $k] || ![dict exists $defaults $key]} {
            error "$who: unknown option '$k' (known: [join [lmap x [dict keys $defaults] {string cat - $x}] {, }])"
        }
        dict set d $key $v
    }
    return $d
}

# Format a number for SPICE (microns without unit, pitfall P1).
proc rung::num {x} { return [format %.4g $x] }

proc rung::render {blk sizes} {
    variable root
    set tpl [file join $root spice $blk.sp.tpl]
    if {![file exists $tpl]} {error "render: no template $tpl for block '$blk'"}
    set fh [open $tpl]; set text [read $fh]; close $fh
    set map {}
    dict for {k v} $sizes {
        if {[string first "@$k@" $text] < 0} {
            error "render $blk: sizing key '$k' has no @$k@ in $tpl"
        }
        lappend map "@$k@" $v
    }
    set out [string map $map $text]
    if {[regexp {@([A-Za-z_][A-Za-z0-9_]*)@} $out -> missing]} {
        error "render $blk: placeholder @$missing@ in $tpl has no value from rung::size_$blk"
    }
    return $out
}

proc rung::write_file {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
}

# The blocks of the design: output file, template, sizing proc, its options.
proc rung::netlist_blocks {style} {
    return [list \
        bgr           bgr           rung::size_bgr     {} \
        pumpreg       pumpreg       rung::size_pumpreg {} \
        clkdrv        clkdrv        rung::size_clkdrv  {} \
        pump_dickson  pump_dickson  rung::size_pump    [list -style dickson -stages [rung::dget pump_stages]] \
        pump_xcoupled pump_xcoupled rung::size_pump    [list -style xcoupled -stages [rung::dget pump_stages]] \
        ldo           ldo           rung::size_ldo     {} \
        ldo_lg        ldo           rung::size_ldo     {-variant lg} \
        lift          lift          rung::size_lift    [list -style $style] ]
}
