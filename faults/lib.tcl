# faults/lib.tcl -- helpers for planted faults. A fault edits COPIES of the rendered
# netlists in build/faults/<name>/spice, never the sources. Every edit must match,
# or the fault stops with an error (a fault that silently plants nothing is a defect).
namespace eval fault {}
proc fault::slurp {f} { set fh [open $f]; set t [::read $fh]; close $fh; return $t }
proc fault::spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
# Replace the first line (or every line with -all) matching re by applying cmd to it.
proc fault::edit_lines {file re cmd {all 0}} {
    set out {}; set hit 0
    foreach l [split [slurp $file] \n] {
        if {(!$hit || $all) && [regexp -nocase -- $re $l]} { incr hit; set l [{*}$cmd $l] }
        lappend out $l
    }
    if {!$hit} {error "fault: no line of [file tail $file] matches /$re/"}
    spit $file [join $out \n]
    return $hit
}
proc fault::drop {l} { return "* fault: removed: $l" }
proc fault::scale_param {key f l} {
    if {![regexp -nocase "\\m$key=(\[0-9.eE+-\]+)" $l -> v]} {error "fault: no $key= in '$l'"}
    return [regsub -nocase "\\m$key=\[0-9.eE+-\]+" $l "$key=[format %.4g [expr {$v*$f}]]"]
}
