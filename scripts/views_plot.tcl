# scripts/views_plot.tcl -- x/y line plots from Tcl, no plotting package: each plot is
# written as SVG (build/views/<name>.svg) and as ImageMagick MVG, which `convert` rasterises
# to PNG (this ImageMagick's own SVG renderer drops paths and rotated text; MVG has the
# same primitives and renders them all).
#   views::plot <base> -title T -xlabel X -ylabel Y [-xlog 1] [-ylog 1]
#       -series {{name color marker {x y x y ...}} ...} [-hlines {{y label color} ...}]
namespace eval views {}

proc views::_ticks {lo hi log} {
    if {$log} {
        set t {}
        for {set e [expr {int(floor(log10($lo)))}]} {$e <= int(ceil(log10($hi)))} {incr e} {
            set v [expr {10.0**$e}]
            if {$v >= $lo*0.999 && $v <= $hi*1.001} {lappend t $v}
        }
        return $t
    }
    set span [expr {$hi - $lo}]
    if {$span <= 0} {return [list $lo]}
    set raw [expr {$span/6.0}]
    set mag [expr {10.0**floor(log10($raw))}]
    foreach m {1 2 2.5 5 10} { if {$m*$mag >= $raw} {set step [expr {$m*$mag}]; break} }
    set t {}
    for {set v [expr {ceil($lo/$step)*$step}]} {$v <= $hi + 1e-9*$span} {set v [expr {$v+$step}]} {
        lappend t [expr {abs($v) < 1e-12*$span ? 0.0 : $v}]
    }
    return $t
}
proc views::_fmt {v} {
    if {$v == 0} {return 0}
    set a [expr {abs($v)}]
    if {$a >= 1e4 || $a < 1e-2} {
        set e [expr {int(floor(log10($a)))}]
        set m [expr {$v/10.0**$e}]
        if {abs($m-1) < 1e-9} {return "1e$e"}
        return "[format %.3g $m]e$e"
    }
    return [format %.4g $v]
}
proc views::_esc {s} { string map {& &amp; < &lt; > &gt;} $s }

