#!/usr/bin/env tclsh
# cace_compare.tcl -- CACE and the fallback runner side by side.
#
#   tclsh flow/cace_compare.tcl BLOCK -cace DIR -fallback DIR ?-out DIR?
#       agreement: every figure both engines measured at the same condition (the .meas files
#       of DIR: flow/cace.tcl's and flow/bench.tcl's), side by side; DIR/agree.txt.
#   tclsh flow/cace_compare.tcl BLOCK -race RUN ?-out DIR?
#       the same conditions of RUN (its whole sweep) through both engines in one run, one
#       after the other with the same number of jobs ($MR_JOBS): the figures side by side and
#       the wall-time ratio fallback/CACE; DIR/race.txt.
#
# Tolerance: the two engines run the same template with the same kit init file (.spiceinit) and
# the same models, CACE one process a condition, the fallback one a corner with the
# temperatures and supplies looped inside: the figures agree to the printed digits (measured:
# 0 difference). A figure in % may differ by 0.001 percentage points (10 ppm of Iz; the data
# carry 6 digits of the error and 12 of Iz), a count not at all. Anything more is a real
# difference of the decks or of the reading (an engine's bug): a miss.
# Exit: 0 agree; 1 a difference beyond the tolerance; 2 bad input; 4 not judged (a .meas file
# missing, no common figure, a run failed).

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] kit.tcl]

proc usage {} { mr::die 2 "usage: tclsh flow/cace_compare.tcl BLOCK -cace DIR -fallback DIR ?-out DIR? | BLOCK -race RUN ?-form long|short? ?-out DIR?" }
if {[llength $argv] < 3} usage
set blk [lindex $argv 0]
array set opt {-cace "" -fallback "" -out "" -race "" -form long}
foreach {k v} [lrange $argv 1 end] {
    if {![info exists opt($k)] || $v eq ""} usage
    set opt($k) $v
}
set config [mr::load_block $blk]
set kitname [kit::select $block(kit)]
kit::require $kitname
if {$opt(-out) eq ""} { set opt(-out) [file join $mr::root build $block(name) compare] }
set out [mr::check_path [file normalize $opt(-out)] "the output folder"]
file mkdir $out

# the tolerance of a figure: counts exactly, anything else 0.001 (percentage points)
proc tol {fig} { return [expr {[string match *.n $fig] || [string match *samples $fig] ? 0.0 : 0.001}] }

# read_meas DIR -> dict {fig cond} value, of every .meas in DIR
proc read_figs {dir} {
    set d {}
    set files [glob -nocomplain [file join $dir *.meas]]
    if {![llength $files]} { puts stderr "compare: NOT JUDGED: no .meas file in $dir"; exit 4 }
    foreach f [lsort $files] {
        foreach l [split [mr::slurp $f] \n] {
            if {[lindex $l 0] eq "fig"} { dict set d [lrange $l 1 2] [lindex $l 3] }
        }
    }
    return $d
}

# compare A B -> {lines worst nbad n}
proc compare {a b} {
    set lines {}
    set worst 0.0
    set worstat ""
    set nbad 0
    set n 0
    foreach k [lsort [dict keys $a]] {
        if {![dict exists $b $k]} continue
        incr n
        lassign $k fig cond
        set x [dict get $a $k]; set y [dict get $b $k]
        set dv [expr {abs($x - $y)}]
        set ok [expr {$dv <= [tol $fig]}]
        if {!$ok} { incr nbad }
        if {$dv >= $worst} { set worst $dv; set worstat "$fig $cond" }
        lappend lines [format "| %s | %s | %.6f | %.6f | %.2g | %s | %s |" $fig $cond $x $y $dv [tol $fig] [expr {$ok ? "agree" : "DIFFER"}]]
    }
    return [list $lines $worst $worstat $nbad $n]
}

proc report {file head a b} {
    lassign [compare $a $b] lines worst worstat nbad n
    if {$n == 0} { puts stderr "compare: NOT JUDGED: no figure measured by both engines at the same condition"; exit 4 }
    set t [list {*}$head "" "| figure | condition | CACE | fallback | difference | tolerance | verdict |" "|---|---|---|---|---|---|---|" {*}$lines ""]
    lappend t "$n figures side by side; largest difference [format %.2g $worst] ($worstat); [expr {$nbad ? "$nbad DIFFER" : "all agree"}]"
    mr::spit $file "[join $t \n]\n"
    return [list $nbad $n $worst $worstat]
}

