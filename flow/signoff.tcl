#!/usr/bin/env tclsh
# signoff.tcl -- the whole sign-off of one block, every step gating:
#   the schematic views (flow/views.tcl -check), pre-layout benches through CACE (the block's datasheet cace/KIT.yaml; flow/cace.tcl) and
#   through the fallback runner (flow/bench.tcl), their agreement (flow/cace_compare.tcl), the
#   independent cross-check of every figure (flow/crosscheck.tcl), layout, Magic DRC, KLayout
#   DRC, LVS, guard-ring check, matching check, extraction (C and R+C), post-layout benches
#   (fallback runner) and their cross-check on the same extracted netlists, spec check, datasheet.
# The engine of the pre-layout figures the spec check judges: CACE where it is installed
# (make deps), else the fallback runner alone; MR_ENGINE=cace or fallback chooses (cace without
# CACE installed: not judged). The datasheet says which engine gave each figure.
#   The block's own binding rows must all be measured (pre- and post-layout) and met.
#
#   tclsh flow/signoff.tcl BLOCK ?-form short|long? ?-out DIR? ?-datasheet block|none|PATH?
#
# Results: DIR/signoff.result (a Tcl dict a step), the spec report DIR/spec.txt and the
# datasheet (default blocks/BLOCK/datasheet.md, the committed one). Exit 0 every step passed;
# 1 a step missed (its exit 1); 4 not judged (a step exited 2 or 4 or crashed, none missed);
# 2 bad input; 3 nokit (a step's nokit stops the sign-off at once).

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] kit.tcl]

if {[llength $argv] < 1} { mr::die 2 "usage: tclsh flow/signoff.tcl BLOCK ?-form short|long? ?-out DIR? ?-datasheet block|none|PATH?" }
set blk [lindex $argv 0]
array set opt [list -form short -out [file join $mr::root build $blk] -datasheet block]
foreach {k v} [lrange $argv 1 end] {
    if {![info exists opt($k)]} { mr::die 2 "error: unknown option '$k'" }
    set opt($k) $v
}
set config [mr::load_block $blk]
set kitname [kit::select $block(kit)]
kit::require $kitname

set out [mr::check_path [file normalize $opt(-out)] "the run folder"]
set sim [file join $out sim]
set lay [file join $out layout]
set cdir [file join $out cace]
set fdir [file join $out fallback]
# a sign-off starts from nothing: figures and layout files of an earlier run are never judged
file delete -force $sim $lay $cdir $fdir [file join $out signoff.result] [file join $out spec.txt] \
    [file join $out agree.txt] {*}[glob -nocomplain [file join $out xcheck*.txt] [file join $out xcheck*.meas]]
file mkdir $sim $lay
set engine [expr {[info exists env(MR_ENGINE)] && $env(MR_ENGINE) ne "" ? $env(MR_ENGINE) : "auto"}]
if {$engine ni {auto cace fallback}} { mr::die 2 "error: MR_ENGINE must be cace or fallback, not '$engine'" }
if {$engine eq "auto"} {
    set engine [expr {[file executable [file join [mr::cace_home] bin cace]] ? "cace" : "fallback"}]
    if {$engine eq "fallback"} { puts "signoff: CACE [mr::cace_version] is not installed ([mr::cace_home]): the fallback runner gives the figures (make deps installs CACE)" }
}
set tcl [info nameofexecutable]
set flow [file join $mr::root flow]
set cell $block(cell)

set steps {}
# step NAME CMD -- run CMD (a list), record pass/fail, its last output line and the time.
proc step {name cmd} {
    global steps out
    set t0 [clock milliseconds]
    set logf [file join $out $name.out]
    set code [mr::run $logf {*}$cmd]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set f [open $logf]; set text [string trim [read $f]]; close $f
    set last [lindex [split $text \n] end]
    set status [expr {$code == 0 ? "pass" : "FAIL"}]
    puts [format "%-12s %-4s %6.1f s  %s" $name $status $dt $last]
    lappend steps [dict create step $name status $status code $code time $dt last $last log $logf]
    if {$code == 3} {
        puts stderr $text
        exit 3
    }
    return $code
}