proc views::plot {base args} {
    array set o {-title "" -xlabel "" -ylabel "" -xlog 0 -ylog 0 -series {} -hlines {} -w 640 -h 400 -ylim {} -xlim {}}
    array set o $args
    set W $o(-w); set H $o(-h); set L 78; set R 20; set T 34; set B 52
    set xs {}; set ys {}
    foreach s $o(-series) { foreach {x y} [lindex $s 3] { lappend xs $x; lappend ys $y } }
    foreach h $o(-hlines) { lappend ys [lindex $h 0] }
    if {![llength $xs]} {error "plot $base: no data"}
    if {$o(-xlog)} { set xs [lmap x $xs {expr {$x > 0 ? $x : [continue]}}] }
    if {$o(-ylog)} { set ys [lmap y $ys {expr {$y > 0 ? $y : [continue]}}] }
    set x0 [tcl::mathfunc::min {*}$xs]; set x1 [tcl::mathfunc::max {*}$xs]
    set y0 [tcl::mathfunc::min {*}$ys]; set y1 [tcl::mathfunc::max {*}$ys]
    if {[llength $o(-xlim)]} {lassign $o(-xlim) x0 x1}
    if {[llength $o(-ylim)]} {lassign $o(-ylim) y0 y1}
    if {$x1 == $x0} {set x0 [expr {$x0 - 1}]; set x1 [expr {$x1 + 1}]}
    if {$y1 == $y0} {set d [expr {$y0 == 0 ? 1 : abs($y0)*0.05}]; set y0 [expr {$y0-$d}]; set y1 [expr {$y1+$d}]}
    if {!$o(-ylog) && ![llength $o(-ylim)]} { set d [expr {($y1-$y0)*0.06}]; set y0 [expr {$y0-$d}]; set y1 [expr {$y1+$d}] }
    if {$o(-xlog)} { set x0 [expr {10.0**floor(log10($x0))}]; set x1 [expr {10.0**ceil(log10($x1))}] }
    if {$o(-ylog)} { set y0 [expr {10.0**floor(log10($y0))}]; set y1 [expr {10.0**ceil(log10($y1))}] }
    set pw [expr {$W-$L-$R}]; set ph [expr {$H-$T-$B}]
    set X [list apply {{x0 x1 lg L pw x} {
        if {$lg} { return [format %.1f [expr {$L + $pw*(log10($x)-log10($x0))/(log10($x1)-log10($x0))}]] }
        return [format %.1f [expr {$L + $pw*($x-$x0)/double($x1-$x0)}]] }} $x0 $x1 $o(-xlog) $L $pw]
    set Y [list apply {{y0 y1 lg T ph y} {
        if {$lg} { return [format %.1f [expr {$T + $ph - $ph*(log10($y)-log10($y0))/(log10($y1)-log10($y0))}]] }
        return [format %.1f [expr {$T + $ph - $ph*($y-$y0)/double($y1-$y0)}]] }} $y0 $y1 $o(-ylog) $T $ph]
    # primitives: {line x1 y1 x2 y2 color width dash} {poly color width pts} {text x y str size anchor rot} {dot x y color}
    set P {}
    foreach t [views::_ticks $x0 $x1 $o(-xlog)] {
        set px [{*}$X $t]
        lappend P [list line $px $T $px [expr {$T+$ph}] #dddddd 1 0] [list text $px [expr {$T+$ph+16}] [views::_fmt $t] 11 middle 0]
    }
    foreach t [views::_ticks $y0 $y1 $o(-ylog)] {
        set py [{*}$Y $t]
        lappend P [list line $L $py [expr {$L+$pw}] $py #dddddd 1 0] [list text [expr {$L-5}] [expr {$py+4}] [views::_fmt $t] 11 end 0]
    }
    lappend P [list rect $L $T [expr {$L+$pw}] [expr {$T+$ph}]]
    foreach h $o(-hlines) {
        lassign $h hy hl hc
        if {$hy < $y0 || $hy > $y1} continue
        set py [{*}$Y $hy]
        lappend P [list line $L $py [expr {$L+$pw}] $py $hc 1.5 1]
        if {$hl ne ""} { lappend P [list text [expr {$L+$pw-4}] [expr {$py-4}] $hl 11 end 0 $hc] }
    }
    set ly [expr {$T+14}]
    foreach s $o(-series) {
        lassign $s name col mark pts
        set q {}
        foreach {x y} $pts {
            if {($o(-xlog) && $x <= 0) || ($o(-ylog) && $y <= 0)} continue
            if {$x < $x0 || $x > $x1 || $y < $y0 || $y > $y1} continue
            lappend q [{*}$X $x] [{*}$Y $y]
        }
        if {[llength $q] >= 4} { lappend P [list poly $col 1.8 $q] }
        if {$mark} { foreach {px py} $q { lappend P [list dot $px $py $col] } }
        if {$name ne ""} {
            lappend P [list line [expr {$L+10}] [expr {$ly-4}] [expr {$L+30}] [expr {$ly-4}] $col 2.5 0] [list text [expr {$L+35}] $ly $name 11 start 0]
            incr ly 15
        }
    }
    lappend P [list text [expr {$W/2}] 20 $o(-title) 14 middle 0]
    lappend P [list text [expr {$L+$pw/2}] [expr {$H-12}] $o(-xlabel) 12 middle 0]
    lappend P [list text 16 [expr {$T+$ph/2}] $o(-ylabel) 12 middle -90]
    # SVG
    set svg "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" font-family=\"DejaVu Sans, sans-serif\">\n<rect width=\"$W\" height=\"$H\" fill=\"white\"/>\n"
    set mvg "viewbox 0 0 $W $H\nfill white rectangle 0 0 $W $H\nfont DejaVu-Sans\n"
    foreach p $P {
        switch [lindex $p 0] {
            line { lassign $p - a b c d col w dash
                   append svg "<line x1=\"$a\" y1=\"$b\" x2=\"$c\" y2=\"$d\" stroke=\"$col\" stroke-width=\"$w\"[expr {$dash ? { stroke-dasharray="6,4"} : {}}]/>\n"
                   append mvg "push graphic-context\nfill none stroke '$col' stroke-width $w[expr {$dash ? { stroke-dasharray 6 4} : {}}]\nline $a,$b $c,$d\npop graphic-context\n" }
            rect { lassign $p - a b c d
                   append svg "<rect x=\"$a\" y=\"$b\" width=\"[expr {$c-$a}]\" height=\"[expr {$d-$b}]\" fill=\"none\" stroke=\"black\"/>\n"
                   append mvg "push graphic-context\nfill none stroke black stroke-width 1\nrectangle $a,$b $c,$d\npop graphic-context\n" }
            poly { lassign $p - col w q
                   set pl [join [lmap {a b} $q {string cat $a , $b}] " "]
                   append svg "<polyline points=\"$pl\" fill=\"none\" stroke=\"$col\" stroke-width=\"$w\"/>\n"
                   append mvg "push graphic-context\nfill none stroke '$col' stroke-width $w\npolyline $pl\npop graphic-context\n" }
            dot  { lassign $p - a b col
                   append svg "<circle cx=\"$a\" cy=\"$b\" r=\"3.5\" fill=\"$col\"/>\n"
                   append mvg "push graphic-context\nstroke none fill '$col'\ncircle $a,$b [expr {$a+3.5}],$b\npop graphic-context\n" }
            text { lassign $p - a b s sz anc rot col
                   if {$col eq ""} {set col black}
                   append svg "<text x=\"$a\" y=\"$b\" font-size=\"$sz\" fill=\"$col\" text-anchor=\"$anc\"[expr {$rot ? " transform=\"rotate($rot $a $b)\"" : ""}]>[views::_esc $s]</text>\n"
                   set g [dict get {start West middle Center end East} $anc]
                   set s2 [string map {' {\'}} $s]
                   # MVG text is placed at its baseline-left; gravity needs a translate to position
                   append mvg "push graphic-context\nstroke none fill '$col' font-size $sz text-anchor $anc\ntranslate $a,$b\n[expr {$rot ? "rotate $rot\n" : ""}]text 0,0 '$s2'\npop graphic-context\n" }
        }
    }
    append svg "</svg>\n"
    foreach {ext txt} [list svg $svg mvg $mvg] { set fh [open $base.$ext w]; puts -nonewline $fh $txt; close $fh }
    # no date/time chunks: a plot that did not change is byte-identical (make datasheet-docs)
    exec convert -size ${W}x$H mvg:$base.mvg -colors 64 -define png:exclude-chunks=date,time PNG8:$base.png
    file delete $base.mvg
    return $base.png
}
