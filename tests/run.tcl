#!/usr/bin/env tclsh
# run.tcl -- the project's tests (what `make test` and CI run).
#
#   tclsh tests/run.tcl ?-out DIR? ?-only PATTERN?
#
# Each group of tests is a file tests/t_*.tcl, sourced here in name order with the helpers
# below (result, sh, want, selected) and the variables root tcl here out blocks:
# Ends with the line 'N passed, M failed'; exit 1 when anything failed.

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow common.tcl]
set root $mr::root
set tcl [info nameofexecutable]
# the default run folder has capitals and a dot on purpose: every tool must take such paths
array set opt [list -out [file join $root build Tests.CI] -only *]
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "usage: tclsh tests/run.tcl ?-out DIR? ?-only PATTERN?"; exit 2 }
    set opt($k) $v
}
set out [file normalize $opt(-out)]
file mkdir $out
set blocks {}
foreach d [lsort [glob -directory [file join $root blocks] -type d *]] {
    if {[file exists [file join $d block.tcl]]} { lappend blocks [file tail $d] }
}

set npass 0
set nfail 0
set failed {}
proc result {name ok {why ""}} {
    global npass nfail failed
    if {$ok} { incr npass; puts "PASS $name" } else {
        incr nfail; lappend failed $name; puts "FAIL $name $why"
    }
    flush stdout
}
# sh ENV CMD -- run CMD (list) with extra environment ENV (dict; value "" unsets);
# returns {exitcode output}
proc sh {envd args} {
    global env
    set saved {}
    dict for {k v} $envd {
        dict set saved $k [expr {[info exists env($k)] ? [list 1 $env($k)] : [list 0 {}]}]
        if {$v eq ""} { unset -nocomplain env($k) } else { set env($k) $v }
    }
    set rc 0
    if {[catch {exec {*}$args 2>@1} text opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    # restore key by key (unsetting the whole env array breaks its link to the environment)
    dict for {k sv} $saved {
        if {[lindex $sv 0]} { set env($k) [lindex $sv 1] } else { unset -nocomplain env($k) }
    }
    return [list $rc $text]
}
proc want {name res code pattern} {
    lassign $res rc text
    set ok [expr {$rc == $code && [regexp -- $pattern $text]}]
    result $name $ok "(exit $rc, wanted $code and /$pattern/): [string range [string trim $text] 0 300]"
}
proc selected {name} { global opt; return [string match $opt(-only) $name] }
# fresh DIR -- DIR emptied (made anew); returns it
proc fresh {dir} { file delete -force $dir; file mkdir $dir; return $dir }

set run_t0 [clock seconds]
foreach part [lsort [glob -directory $here t_*.tcl]] {
    if {[catch {source $part} msg]} { result [file tail $part] 0 "crashed: $msg" }
}

puts ""
puts "tests took [expr {[clock seconds] - $run_t0}] s"
if {$nfail} { puts "failed: [join $failed {, }]" }
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
