#!/usr/bin/env tclsh
# take.tcl -- (re)make the fixture tests/cases/datasheet/short from a real short-form sign-off run
# of sqrt_cell (see README):
#
#   tclsh tests/cases/datasheet/take.tcl RUNDIR
#
# Copies what flow/datasheet.tcl reads (signoff.result, agree.txt, xcheck*.txt, sim/*.meas,
# sim/{pvt-pre,cmp-pre,post-rcx}.rows, layout/*.result, layout/layout.meas), the run folder's path
# written @RUN@ (tests/t_datasheet.tcl puts its copy's path in) and the sign-off's date dropped.
# The corner runs before layout (pvt, cmp) are trimmed to a few conditions, every row and every
# figure of those conditions kept as measured: typical, the extremes, and the conditions of the
# worst sqrt.err, the worst sqrt.err_cmp and the largest supply current over the whole sweep (the
# figures at a condition come from that condition's rows alone, so the trimmed files stay those
# the block's measure proc gives).
set here [file dirname [file normalize [info script]]]
if {[llength $argv] != 1} { puts stderr "usage: tclsh tests/cases/datasheet/take.tcl RUNDIR"; exit 2 }
set run [file normalize [lindex $argv 0]]
set dst [file join $here short]
proc slurp {f} { set h [open $f r]; set d [read $h]; close $h; return $d }
proc spit {f d} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $d; close $h }

set files {signoff.result agree.txt xcheck.txt xcheck-pex.txt xcheck-rcx.txt
           sim/pvt-pre.meas sim/cmp-pre.meas sim/mc-pre.meas sim/post-pex.meas sim/post-rcx.meas
           sim/pvt-pre.rows sim/cmp-pre.rows sim/post-rcx.rows layout/layout.meas}
lappend files {*}[lmap f [lsort [glob -directory [file join $run layout] *.result]] {string cat layout/ [file tail $f]}]
foreach f $files {
    if {![file exists [file join $run $f]]} { puts stderr "error: [file join $run $f]: missing (a short-form sign-off of sqrt_cell, every step run?)"; exit 2 }
}

# the conditions kept: typical, the extremes, and the worst of the whole sweep
set keep {tt/27/3.3 ss/-40/2.7 ff/125/3.6}
foreach {file fig how} {sim/pvt-pre.meas sqrt.err abs sim/cmp-pre.meas sqrt.err_cmp abs sim/pvt-pre.meas sqrt.idd max sim/cmp-pre.meas sqrt.idd max} {
    set best ""; set bc ""
    foreach l [split [slurp [file join $run $file]] \n] {
        if {[lindex $l 0] ne "fig" || [lindex $l 1] ne $fig} continue
        set v [lindex $l 3]
        set k [expr {$how eq "abs" ? abs($v) : $v}]
        if {$best eq "" || $k > $best} { set best $k; set bc [lindex $l 2] }
    }
    if {$bc eq ""} { puts stderr "error: $file: no figure $fig"; exit 2 }
    if {$bc ni $keep} { lappend keep $bc }
}

file delete -force $dst
foreach f $files {
    set t [slurp [file join $run $f]]
    set t [string map [list $run @RUN@] $t]
    if {$f eq "signoff.result"} { regsub {^# signoff of ([^,]+), form (\w+),[^\n]*} $t {# signoff of \1, form \2 (fixture: tests/cases/datasheet/README)} t }
    if {$f in {sim/pvt-pre.meas sim/cmp-pre.meas}} {
        set t [join [lmap l [split $t \n] {expr {[lindex $l 0] eq "fig" && [lindex $l 2] ni $keep ? [continue] : $l}}] \n]
    }
    if {$f in {sim/pvt-pre.rows sim/cmp-pre.rows}} {
        set t [join [lmap l [split $t \n] {expr {[string index $l 0] ne "#" && [lindex $l 0] ne "columns" && $l ne "" && [lindex $l 0] ni $keep ? [continue] : $l}}] \n]
    }
    spit [file join $dst $f] $t
}
puts "wrote $dst from $run (conditions kept before layout: [join $keep {, }])"
