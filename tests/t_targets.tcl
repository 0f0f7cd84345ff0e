# t_targets.tcl -- every target the README and `make help` name, run through make as a user runs
# them, in the short form (FORM=short, MR_JOBS from the environment), on one fresh BUILD folder;
# each must end in a judged verdict: exit 0 and its verdict line, or, where it must refuse, the
# refusal with the step's own code printed. Sourced by tests/run.tcl (group 'targets').
#
# Order: help, deps, cace-sheet (the committed YAML byte for byte the same), views (the committed
# SVGs byte for byte the same), sim, mc, xcheck,
# layout, drc, lvs, ring, match, pex, check, cace (short: no race; the race itself is
# t_codes.tcl's codes/race_kit), datasheet and faults before any sign-off (refused), signoff
# (short, fallback engine: make cace ran CACE just before; it runs the targets kit, deps and
# analysis as its prerequisites, whose verdict lines are checked in its output: a separate make
# analysis would repeat the same recipe), faults after it (FAULTS: one fault and one null fault),
# datasheet after it (the same bytes as the sign-off's), clean. In the whole suite t_blocks.tcl
# has run make signoff (CACE engine), make faults (every fault) and make datasheet on the tests'
# fresh run folder just before (::make_signoff): that run is taken as this chain's sign-off and
# the three are not run twice; alone (-only targets) this chain runs them itself. First, a
# failing target prints its step's code (1 miss, 2 bad input, 3 nokit before any install, 4 not
# judged); make exits 2.
# `make test` is what CI runs (.ci/run): not run from here. Nothing committed may change.
if {[selected targets]} {
    puts "== make targets (short form, one fresh BUILD)"
    set tg [fresh [file join $out targets]]
    set tb [file join $tg build]
    set t_targets0 [clock milliseconds]
    set tg_before [sh {} git -C $root status --porcelain]
    # mk TARGET VARS... -- make -C ROOT TARGET VARS, never installing anything, the outer make's
    # flags not passed on; returns {rc text} and records the time
    proc mk {target args} {
        global root tg_times
        set t0 [clock milliseconds]
        set r [sh {MR_NO_INSTALL 1 MAKEFLAGS "" MFLAGS "" MAKELEVEL "" BLOCK "" FORM "" BUILD "" DATASHEET "" ANALYSIS "" FAULTS ""} \
            make -s -C $root $target {*}$args]
        lappend tg_times $target [expr {([clock milliseconds] - $t0) / 1000.0}]
        return $r
    }
    set tg_times {}
    set S [list FORM=short BUILD=$tb BLOCK=sqrt_cell]

    # -- a failing target prints its step's own code and meaning; make's own exit is 2
    set e [file join $tg empty]
    want targets/code/not_judged [mk check BUILD=$e] 2 {make: step check exited 4 \(not judged\)}
    set m [file join $tg miss sqrt_cell sim]
    file mkdir $m
    mr::spit [file join $m pvt-pre.meas] [regsub -line {^fig sqrt\.err tt/27/3\.3 \S+$} \
        [mr::slurp [file join $root tests cases cace pvt-pre.meas]] {fig sqrt.err tt/27/3.3 9.9}]
    want targets/code/miss [mk check BUILD=[file join $tg miss]] 2 {spec check: FAIL .*\nmake: step check exited 1 \(miss\)}
    set r [sh {PDK_ROOT /nonexistent/pdk MR_NO_INSTALL 1 MAKEFLAGS "" MFLAGS "" MAKELEVEL ""} make -s -C $root signoff BUILD=$e]
    want targets/code/nokit_first $r 2 {nokit: kit 'sky130A' not found: .*\nmake: step kit exited 3 \(nokit\)}
    result targets/code/nokit_before_deps [expr {![regexp {install-deps} [lindex $r 1]] && ![file exists $e]}] [lindex $r 1]

    # -- help: every target and variable named; the targets it names are the ones run below
    set r [mk help]
    want targets/help $r 0 {(?n)^  signoff +MAIN JOB}
    set named [regexp -all -inline -line {^  ([a-z][a-z-]*) +\S} [lindex $r 1]]
    set named [lmap {- t} $named {expr {$t in {blocks} ? [continue] : $t}}]
    set vars_missing [lmap v {PDK_ROOT MR_KIT MR_JOBS MR_ENGINE FORM BLOCK BUILD DATASHEET} {
        expr {[regexp -line "^  $v +\\S" [lindex $r 1]] ? [continue] : $v}}]
    result targets/help/variables [expr {![llength $vars_missing]}] "not in make help: $vars_missing"
    set readme [mr::slurp [file join $root README.md]]
    set rnamed {}
    if {[regexp {`make help` lists the per-step targets \(([^)]*)\)} $readme -> l]} { set rnamed [split [regsub -all {\s} $l ""] ,] }
    foreach {- t} [regexp -all -inline {`make ([a-z][a-z-]*)} $readme] { lappend rnamed $t }
    set rnamed [lsort -unique [lmap t $rnamed {expr {$t eq "" ? [continue] : $t}}]]
    set run_here {help deps cace-sheet views sim mc xcheck layout drc lvs ring match pex check cace datasheet faults signoff analysis clean kit}
    set unrun [lmap t [lsort -unique [concat $named $rnamed signoff test]] {expr {$t in $run_here || $t eq "test" ? [continue] : $t}}]
    result targets/help/all_run [expr {[llength $named] >= 15 && [llength $rnamed] >= 10 && ![llength $unrun]}] \
        "named by make help: $named; by the README: $rnamed; not run here: $unrun"

    want targets/deps [mk deps] 0 {install-deps: all tools found:}

    # -- cace-sheet rewrites the committed datasheets: they must come out byte for byte the same
    set yamls [lsort [glob -nocomplain [file join $root blocks * cace *.yaml]]]
    set ybytes [lmap y $yamls {mr::slurp $y}]
    want targets/cace-sheet [mk cace-sheet] 0 {agrees with spec/spec\.tsv and block\.tcl}
    set ychanged {}
    foreach y $yamls b $ybytes {
        if {[mr::slurp $y] ne $b} { lappend ychanged $y; mr::spit $y $b }
    }
    result targets/cace-sheet/committed_same [expr {[llength $yamls] && ![llength $ychanged]}] "changed (restored): $ychanged"
    # -- views rewrites the committed schematic views: they must come out byte for byte the same
    set svgs [lsort [glob -nocomplain [file join $root blocks * xschem *.svg]]]
    set sbytes [lmap f $svgs {mr::slurp $f}]
    want targets/views [mk views] 0 {(?n)^views: wrote 0 of \d+ views}
    set schanged {}
    foreach f $svgs b $sbytes { if {[mr::slurp $f] ne $b} { lappend schanged $f; mr::spit $f $b } }
    result targets/views/committed_same [expr {[llength $svgs] && ![llength $schanged]}] "changed (restored): $schanged"

    # -- the per-step chain, short form
    set sim [file join $tb sqrt_cell sim]
    want targets/sim [mk sim {*}$S] 0 {wrote \S+/cmp-pre\.meas}
    result targets/sim/runs [expr {[file exists [file join $sim pvt-pre.meas]] && [file exists [file join $sim cmp-pre.meas]]}] \
        "[glob -nocomplain -tails -directory $sim *.meas]"
    want targets/mc [mk mc {*}$S] 0 {wrote \S+/mc-pre\.meas}
    want targets/xcheck [mk xcheck {*}$S] 0 {(?n)^verdict: all \d+ agree}
    want targets/layout [mk layout {*}$S] 0 {(?n)^PASS build sqrt_cell: errors=0}
    want targets/drc [mk drc {*}$S] 0 {(?n)^PASS drc sqrt_cell: errors=0 .*\nPASS kdrc sqrt_cell: errors=0}
    want targets/lvs [mk lvs {*}$S] 0 {(?n)^PASS lvs sqrt_cell: errors=0}
    want targets/ring [mk ring {*}$S] 0 {(?n)^PASS ring sqrt_cell: errors=0}
    want targets/match [mk match {*}$S] 0 {(?n)^PASS match sqrt_cell: errors=0}
    want targets/pex [mk pex {*}$S] 0 {(?s)PASS extract_pex .*PASS extract_rcx .*wrote \S+/post-rcx\.meas}
    want targets/check [mk check {*}$S] 0 {(?n)^spec check: pass}
    want targets/cace [mk cace {*}$S] 0 {(?n)^cace sqrt_cell: pass\nrace sqrt_cell: not run}

    # -- before a sign-off: the datasheet and the faults refuse (bad input, the step to run named)
    want targets/datasheet/before_signoff [mk datasheet {*}$S DATASHEET=[file join $tg ds]] 2 \
        {run 'make signoff' \(flow/signoff\.tcl\) first\nmake: step datasheet exited 2 \(bad input\)}
    set u [file join $tg unbuilt]
    want targets/faults/unbuilt [mk faults FORM=short BUILD=$u] 2 \
        {no finished layout in \S+: run 'make signoff' \(or make layout\) first.*\nmake: step faults exited 2 \(bad input\)}

    # -- the sign-off (short form); its prerequisites kit, deps and analysis run as their targets
    if {[info exists ::make_signoff]} {
        # t_blocks.tcl's make signoff on the tests' run folder (make faults, make datasheet too)
        set sb [dict get $::make_signoff build]
        set r [list [dict get $::make_signoff rc] [dict get $::make_signoff text]]
        set sa [file join $sb analysis.signoff]
        set dsf [file join $sb sqrt_cell datasheet.md]
        lappend tg_times signoff(t_blocks) [dict get $::make_signoff time]
    } else {
        set ds [file join $tg ds]
        set sa [file join $tg analysis]
        set t0s [clock milliseconds]
        set r [sh {MR_NO_INSTALL 1 MAKEFLAGS "" MFLAGS "" MAKELEVEL "" MR_ENGINE fallback BLOCK "" DATASHEET "" ANALYSIS "" FAULTS ""} \
            make -s -C $root signoff {*}$S DATASHEET=$ds ANALYSIS=$sa]
        lappend tg_times signoff [expr {([clock milliseconds] - $t0s) / 1000.0}]
        set dsf [file join $ds sqrt_cell datasheet.md]
    }
    want targets/signoff $r 0 {(?n)^signoff sqrt_cell: pass in}
    result targets/signoff/kit_deps [regexp {(?n)^kit sky130A: .*\n(.*\n)*install-deps: all tools found:} [lindex $r 1]] "kit and deps in make signoff's output"
    result targets/analysis [expr {[regexp {(?n)^report: \S+/report\.md \(eq\. 11} [lindex $r 1]]
        && [file exists [file join $sa report.md]]}] "make signoff's prerequisite analysis: its report line and [file join $sa report.md]"
    result targets/signoff/datasheet [file exists $dsf] $dsf
    if {[info exists ::make_signoff]} {
        puts "   signoff, faults and datasheet after it: t_blocks.tcl's make runs on [dict get $::make_signoff build]"
    } else {
        # -- after the sign-off: faults judged (one fault, one null fault), the datasheet again
        set r [mk faults {*}$S FAULTS=pin_wrong\ null_sch]
        want targets/faults $r 0 {(?n)^faults: every fault caught by its check}
        set fr [file join $tb sqrt_cell faults.result]
        set frl [expr {[file exists $fr] ? [split [string trim [mr::slurp $fr]] \n] : {}}]
        result targets/faults/result [expr {$frl eq [list {block sqrt_cell kit sky130A} \
            {fault pin_wrong verdict caught checks lvs caught_by lvs null 0} \
            {fault null_sch verdict not_caught checks spec caught_by {} null 1}]}] "$fr: $frl"
        set again [file join $tg again]
        want targets/datasheet [mk datasheet {*}$S DATASHEET=$again] 0 {(?n)^wrote \S+/datasheet\.md}
        set df [file join $again sqrt_cell datasheet.md]
        result targets/datasheet/same [expr {[file exists $df] && [file exists $dsf] && [mr::slurp $df] eq [mr::slurp $dsf]}] \
            "$df against the sign-off's $dsf"
    }

    want targets/clean [mk clean BUILD=$tb] 0 {}
    result targets/clean/gone [expr {![file exists $tb] && [file exists [file join $tg miss]]}] "$tb after make clean (only it)"

    set tg_after [sh {} git -C $root status --porcelain]
    result targets/committed_untouched [expr {$tg_before eq $tg_after}] [lindex $tg_after 1]
    puts "   make targets: [format %.0f [expr {([clock milliseconds] - $t_targets0) / 1000.0}]] s ($tg_times)"
}