set t0 [clock milliseconds]
set L [list $tcl [file join $flow layout_flow.tcl]]
set B [list $tcl [file join $flow bench.tcl] $blk]
# the schematic views committed beside the schematics are the export of today's schematics
step views [list $tcl [file join $flow views.tcl] $blk -check]
# the pre-layout runs: every run with a sweep
set preruns [lsort [lmap r [array names runs] {expr {[dict exists $runs($r) sweep] ? $r : [continue]}}]]
if {$engine eq "cace"} {
    step cace [list $tcl [file join $flow cace.tcl] $blk -form $opt(-form) -out $cdir]
    foreach r $preruns { step fb_$r [list {*}$B $r $fdir -form $opt(-form)] }
    step agree [list $tcl [file join $flow cace_compare.tcl] $blk -cace $cdir -fallback $fdir -out $out]
    # the figures the spec judges: CACE's (long form); the short form's CACE set is typical and
    # the extremes only, short of the table's conditions (@conditions): there the fallback's
    # full sweep is judged, CACE's figures held to it by step agree
    set from [expr {$opt(-form) eq "long" ? $cdir : $fdir}]
    foreach f [glob -nocomplain [file join $from *-pre.meas] [file join $from *-pre.rows]] { file copy -force $f $sim }
} else {
    foreach r $preruns { step sim_$r [list {*}$B $r $sim -form $opt(-form)] }
}
# every figure again, by a bench of another construction (pre-layout, a few conditions)
step xcheck [list $tcl [file join $flow crosscheck.tcl] $blk -out $out -form $opt(-form) {*}[lsort [glob -nocomplain [file join $sim *-pre.meas]]]]
step layout   [list {*}$L build $blk $lay]
step drc      [list {*}$L drc $blk $lay]
step kdrc     [list {*}$L kdrc $blk $lay]
step lvs      [list {*}$L lvs $blk $lay]
step ring     [list {*}$L ring $blk $lay]
step match    [list $tcl [file join $flow match_check.tcl] $blk $lay]
step pex      [list {*}$L extract $blk $lay pex]
step rcx      [list {*}$L extract $blk $lay rcx]
step post_pex [list {*}$B post $sim -form $opt(-form) -stage pex -dut [file join $lay $cell.pex.spice]]
step post_rcx [list {*}$B post $sim -form $opt(-form) -stage rcx -dut [file join $lay $cell.rcx.spice]]
# the post-layout figures again, by the cross-check's bench on the same extracted netlists
foreach st {pex rcx} {
    step xcheck_$st [list $tcl [file join $flow crosscheck.tcl] $blk -out $out -form $opt(-form) -stage $st \
        -dut [file join $lay $cell.$st.spice] [file join $sim post-$st.meas]]
}
# the figures: the benches' (sim/*.meas) and the layout's area (layout/layout.meas, written by a
# build that passed; without it the area row is not measured)
set meas [lsort [glob -nocomplain [file join $sim *.meas]]]
if {[file exists [file join $lay layout.meas]]} { lappend meas [file join $lay layout.meas] }
step spec     [list $tcl [file join $flow spec_check.tcl] [file join $mr::root spec spec.tsv] -block $blk {*}$meas]
file copy -force [file join $out spec.out] [file join $out spec.txt]
set total [expr {([clock milliseconds] - $t0) / 1000.0}]

set f [open [file join $out signoff.result] w]
puts $f "# signoff of $blk, form $opt(-form), [clock format [clock seconds] -gmt 1]"
puts $f [list form $opt(-form) total $total engine $engine block $block(name) kit $kitname]
foreach s $steps { puts $f [list step $s] }
close $f
if {$opt(-datasheet) ne "none"} {
    set ds [expr {$opt(-datasheet) eq "block" ? [file join $block(dir) datasheet.md] : [file normalize $opt(-datasheet)]}]
    step datasheet [list $tcl [file join $flow datasheet.tcl] $blk $out $ds]
}
set bad {}
foreach s $steps { if {[dict get $s status] ne "pass"} { lappend bad [dict get $s step] } }
# a miss is the verdict; any other failure of a step leaves the sign-off not judged
set code [expr {[llength $bad] ? 4 : 0}]
foreach s $steps { if {[dict get $s code] == 1} { set code 1 } }
puts [format "signoff %s: %s in %.0f s%s" $blk [dict get {0 pass 1 FAIL 4 "NOT JUDGED"} $code] $total \
    [expr {[llength $bad] ? " (failed: [join [lmap s $steps {expr {[dict get $s code] ? "[dict get $s step] (exit [dict get $s code])" : [continue]}}] {, }])" : ""}]]
exit $code
