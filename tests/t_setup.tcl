#!/usr/bin/env tclsh
# tests/t_setup.tcl -- the set-up (scripts/setup.sh) and the CI entry (.ci/run), run from a
# scratch copy of just those two files (build/tests/setup/repo) with an empty HOME and a
# PATH of links to the tools minus the ones a case takes away, make and apt-get being stubs
# that print what they were asked. A kit that is not there (PDK=nokit) is named, exit 1,
# nothing written (no build/); each missing tool is named; .ci/run asks apt-get for the
# Debian package of a missing command, after apt-get update, and runs make test only when
# the set-up passes; with nothing missing it calls no apt-get.
source [file join [file dirname [info script]] lib.tcl]
set d [tests::scratch setup]
set repo [file join $d repo]
file mkdir [file join $repo scripts] [file join $repo .ci] [file join $d home]
foreach f {scripts/setup.sh .ci/run} {
    file copy [file join $root $f] [file join $repo $f]
    file attributes [file join $repo $f] -permissions 0755
}
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
# a PATH folder: links to the tools except those in $without, stubs for make and apt-get
proc mkpath {name without} {
    set b [file join $::d path_$name]; file mkdir $b
    foreach t {bash dirname mkdir tclsh ngspice magic netgen klayout xschem openvaf convert} {
        if {$t in $without} continue
        set p [lindex [auto_execok $t] 0]
        if {$p eq ""} { error "mkpath: no $t on this machine" }
        file link -symbolic [file join $b $t] $p
    }
    foreach t {make apt-get} {
        spit [file join $b $t] "#!/bin/sh\necho \"STUB $t \$*\"\n"
        file attributes [file join $b $t] -permissions 0755
    }
    return $b
}
# run a script of the copy: "rc=N build=0|1 <output lines joined by ' / '>"; build/ removed after
proc run {path script args} {
    global repo d
    set rc [catch {exec env -i PATH=$path HOME=[file join $d home] PDK_ROOT=$::pdk_root {*}$args [file join $repo $script] 2>@1} out]
    set rc [expr {$rc && [lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : $rc}]
    set b [file isdirectory [file join $repo build]]
    file delete -force [file join $repo build]
    return "rc=$rc build=$b [join [split [regsub {\nchild process exited abnormally$} $out {}] \n] { / }]"
}
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set all [mkpath all {}]
t setup-ok {run $all scripts/setup.sh} "rc=0 build=1 setup: ok ($pdk_root/sky130A)"
t setup-nokit {run $all scripts/setup.sh PDK=nokit} \
    "rc=1 build=0 setup: kit 'nokit' not found: no folder $pdk_root/nokit (set PDK_ROOT and PDK) / setup: FAILED (kit $pdk_root/nokit); nothing written"
t setup-nokit-root {run $all scripts/setup.sh PDK_ROOT=[file join $d nokit_root]} \
    "rc=1 build=0 setup: kit 'sky130A' not found: no folder */nokit_root/sky130A (set PDK_ROOT and PDK) / *nothing written"
t setup-tools {run [mkpath tools {magic xschem convert}] scripts/setup.sh} \
    "rc=1 build=0 setup: magic not found on PATH * / setup: xschem not found on PATH * / setup: convert not found on PATH (ImageMagick*) / setup: FAILED*"
t setup-tclsh {run [mkpath tcl {tclsh}] scripts/setup.sh} \
    "rc=1 build=0 setup: tclsh not found on PATH * / setup: tcllib (package json) not found by tclsh* / setup: FAILED*"
t ci-ok {run $all .ci/run} "rc=0 build=1 setup: ok ($pdk_root/sky130A) / STUB make test"
t ci-convert {run [mkpath noconvert {convert}] .ci/run} \
    "rc=1 build=0 .ci/run: installing Debian packages: imagemagick / STUB apt-get update / STUB apt-get install -y --no-install-recommends imagemagick / setup: convert not found on PATH * / setup: FAILED*"
t ci-nokit {run $all .ci/run PDK=nokit} "rc=1 build=0 setup: kit 'nokit' not found* / setup: FAILED (kit $pdk_root/nokit); nothing written"
tests::done