set tcl [info nameofexecutable]
if {$opt(-race) eq ""} {
    if {$opt(-cace) eq "" || $opt(-fallback) eq ""} usage
    set a [read_figs [file normalize $opt(-cace)]]
    set b [read_figs [file normalize $opt(-fallback)]]
    lassign [report [file join $out agree.txt] [list "# CACE ($opt(-cace)) and the fallback ($opt(-fallback)) of $block(name)"] $a $b] nbad n worst worstat
    puts "compare $blk: $n figures, largest difference [format %.2g $worst] ($worstat): [expr {$nbad ? "$nbad DIFFER" : "agree"}]"
    exit [expr {$nbad ? 1 : 0}]
}

# ---- race: the run's conditions through both engines -----------------------------------
set run $opt(-race)
if {![info exists runs($run)] || ![dict exists $runs($run) sweep]} { mr::die 2 "error: $config: no run '$run' with a sweep" }
# the race is on the run's whole sweep through both engines: the long form (the short CACE set
# takes a pvt row at three conditions only, the fallback the whole sweep: not the same work)
if {$opt(-form) ne "long"} { mr::die 2 "error: -race runs the whole sweep of '$run' through both engines: -form long only" }
# CACE: the datasheet's parameters that take this run's whole sweep (pvt rows)
source [file join $mr::root flow cace_sheet.tcl]
set pnames {}
foreach p [sheet::params $opt(-form)] {
    if {[dict get $p run] eq $run && [dict get $p where] eq "pvt"} { lappend pnames [dict get $p name] }
}
if {![llength $pnames]} { mr::die 2 "error: no pvt row of $block(name) is measured by run '$run'" }
set fb [file join $out race-fallback]
set cc [file join $out race-cace]
file delete -force $fb $cc
set t0 [clock milliseconds]
set rc1 [mr::run [file join $out race-fallback.out] $tcl [file join $mr::root flow bench.tcl] $blk $run $fb -form $opt(-form)]
set t1 [clock milliseconds]
set rc2 [mr::run [file join $out race-cace.out] $tcl [file join $mr::root flow cace.tcl] $blk -form $opt(-form) -out $cc -params $pnames]
set t2 [clock milliseconds]
if {$rc1 != 0} { puts stderr "compare: NOT JUDGED: the fallback failed (exit $rc1): [file join $out race-fallback.out]"; exit 4 }
if {$rc2 != 0} { puts stderr "compare: NOT JUDGED: CACE failed (exit $rc2): [file join $out race-cace.out]"; exit 4 }
set tf [expr {($t1 - $t0) / 1000.0}]
set tc [expr {($t2 - $t1) / 1000.0}]
set a [read_figs $cc]
set b [read_figs $fb]
set nconds [llength [lsort -unique [lmap k [dict keys $a] {lindex $k 1}]]]
set head [list "# CACE [mr::cace_version] and the fallback runner on the same $nconds conditions of run $run of $block(name) ($opt(-form) form, [mr::jobs] jobs each, one after the other)" "" \
    "| engine | processes | wall time (s) |" "|---|---|---|" \
    "| CACE [mr::cace_version] ([join $pnames {, }]) | $nconds | [format %.1f $tc] |" \
    "| fallback (flow/bench.tcl) | [llength [lsort -unique [lmap k [dict keys $b] {lindex [split [lindex $k 1] /] 0}]]] | [format %.1f $tf] |" \
    "" "wall-time ratio fallback/CACE: [format %.3f [expr {$tf / $tc}]] (aim: 0.3 or less)"]
lassign [report [file join $out race.txt] $head $a $b] nbad n worst worstat
puts "race $blk/$run: $nconds conditions; CACE [format %.1f $tc] s, fallback [format %.1f $tf] s, ratio fallback/CACE [format %.3f [expr {$tf / $tc}]]; $n figures, largest difference [format %.2g $worst]: [expr {$nbad ? "$nbad DIFFER" : "agree"}]"
exit [expr {$nbad ? 1 : 0}]
