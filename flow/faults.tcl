#!/usr/bin/env tclsh
# faults.tcl -- plant each of a block's faults (faults() in block.tcl) in a copy and ask the
# check named for it. Sources are never touched.
#
#   tclsh flow/faults.tcl BLOCK OUTDIR ?FAULT ...?
#
# OUTDIR must hold a finished layout run (OUTDIR/layout, from flow/signoff.tcl or make layout:
# build.result with status pass, BLOCK.mag, BLOCK.gds, BLOCK.anchors.tcl): without it the step
# refuses at once (exit 2), naming the step to run.
# A fault is CAUGHT only when every check named for it gives its verdict "miss" (exit 1);
# a check that passes makes it NOT CAUGHT; anything else (a crash, a tool error, no data,
# a plant that did not complete) makes it NOT JUDGED. A null fault (null 1: a plant that
# changes nothing) must come back NOT CAUGHT with every check judged: it shows the harness
# can say no.
#
# Kinds (keys of a faults() entry):
#   schematic  instance I param P scale S   copy of the block, P of instance I scaled in the
#                                            cell schematic
#   edit       edits {FILE {OLD NEW ...} ...} copy of the block, each OLD replaced exactly once
#                                            (FILE relative to the block folder)
#   layout     anchor NAME                   the layout script's anchor NAME applied to a copy
#                                            of the finished layout (flow/layout_flow.tcl fault)
# Checks (check {...}): drc kdrc lvs ring extract (layout_flow steps), match
# (flow/match_check.tcl), spec (the bench run 'run' pre-layout, then the spec rows 'rows'),
# post (pex extraction of the faulty layout, the post-layout bench, the spec rows 'rows'),
# area (the copy laid out, then the spec rows 'rows' on the area figure its build wrote,
# RUN/layout.meas: schematic and edit faults only, a planted anchor is not built anew).
# schematic and edit faults are laid out anew from the copy when a layout check is named.
# Prints one line a fault and writes OUTDIR/faults.result (deleted first, written whole at the
# end): a first line 'block BLOCK kit KIT', then a Tcl list a fault:
#   fault NAME verdict caught|not_caught|not_judged checks {CHECK ...} caught_by {CHECK ...} null 0|1
# (caught_by: the checks that said miss). Exit 0 when every fault is caught and every null fault
# is not; 1 a fault not caught or a null fault caught (the verdict); 4 a fault not judged (and
# none wrong); 2 bad input (no finished layout in OUTDIR); 3 nokit.

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] kit.tcl]

if {[llength $argv] < 2} { mr::die 2 "usage: tclsh flow/faults.tcl BLOCK OUTDIR ?FAULT ...?" }
set blk [lindex $argv 0]
set out [file normalize [lindex $argv 1]]
mr::check_path $out "the run folder"
# the evidence of an earlier run never outlives a run that stops (bad input, nokit) or crashes
set fres [file join $out faults.result]
file delete -force $fres
set config [mr::load_block $blk]
kit::require [kit::select $block(kit)]
set names [lrange $argv 2 end]
if {![llength $names]} { set names [lsort [array names faults]] }
set tcl [info nameofexecutable]
set flow [file join $mr::root flow]
set lay [file join $out layout]
set cell $block(cell)
# a finished layout or nothing: the layout faults plant into it, and a check on no layout is
# no check (refused at once, before any plant)
set bres [file join $lay build.result]
if {[catch {dict get [string trim [mr::slurp $bres]] status} bst] || $bst ne "pass"
    || ![file exists [file join $lay $cell.mag]] || ![file exists [file join $lay $cell.gds]]
    || ![file exists [file join $lay $cell.anchors.tcl]]} {
    mr::die 2 "error: no finished layout in $lay: run 'make signoff' (or make layout) first; nothing was planted"
}

