# scripts/leaf/leaf_lib.tcl -- the steps the leaf libraries share (bgr_lib, preg_lib,
# ldo_lib, hvdev_lib): flatten a kit-generated scratch cell into the leaf, the centre
# of a rectangle, and write the finished leaf (mag/leaf/<leaf>.mag, LEAF_SOURCE set)
# with its schematic mag/leaf/<leaf>.spice.
source [file join [file dirname [file normalize [info script]]] .. .. tcl rung place.tcl]

# flatten the open scratch cell (default ${leaf}_g) into $leaf, delete the scratch,
# save a copy under build/leaf/; return that copy's path (for rung::mag_rects)
proc rung::leaf_flat {leaf {gen ""}} {
    if {$gen eq ""} { set gen ${leaf}_g }
    flatten $leaf
    load $leaf
    cellname delete $gen
    set scratch [file join $rung::root build leaf]
    file mkdir $scratch
    save [file join $scratch $leaf]
    return [file join $scratch $leaf.mag]
}

# centre {x y} of a rectangle {x0 y0 x1 y1}, on the grid
proc rung::leaf_ctr {r} { lassign $r x0 y0 x1 y1; list [snap [expr {($x0+$x1)/2.0}]] [snap [expr {($y0+$y1)/2.0}]] }

# save the open leaf into mag/leaf/ and, when ports are given, its .spice:
# "* mag/leaf/<leaf>.spice -- schematic of ... (scripts/leaf/mk_<leaf>.tcl, <lib>)<note>"
proc rung::leaf_write {leaf lib ports lines {note ""}} {
    select top cell
    property LEAF_SOURCE "scripts/leaf/mk_${leaf}.tcl"
    save [file join $rung::leafdir $leaf]
    if {[llength $ports]} {
        set fh [open [file join $rung::leafdir $leaf.spice] w]
        puts $fh "* mag/leaf/$leaf.spice -- schematic of mag/leaf/$leaf.mag (scripts/leaf/mk_$leaf.tcl, $lib)$note"
        puts $fh ".subckt $leaf [join $ports]"
        puts $fh [join $lines \n]
        puts $fh ".ends"
        close $fh
    }
    puts "wrote [file join $rung::leafdir $leaf].mag"
}
