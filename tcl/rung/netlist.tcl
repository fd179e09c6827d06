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

# The device text of a res_high_po of width w (um). At the widths the kit makes its own
# class (combined/rescap/sky130_fd_pr__model__res.model.spice: res_high_po_0p35 .. _5p73,
# each the same model at a fixed w) Magic extracts that class (sky130A.tech, "device
# rsubcircuit sky130_fd_pr__res_high_po_0p35 ... w>0.34 w<0.36"), so the simulated netlist
# names it too; any other width stays res_high_po W=<w>.
proc rung::hpo {w} {
    foreach {cw cls} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} {
        if {abs($w - $cw) < 0.01} { return "sky130_fd_pr__res_high_po_$cls" }
    }
    return "sky130_fd_pr__res_high_po W=[rung::num $w]"
}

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

# A HOME for ngspice holding only a .spiceinit with "set num_threads=N": ngspice reads
# .spiceinit from HOME, so `HOME=<dir> ngspice -b ...` runs N OpenMP threads while the
# working directory stays the caller's. N = $RUNG_NGSPICE_THREADS, default 1: the benches
# already run in parallel and ngspice's default of 2 threads oversubscribes the cores
# (measured: lift_tran alone 90 s wall / 174 s CPU with 2 threads, 115 s / 114 s with 1).
proc rung::ngspice_home {base} {
    set n [expr {[info exists ::env(RUNG_NGSPICE_THREADS)] ? $::env(RUNG_NGSPICE_THREADS) : 1}]
    if {![string is integer -strict $n] || $n < 1} {error "RUNG_NGSPICE_THREADS '$n' is not a positive integer"}
    set home [file join [file normalize $base] .ngspice_home_$n]
    if {![file exists [file join $home .spiceinit]]} {
        rung::write_file [file join $home .spiceinit] "* written by rung::ngspice_home (tcl/rung/netlist.tcl)\nset num_threads=$n\n"
    }
    return $home
}

# The blocks of the design: output file, template, sizing proc, its options.
proc rung::netlist_blocks {style} {
    return [list \
        bgr           bgr           rung::size_bgr     {} \
        pumpctl       pumpctl       rung::size_pumpctl {} \
        clkdrv        clkdrv        rung::size_clkdrv  {} \
        pump_dickson  pump_dickson  rung::size_pump    [list -style dickson -stages [rung::dget pump_stages]] \
        pump_xcoupled pump_xcoupled rung::size_pump    [list -style xcoupled -stages [rung::dget pump_stages]] \
        ldo           ldo           rung::size_ldo     {} \
        ldo_lg        ldo           rung::size_ldo     {-variant lg} \
        vpres         vpres         rung::size_vpres   {} \
        lift          lift          rung::size_lift    [list -style $style] \
        lift_dickson  lift          rung::size_lift    {-style dickson -name lift_dickson} ]
}

# The sign-off LVS reference (scripts/lvs.tcl -sch): every *.spice of the netlist folder
# dir (the set the benches include, build/spice) joined into one file, out. Continuation
# lines are kept; a line outside a subckt other than a comment or .end, or a subckt
# defined twice with another body, is an error naming the file. Returns out.
proc rung::sch_ref {dir out} {
    set files [lsort [glob -nocomplain -directory $dir *.spice]]
    if {![llength $files]} { error "sch_ref: no *.spice in $dir (run make netlist)" }
    set seen [dict create]
    set body "* LVS reference: the simulated netlists of $dir (rung::sch_ref)\n"
    foreach f $files {
        set fh [open $f]; set txt [read $fh]; close $fh
        set cur ""
        foreach l [split [regsub -all {\n\+} $txt " "] \n] {
            if {[regexp {^\s*\*} $l] || [string trim $l] eq ""} continue
            if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> cur]} { set sub [list $l]; continue }
            if {$cur eq ""} {
                if {![regexp -nocase {^\.end\s*$} $l]} { error "sch_ref: [file tail $f]: line outside .subckt: $l" }
                continue
            }
            lappend sub $l
            if {![regexp -nocase {^\.ends} $l]} continue
            set b [join $sub \n]
            if {![dict exists $seen $cur]} {
                dict set seen $cur $b
                append body "* from [file tail $f]\n$b\n"
            } elseif {[dict get $seen $cur] ne $b} {
                error "sch_ref: subckt $cur of [file tail $f] differs from an earlier one"
            }
            set cur ""
        }
        if {$cur ne ""} { error "sch_ref: [file tail $f]: .subckt $cur has no .ends" }
    }
    rung::write_file $out "$body.end\n"
    return $out
}