# run_check NAME CMD... -- run a check, its output into LOG; returns miss|pass|error:<why>
proc run_check {log args} {
    set rc [mr::run $log {*}$args]
    switch -- $rc {
        0 { return pass }
        1 { return miss }
        default {
            set f [open $log]; set t [string trim [read $f]]; close $f
            return "error:exit $rc: [lindex [split $t \n] end]"
        }
    }
}
# copy_block DIR -- a copy of the block folder as DIR/BLOCKNAME (its name kept); returns it
proc copy_block {dir} {
    global block
    set c [file join $dir $block(name)]
    file copy $block(dir) $c
    return $c
}
# replace_once FILE OLD NEW -- literal replacement that must match exactly once
proc replace_once {file old new} {
    global config
    set h [open $file]; set t [read $h]; close $h
    set n 0; set i 0
    while {[set i [string first $old $t $i]] >= 0} { incr n; incr i [string length $old] }
    if {$n != 1} { mr::die 2 "error: $config: fault edit of [file tail $file]: '$old' occurs $n times, not once" }
    set i [string first $old $t]
    set t [string replace $t $i [expr {$i + [string length $old] - 1}] $new]
    set h [open $file w]; puts -nonewline $h $t; close $h
}

set bad {}
set wrong 0
set lines [list [list block $block(name) kit $kit::name]]
foreach name $names {
    if {![info exists faults($name)]} { mr::die 2 "error: $config: no fault '$name'" }
    set F $faults($name)
    set null [expr {[dict exists $F null] && [dict get $F null]}]
    set checks [dict get $F check]
    set rows [expr {[dict exists $F rows] ? [join [dict get $F rows] ,] : ""}]
    if {$rows eq "" && ([lsearch -exact $checks spec] >= 0 || [lsearch -exact $checks post] >= 0 || [lsearch -exact $checks area] >= 0)} {
        mr::die 2 "error: $config: fault '$name' names a spec check but no rows"
    }
    set dir [file join $out fault-$name]
    file delete -force $dir
    file mkdir $dir
    set verdicts {}
    set plant ""
    # ---- plant
    switch -- [dict get $F kind] {
        schematic - edit {
            set copy [copy_block $dir]
            if {[dict get $F kind] eq "schematic"} {
                set sch [file join $copy xschem $cell.sch]
                set h [open $sch]; set t [read $h]; close $h
                set inst [dict get $F instance]; set par [dict get $F param]
                set re "(name=$inst\n(?:\[^\}\]*?\n)?$par=)(\[0-9.eE+-\]+)"
                if {![regexp $re $t -> pre val]} { mr::die 2 "error: $config: fault $name: no $par on instance $inst in $sch" }
                set new [expr {$val * [dict get $F scale]}]
                regsub $re $t "\\1$new" t
                set h [open $sch w]; puts -nonewline $h $t; close $h
                set what "$inst $par $val -> $new in the schematic"
            } else {
                foreach {file pairs} [dict get $F edits] {
                    foreach {old new} $pairs { replace_once [file join $copy $file] $old $new }
                }
                set what "edited [join [dict keys [dict get $F edits]] {, }]"
            }
            set barg $copy
            set frun [file join $dir layout]
            set needlay [expr {[llength [lsearch -all -inline -not -exact $checks spec]] > 0}]
            if {$needlay} {
                set r [run_check [file join $dir build.out] $tcl [file join $flow layout_flow.tcl] build $copy $frun]
                if {$r ne "pass"} { set plant "the copy did not lay out ($r); see $dir/build.out" }
            }
        }
        layout {
            set a [dict get $F anchor]
            set r [run_check [file join $dir plant.out] $tcl [file join $flow layout_flow.tcl] fault $blk $lay $a]
            set frun "$lay-fault-$a"
            if {$r ne "pass"} { set plant "the plant did not complete ($r); see $dir/plant.out" }
            set barg $block(dir)
            set what "layout anchor $a"
        }
        default { mr::die 2 "error: $config: fault '$name' has unknown kind '[dict get $F kind]'" }
    }
    # ---- checks
    if {$plant eq ""} {
        foreach chk $checks {
            set L [list $tcl [file join $flow layout_flow.tcl]]
            switch -- $chk {
                drc - kdrc - lvs - ring { set v [run_check [file join $dir $chk.out] {*}$L $chk $barg $frun] }
                extract { set v [run_check [file join $dir $chk.out] {*}$L extract $barg $frun lvs] }
                match { set v [run_check [file join $dir match.out] $tcl [file join $flow match_check.tcl] $barg $frun] }
                spec {
                    set v [run_check [file join $dir bench.out] $tcl [file join $flow bench.tcl] $barg \
                        [dict get $F run] [file join $dir sim]]
                    if {$v eq "pass"} {
                        set v [run_check [file join $dir spec.out] $tcl [file join $flow spec_check.tcl] \
                            [file join $mr::root spec spec.tsv] -rows $rows {*}[glob -nocomplain [file join $dir sim *.meas]]]
                    } else { set v "error:the bench did not run ($v)" }
                }
                area {
                    # the copy's area as its build wrote it, against the table's rows
                    set lm [file join $frun layout.meas]
                    if {![file exists $lm]} {
                        set v "error:no $lm (the build wrote no area)"
                    } else {
                        set v [run_check [file join $dir area.out] $tcl [file join $flow spec_check.tcl] \
                            [file join $mr::root spec spec.tsv] -rows $rows $lm]
                    }
                }
                post {
                    # the faulty layout extracted (its own gate may already say miss: the
                    # netlist is still written), the post-layout bench on it, the spec rows
                    set net [file join $frun $cell.pex.spice]
                    set x [run_check [file join $dir pex.out] {*}$L extract $barg $frun pex]
                    if {[string match error* $x] || ![file exists $net]} {
                        set v "error:extraction ($x)"
                    } else {
                        set v [run_check [file join $dir post.out] $tcl [file join $flow bench.tcl] $barg post \
                            [file join $dir sim] -stage pex -dut $net]
                        if {$v eq "pass"} {
                            set v [run_check [file join $dir post_spec.out] $tcl [file join $flow spec_check.tcl] \
                                [file join $mr::root spec spec.tsv] -rows $rows [file join $dir sim post-pex.meas]]
                        } else { set v "error:the post-layout bench did not run ($v)" }
                    }
                }
                default { mr::die 2 "error: $config: fault '$name' names unknown check '$chk'" }
            }
            lappend verdicts $chk $v
        }
    }
    # ---- verdict
    set caught {}; set passed {}; set errs {}
    if {$plant ne ""} { lappend errs "plant: $plant" }
    foreach {chk v} $verdicts {
        switch -glob -- $v {
            miss { lappend caught $chk }
            pass { lappend passed $chk }
            default { lappend errs "$chk: [string range $v 6 end]" }
        }
    }
    if {[llength $errs]} {
        set v not_judged
        puts [format "fault %-13s NOT JUDGED (%s; %s)" $name $what [join $errs {; }]]
        lappend bad $name
    } elseif {[llength $passed]} {
        set v not_caught
        if {$null} {
            puts [format "fault %-13s NOT CAUGHT, as a null fault must be (%s; passed: %s)" $name $what [join $passed ,]]
        } else {
            puts [format "fault %-13s NOT CAUGHT (%s; passed: %s)" $name $what [join $passed ,]]
            lappend bad $name
            incr wrong
        }
    } else {
        set v caught
        if {$null} {
            puts [format "fault %-13s caught by %s, but it is a null fault: the check cannot say no (%s)" $name [join $caught ,] $what]
            lappend bad $name
            incr wrong
        } else {
            puts [format "fault %-13s caught by %-12s (%s)" $name [join $caught ,] $what]
        }
    }
    lappend lines [list fault $name verdict $v checks $checks caught_by $caught null $null]
}
# the evidence a later step reads: written whole, under a temporary name first
mr::spit $fres.tmp "[join $lines \n]\n"
file rename -force $fres.tmp $fres
if {[llength $bad]} {
    puts "faults: [llength $bad] of [llength $names] wrong: [join $bad {, }] ([expr {$wrong ? "a verdict wrong: exit 1" : "not judged: exit 4"}])"
    exit [expr {$wrong ? 1 : 4}]
}
puts "faults: every fault caught by its check, every null fault not caught ([llength $names])"
