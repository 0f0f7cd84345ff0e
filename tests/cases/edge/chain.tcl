# chain.tcl -- run flow/layout_flow.tcl steps one after the other on one run folder; used by
# tests/t_edge_layout.tcl to run the edgecell variants side by side (one chain a variant).
#
#   tclsh tests/cases/edge/chain.tcl OUTFILE BLOCKDIR RUN STEPS
#
# STEPS is a Tcl list of steps, each {step ?arg?} (e.g. {build drc {extract lvs}}). The variant
# comes from MR_CASE in the environment (passed through to the layout script by 'build').
# OUTFILE gets one Tcl list a step: {STEP EXITCODE OUTPUT}. Every step runs, whatever the
# exit code of the one before (a failed build still leaves the layout for the next steps).

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh chain.tcl OUTFILE BLOCKDIR RUN STEPS"
    exit 2
}
lassign $argv outfile blockdir run steps
set flow [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] \
              flow layout_flow.tcl]
set tcl [info nameofexecutable]
set f [open $outfile w]
foreach s $steps {
    set rc 0
    if {[catch {exec $tcl $flow [lindex $s 0] $blockdir $run {*}[lrange $s 1 end] 2>@1} text opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    puts $f [list $s $rc $text]
    flush $f
}
close $f
