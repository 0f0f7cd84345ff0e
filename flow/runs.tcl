#!/usr/bin/env tclsh
# runs.tcl -- a block's pre-layout runs (its runs() with a sweep, as flow/signoff.tcl takes them),
# one name a line: make sim runs the corner runs, make mc the Monte Carlo ones, make xcheck reads
# the figures of all.
#
#   tclsh flow/runs.tcl BLOCK corners|mc|all
#
# corners: every run with a sweep except those of kind mc; mc: those of kind mc; all: both.
# Exit 0; 2 bad input (a block file that does not load, no such run).

source [file join [file dirname [info script]] common.tcl]

if {[llength $argv] != 2 || [lindex $argv 1] ni {corners mc all}} { mr::die 2 "usage: tclsh flow/runs.tcl BLOCK corners|mc|all" }
lassign $argv blk which
set config [mr::load_block $blk]
set out {}
foreach r [lsort [array names runs]] {
    if {![dict exists $runs($r) sweep]} continue
    set mc [expr {[dict exists $runs($r) kind] && [dict get $runs($r) kind] eq "mc"}]
    if {$which eq "all" || ($which eq "mc") == $mc} { lappend out $r }
}
if {![llength $out]} { mr::die 2 "error: $config: no pre-layout run ($which) with a sweep" }
puts [join $out \n]
