#!/usr/bin/env tclsh
# tests/t_brief.tcl -- spec/brief.tcl holds spec/spec.txt against the brief and against what CI
# runs: the committed table passes, and each edit below (the ones issue 14 names among them)
# must fail with its own message. The brief is read from tests/fixtures/BRIEF.md, a byte copy
# of ../shared/BRIEF.md (checked here whenever that file is present).
source [file join [file dirname [info script]] lib.tcl]
source [file join $root tcl rung netlist.tcl]
set fix [file join $root tests fixtures BRIEF.md]
set shared [file join $root .. shared BRIEF.md]
proc slurp {f} { set fh [open $f rb]; set t [read $fh]; close $fh; return $t }
if {[file exists $shared]} { t brief-fixture-current {expr {[slurp $shared] eq [slurp $fix]}} 1 }
proc bind {args} {
    set rc [catch {exec tclsh [file join $::root spec brief.tcl] {*}$args 2>@1} out]
    return "rc=$rc [join [split [regsub {\nchild process exited abnormally$} $out {}] \n] { / }]"
}
# a copy of spec.txt (or of another file) with one edit; the edit must apply
proc edited {name file map} {
    set t [slurp [file join $::root $file]]
    set t2 [string map $map $t]
    if {$t2 eq $t} { error "edited $name: the edit did not apply" }
    set f [file join [tests::scratch brief_$name] [file tail $file]]
    set fh [open $f wb]; puts -nonewline $fh $t2; close $fh
    return $f
}
proc tbl {name map} { bind -table [edited $name spec/spec.txt $map] }
set psrr "| 30     | -       | >0  | dB:1"
set pm   "| 45     | -       | any | deg:1"
set drop "| -      | 0.400   | >0  | mV:1e-3 | vp - vout"
t brief-ok        {bind} "rc=0 BRIEF: ok*"
t brief-psrr-x10  {tbl psrr [list $psrr "| 3      | -       | >0  | dB:1"]} "rc=1 *psrr: min 3 differs from the brief's 30 by more than a factor of 2*"
t brief-pm-x10    {tbl pm [list $pm "| 4.5    | -       | any | deg:1"]} "rc=1 *pm: min 4.5 differs*factor of 2*"
t brief-noise-x10 {tbl noise {"| 200e-6  |" "| 2000e-6 |"}} "rc=1 *noise: max 2000e-6 differs*factor of 2*"
t brief-area-021  {tbl area {"| 0.12    |" "| 0.21    |"}} "rc=1 *area: max 0.21 differs from the brief's 0.12 with no 'revised: <reason>'*"
t brief-vout-swap {tbl voutswap {"| 4.5 V +-2 %             | 4.41   | 4.59" "| 4.5 V +-2 %             | 4.59   | 4.41"}} "rc=1 *vout*min 4.59 above max 4.41*"
t brief-drop-side {tbl dropside [list $drop "| 0.400  | -       | >0  | mV:1e-3 | vp - vout"]} "rc=1 *dropout: the brief gives no min*"
t brief-revised-ok {tbl revok [list $drop "| -      | 0.500   | >0  | mV:1e-3 | revised: hand analysis shows the pass device needs it; vp - vout"]} "rc=0 BRIEF: ok*"
t brief-revised-x2 {tbl revx2 [list $drop "| -      | 0.810   | >0  | mV:1e-3 | revised: hand analysis shows the pass device needs it; vp - vout"]} "rc=1 *dropout: max 0.810 differs*factor of 2*"
t brief-column    {tbl column {"| <= 400 mV               |" "| <= 300 mV               |"}} "rc=1 *dropout: the table's brief column '<= 300 mV' does not read*"
t brief-pm-loads  {tbl pmloads {"ldo_lg.pm@0,1e-6,10e-6,100e-6" "ldo_lg.pm@1e-6,10e-6,100e-6"}} "rc=1 *pm: loads miss 0 A*"
t brief-step      {tbl step {"ldo_step.undershoot@5e-6" "ldo_step.undershoot@0"}} "rc=1 *undershoot: the step must start at 5 uA*"
t brief-mc        {tbl mc {"| - | 0.02   |" "| - | 0.03   |"}} "rc=1 *mc: max 0.03 is not the brief's VOUT tolerance*"
# our rows derived from a brief figure: ripple_pp holds the brief's ripple max, overshoot the top
# of the brief's VOUT window, each as a max at loads 0 and 100 uA
set rpp "ripple_pp  | lift_tran.ripple_pp@0,100e-6 | <= 2 mV p-p (at fclk)   | -      | 2e-3    |"
set ovs "overshoot  | lift_tran.vout_peak@0,100e-6 | 4.5 V +-2 % (VOUT)      | -      | 4.59    |"
t brief-rpp-limit  {tbl rpplim  [list $rpp [string map {"| 2e-3    |" "| 2.001e-3 |"} $rpp]]} "rc=1 *ripple_pp: max 2.001e-3 is not the brief's ripple max 0.002*"
t brief-rpp-swap   {tbl rppswap [list $rpp [string map {"| -      | 2e-3    |" "| 2e-3   | -       |"} $rpp]]} "rc=1 *ripple_pp: no max, where our row's max is the brief's ripple max 0.002*ripple_pp: min 2e-3 where our row has a max only*"
t brief-rpp-load0  {tbl rppld0  [list $rpp [string map {"@0,100e-6" "@100e-6"} $rpp]]} "rc=1 *ripple_pp: loads {100e-6} miss the brief's load 0 uA*"
t brief-rpp-load1  {tbl rppld1  [list $rpp [string map {"@0,100e-6" "@0  "} $rpp]]} "rc=1 *ripple_pp: loads {0} miss the brief's load 100 uA*"
t brief-ovs-limit  {tbl ovslim  [list $ovs [string map {"| 4.59    |" "| 4.591   |"} $ovs]]} "rc=1 *overshoot: max 4.591 is not the top of the brief's VOUT window 4.59*"
t brief-ovs-swap   {tbl ovsswap [list $ovs [string map {"| -      | 4.59    |" "| 4.59   | -       |"} $ovs]]} "rc=1 *overshoot: no max, where our row's max is the top of the brief's VOUT window 4.59*overshoot: min 4.59 where our row has a max only*"
t brief-ovs-load0  {tbl ovsld0  [list $ovs [string map {"@0,100e-6" "@100e-6"} $ovs]]} "rc=1 *overshoot: loads {100e-6} miss the brief's load 0 uA*"
t brief-ovs-load1  {tbl ovsld1  [list $ovs [string map {"@0,100e-6" "@0  "} $ovs]]} "rc=1 *overshoot: loads {0} miss the brief's load 100 uA*"
# the same figures written otherwise pass (the committed table itself: brief-ok)
t brief-own-same   {tbl ownsame [list $rpp [string map {"| 2e-3    |" "| 0.002   |"} $rpp] $ovs [string map {"| 4.59    |" "| 4.590   |"} $ovs]]} "rc=0 BRIEF: ok*"
t brief-row-gone  {tbl gone {"\npm " "\n#pm "}} "rc=1 *row 'pm' is missing*"
t brief-pts-ext   {tbl ptsext {"points: tt_27_1.8 ss_125_1.62 ff_-40_1.98" "points: tt_27_1.8 ss_125_1.62 tt_-40_1.98"}} "rc=1 *1 extreme corner(s)*"
t brief-pts-vin   {tbl ptsvin {"points: tt_27_1.8 ss_125_1.62 ff_-40_1.98" "points: tt_27_1.8 ss_125_1.62 ff_-40_1.95"}} "rc=1 *VIN 1.98 V (brief min, nominal, max) is not run*"
t brief-pts-temp  {tbl ptstemp {"points: tt_27_1.8 ss_125_1.62 ff_-40_1.98" "points: tt_27_1.8 ss_125_1.62 ff_27_1.98"}} "rc=1 *no point at -40 C*"
t brief-make-pts  {bind -makefile [edited mkpts Makefile {"CI_POINTS := $(shell sed -n 's/^points: *//p' spec/spec.txt)" "CI_POINTS := tt_27_1.8"}]} "rc=1 *Makefile: CI_POINTS 'tt_27_1.8' is not spec.txt's*"
t brief-make-test {bind -makefile [edited mktest Makefile {{pex-sim POINTS="$(CI_POINTS)"} {pex-sim POINTS="tt_27_1.8"}}]} "rc=1 *make test does not run pex-sim on*"
t brief-ci        {bind -ci [edited ci .ci/run {"make test" "make unit"}]} "rc=1 *does not run 'make test'*"
t brief-line      {bind -brief [edited bline tests/fixtures/BRIEF.md [list "- PSRR at the clock frequency" "- PSR at the clock frequency"]]} "rc=1 *maps to no row*"
tests::done
