# Planted fault: half of the LDO's pass-device fingers removed (16 -> 8).
# Must fail: dropout.
variable row dropout
variable benches {ldo_dc {100e-6}}
proc apply {dir} {
    foreach f {ldo.spice ldo_lg.spice} {
        set p [file join $dir $f]
        set n [llength [regexp -all -inline -line -nocase {^XMp\S*\s} [fault::slurp $p]]]
        if {$n < 2} {error "$f: found $n pass fingers (XMp*)"}
        # drop every second finger
        set k 0
        fault::edit_lines $p {^XMp\S*\s} [list apply {{l} {
            upvar #0 ::fault::k k; incr k
            expr {$k % 2 ? "* fault: removed: $l" : $l}
        }}] 1
        set ::fault::k 0
    }
}
set ::fault::k 0
