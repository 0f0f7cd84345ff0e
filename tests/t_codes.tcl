# t_codes.tcl -- the one exit-code rule (0 pass, 1 miss, 2 bad input, 3 nokit, 4 not judged) where
# a step could confuse 'not judged' with a miss. Sourced by tests/run.tcl (group 'codes').
# (The layout steps on an empty cell: t_edge_layout.tcl, variant 'empty'; faults.tcl refusing a
# tree without a finished layout: t_blocks.tcl; the make targets: t_targets.tcl.)
#
#   bench   flow/bench.tcl with a fake ngspice on PATH (exits 0): no data file, an empty one
#           (short), a malformed one -> 4, never 1
#   crash   a flow script's uncaught Tcl error (flow/common.tcl's guard) -> 4, never tclsh's 1
#   match   flow/match_check.tcl on an empty top cell -> 4; on a layout never built -> 2 (as the
#           layout steps: run 'build' first)
#   race    flow/cace_compare.tcl -race gets past the kit (it sourced kit.tcl anew, which reset
#           it: nokit 3 after CACE had passed): a run without a pvt row is bad input, 2
if {[selected codes]} {
    puts "== exit codes: not judged is never a miss"
    set co [fresh [file join $out codes]]
    set b [lindex $blocks 0]
    # fake ngspice: exits 0 and writes what the case says beside the deck (its last argument)
    foreach {case body want} {
        nodata    {exit 0}
            {wrote no data \(exit 0\)}
        empty     {d=""; for a in "$@"; do d=$a; done; : > "${d%.spice}.data"; exit 0}
            {\.data: 0 rows, expected}
        malformed {d=""; for a in "$@"; do d=$a; done; echo '"1.0 2' > "${d%.spice}.data"; exit 0}
            {\.data:1: unreadable fields}
    } {
        set fb [file join $co fake_$case]
        file mkdir $fb
        set h [open [file join $fb ngspice] w]; puts $h "#!/bin/sh\n$body"; close $h
        file attributes [file join $fb ngspice] -permissions 0755
        want codes/bench_$case [sh [list PATH $fb:$env(PATH)] $tcl [file join $root flow bench.tcl] $b post [file join $co bench_$case]] \
            4 "error: .*$want"
    }
    # an uncaught Tcl error in a script that sources flow/common.tcl: not judged
    set cs [file join $co crash.tcl]
    mr::spit $cs "source [list [file join $root flow common.tcl]]\nputs started\nexpr {1 / 0}\n"
    want codes/crash [sh {} $tcl $cs] 4 {(?s)started.*divide by zero.*NOT JUDGED: crash\.tcl crashed}
    mr::spit $cs "source [list [file join $root flow common.tcl]]\nputs fine\n"
    want codes/no_crash [sh {} $tcl $cs] 0 {^fine$}
    mr::spit $cs "source [list [file join $root flow common.tcl]]\nputs miss\nexit 1\n"
    want codes/exit_kept [sh {} $tcl $cs] 1 {^miss\n}
    # the matching check: an empty top cell is not judged (4), a layout never built bad input (2)
    set me [file join $co match_empty]
    file mkdir $me
    mr::spit [file join $me $b.mag] "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>\n"
    want codes/match_empty [sh {} $tcl [file join $root flow match_check.tcl] $b $me] 4 {NOT JUDGED: top cell \S+ has no instances}
    want codes/match_unbuilt [sh {} $tcl [file join $root flow match_check.tcl] $b [file join $co match_unbuilt]] 2 \
        {missing input: no layout .*run 'make layout'}
    # the race past the kit: 'mc' has no pvt row (bad input, 2), no longer nokit (3)
    want codes/race_kit [sh {} $tcl [file join $root flow cace_compare.tcl] $b -race mc -out [file join $co race]] \
        2 {no pvt row of .* is measured by run 'mc'}
}
