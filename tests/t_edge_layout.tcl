# t_edge_layout.tcl -- every layout gate just inside and just past its limit.
# Sourced by tests/run.tcl (group 'edge': tclsh tests/run.tcl -only edge).
#
# The test block tests/cases/edge/edgecell (an NMOS mirror with a diode PMOS load, W=5 L=2) is
# built by flow/layout_flow.tcl in one variant per case (MR_CASE, read by its layout script),
# each in its own run folder $out/edge/Case.VARIANT, and the gates under test run on it:
#
#   variant      what the layout holds                          expected
#   ok           clean                                          build drc kdrc lvs ring extract: pass
#   drc_edge     met2 squares 0.140 apart, a met2 strip 0.140 wide  drc kdrc: pass
#   drc_one      the strip 0.135 wide                            drc kdrc: miss, errors=1 (met2.1)
#   drc_space    the squares 0.135 apart                         drc kdrc: miss (met2.2)
#   lvs_prop     M2 W=5.5 (schematic 5)                          build: miss; lvs: property errors
#   lvs_w_in     M2 W=5.05 (0.995 %; netgen's tolerance is 1 %)  lvs: pass (build: miss, exact W)
#   lvs_w_out    M2 W=5.06 (1.19 %)                              lvs: property errors
#   lvs_pin      pin labels in/out swapped                       lvs: pin mismatch
#   ring_one     M2 outside the p-tap ring                       ring: errors=1, 1 unguarded; drc: pass
#   ring_type    the NMOS ring in n-tap outside the well         ring: errors=2, wrong tap type
#   ring_ptype   the PMOS ring in p-tap in the well              ring: errors=1, wrong tap type
#   ring_nocont  the p-tap ring without contacts                 ring: errors=1, not contacted
#   ring_float   the p-tap ring contacted, joined to no metal    ring: errors=1, not tied; drc: pass
#   ring_signal  the p-tap ring tied to the out track            ring: errors=1, tied to out; drc: pass
#   dev_missing  M2 not placed                                   build, extract, ring: miss
#   empty        a top cell with no shapes                       every step: not judged (4)
#
# Counts measured directly with magic, klayout and netgen: tests/cases/edge/README.md.
# Each variant's steps run in order in one chain (tests/cases/edge/chain.tcl); the chains run
# side by side, [mr::jobs] at a time; the verdicts are then checked in the order below.

if {[selected edge]} {
    puts "== layout gates at their limits (tests/cases/edge/edgecell)"
    set edge_block [file join $root tests cases edge edgecell]
    set edge_out [file join $out edge]
    file mkdir $edge_out

    # checks: VARIANT STEP EXPECT PATTERN -- STEP is {step ?arg?}; EXPECT an exit code, or
    # 'notpass' (a miss, 1, or not judged, 4, with a FAIL / NOT JUDGED verdict line).
    # PATTERN is matched against the step's output (the verdict line is 'PASS|FAIL step ...').
    set edge_checks {
        ok          build       0 {(?n)^PASS build edgecell: errors=0 .*devices 3}
        ok          drc         0 {(?n)^PASS drc edgecell: errors=0 }
        ok          kdrc        0 {(?n)^PASS kdrc edgecell: errors=0 }
        ok          lvs         0 {(?n)^PASS lvs edgecell: errors=0 .*Circuits match uniquely}
        ok          ring        0 {(?n)^PASS ring edgecell: errors=0 .*problems {} unguarded 0 nmos 2 pmos 1 wrong_type 0 uncontacted 0 untied 0 }
        ok          {extract lvs} 0 {(?n)^PASS extract_lvs edgecell: errors=0 .*devices 3}

        drc_edge    build       0 {(?n)^PASS build edgecell}
        drc_edge    drc         0 {(?n)^PASS drc edgecell: errors=0 }
        drc_edge    kdrc        0 {(?n)^PASS kdrc edgecell: errors=0 }
        drc_one     build       0 {(?n)^PASS build edgecell}
        drc_one     drc         1 {(?n)^FAIL drc edgecell: errors=1 .*met2\.1}
        drc_one     kdrc        1 {(?n)^FAIL kdrc edgecell: errors=1 .*m2\.1 1}
        drc_space   build       0 {(?n)^PASS build edgecell}
        drc_space   drc         1 {(?n)^FAIL drc edgecell: errors=[12] .*met2\.2}
        drc_space   kdrc        1 {(?n)^FAIL kdrc edgecell: errors=1 .*m2\.2 1}

        lvs_prop    build       1 {(?n)^FAIL build edgecell: .*devices differ}
        lvs_prop    lvs         1 {(?n)^FAIL lvs edgecell: errors=1 .*property errors}
        lvs_w_in    build       1 {(?n)^FAIL build edgecell: .*devices differ}
        lvs_w_in    lvs         0 {(?n)^PASS lvs edgecell: errors=0 }
        lvs_w_out   build       1 {(?n)^FAIL build edgecell: .*devices differ}
        lvs_w_out   lvs         1 {(?n)^FAIL lvs edgecell: errors=1 .*property errors}
        lvs_pin     build       0 {(?n)^PASS build edgecell}
        lvs_pin     lvs         1 {(?n)^FAIL lvs edgecell: errors=1 .*problems {{pin mismatch}}}

        ring_one    build       0 {(?n)^PASS build edgecell}
        ring_one    drc         0 {(?n)^PASS drc edgecell: errors=0 }
        ring_one    ring        1 {(?n)^FAIL ring edgecell: errors=1 .*unguarded 1 }

        ring_type   build       0 {(?n)^PASS build edgecell}
        ring_type   ring        1 {(?n)^FAIL ring edgecell: errors=2 .*2 NMOS gates in a ring of the wrong tap type.* wrong_type 2 }
        ring_ptype  build       0 {(?n)^PASS build edgecell}
        ring_ptype  ring        1 {(?n)^FAIL ring edgecell: errors=1 .*1 PMOS gates in a ring of the wrong tap type.* wrong_type 1 }
        ring_nocont build       0 {(?n)^PASS build edgecell}
        ring_nocont ring        1 {(?n)^FAIL ring edgecell: errors=1 .*ptap ring around NMOS not contacted.* uncontacted 1 }
        ring_float  build       0 {(?n)^PASS build edgecell}
        ring_float  drc         0 {(?n)^PASS drc edgecell: errors=0 }
        ring_float  ring        1 {(?n)^FAIL ring edgecell: errors=1 .*ptap ring around NMOS not tied to vss \(floating: no pin on its net\).* untied 1 }
        ring_signal build       0 {(?n)^PASS build edgecell}
        ring_signal drc         0 {(?n)^PASS drc edgecell: errors=0 }
        ring_signal ring        1 {(?n)^FAIL ring edgecell: errors=1 .*ptap ring around NMOS not tied to vss \(its net: out\).* untied 1 }

        dev_missing build       1 {(?n)^FAIL build edgecell: .*devices differ}
        dev_missing {extract lvs} 1 {(?n)^FAIL extract_lvs edgecell: .*devices differ}
        dev_missing ring        1 {(?n)^FAIL ring edgecell: .*1 NMOS gates in the layout, 2 in the schematic}

        empty       build       4 {(?n)^NOT JUDGED build edgecell: .*empty}
        empty       drc         4 {(?n)^NOT JUDGED drc edgecell: .*empty}
        empty       kdrc        4 {(?n)^NOT JUDGED kdrc edgecell: .*empty}
        empty       ring        4 {(?n)^NOT JUDGED ring edgecell: .*empty}
        empty       lvs         4 {(?n)^NOT JUDGED lvs edgecell: .*empty}
        empty       {extract lvs} 4 {(?n)^NOT JUDGED extract_lvs edgecell: .*empty}
        empty       {extract pex} 4 {(?n)^NOT JUDGED extract_pex edgecell: .*empty}
        empty       {extract rcx} 4 {(?n)^NOT JUDGED extract_rcx edgecell: .*empty}
    }

    # one chain a variant: its steps in the order of the checks
    set edge_chains [dict create]
    foreach {v s code pat} $edge_checks { dict lappend edge_chains $v $s }

    proc edge_drain {ch v} {
        read $ch
        if {[eof $ch]} {
            fconfigure $ch -blocking 1
            if {[catch {close $ch} msg]} { set ::edge_msg($v) $msg }
            incr ::edge_running -1
        }
    }
    set edge_queue [dict keys $edge_chains]
    set edge_running 0
    set edge_jobs [mr::jobs]
    set t_edge [clock milliseconds]
    while {[llength $edge_queue] || $edge_running > 0} {
        while {$edge_running < $edge_jobs && [llength $edge_queue]} {
            set v [lindex $edge_queue 0]
            set edge_queue [lrange $edge_queue 1 end]
            set rf [file join $edge_out Case.$v.steps]
            file delete -force $rf
            set ch [open |[list env MR_CASE=$v $tcl [file join $root tests cases edge chain.tcl] \
                               $rf $edge_block [file join $edge_out Case.$v] [dict get $edge_chains $v] 2>@1] r]
            fconfigure $ch -blocking 0
            fileevent $ch readable [list edge_drain $ch $v]
            incr edge_running
        }
        vwait edge_running
    }
    puts "   [dict size $edge_chains] variants, $edge_jobs at a time: [format %.1f [expr {([clock milliseconds]-$t_edge)/1000.0}]] s"

    # the recorded {step rc output} of each variant's chain
    array set edge_rec {}
    foreach v [dict keys $edge_chains] {
        set rf [file join $edge_out Case.$v.steps]
        if {![file exists $rf]} continue
        set h [open $rf]; set recs [read $h]; close $h
        if {[catch {llength $recs} n] || $n % 3} continue
        foreach {s rc text} $recs { set edge_rec($v,$s) [list $rc $text] }
    }
    foreach {v s code pat} $edge_checks {
        set name edge/$v/[join $s _]
        if {![info exists edge_rec($v,$s)]} {
            set why "no record of the step in [file join $edge_out Case.$v.steps]"
            if {[info exists edge_msg($v)]} { append why ": $edge_msg($v)" }
            result $name 0 $why
            continue
        }
        if {$code eq "notpass"} {
            lassign $edge_rec($v,$s) rc text
            set ok [expr {$rc in {1 4} && [regexp -line {^(FAIL|NOT JUDGED) } $text]}]
            result $name $ok "(exit $rc, wanted 1 or 4 and a FAIL/NOT JUDGED verdict): [string range [string trim $text] 0 300]"
        } else {
            want $name $edge_rec($v,$s) $code $pat
        }
    }

    # the ring check needs the supply pins: a copy of the block without block(pins) is bad input
    # (exit 2, naming its block.tcl), judged on the ok variant's layout
    set np [fresh [file join $edge_out NoPins]]
    file copy $edge_block $np
    set npb [file join $np edgecell]
    set t [mr::slurp [file join $npb block.tcl]]
    mr::spit [file join $npb block.tcl] [string range $t 0 [expr {[string first "set block(pins)" $t] - 1}]]
    want edge/ring_nopins [sh {} $tcl [file join $root flow layout_flow.tcl] ring $npb [file join $edge_out Case.ok]] 2 \
        "block\\.tcl: block\\(pins\\) is not set"

    # the area figure: a build that passes writes RUN/layout.meas (the ok variant: edge.area at
    # stage layout), a build that misses (lvs_prop: devices differ) or finds the cell empty none
    set lm [file join $edge_out Case.ok layout.meas]
    set lt [expr {[file exists $lm] ? [mr::slurp $lm] : ""}]
    result edge/area_meas_ok [expr {[regexp {(?n)^engine magic\nkit sky130A\nblock edgecell\nstage layout\nkind layout\ntypical layout\nfig edge\.area layout 264\.0$} $lt]}] "$lm: '$lt'"
    foreach v {lvs_prop empty} {
        result edge/area_meas_$v [expr {![file exists [file join $edge_out Case.$v layout.meas]]}] "a build that did not pass wrote [file join $edge_out Case.$v layout.meas]"
    }
    # a block without block(area), or one whose area is none of its figures: bad input (exit 2,
    # naming its block.tcl), nothing of the run folder deleted
    foreach {case from to pat} {
        noarea  "set block(area)    edge.area" "" {block\(area\) is not set}
        notfig  "set block(figures) {edge.area}" "set block(figures) {edge.other}" {block\(area\) 'edge\.area' is not one of block\(figures\)}
    } {
        set nb [fresh [file join $edge_out Area.$case]]
        file copy $edge_block $nb
        set nbb [file join $nb edgecell]
        mr::spit [file join $nbb block.tcl] [string map [list $from $to] [mr::slurp [file join $nbb block.tcl]]]
        want edge/area_$case [sh {MR_CASE ok} $tcl [file join $root flow layout_flow.tcl] build $nbb [file join $edge_out Case.ok]] 2 \
            "[string map {. \\.} [file join $nbb block.tcl]]: $pat"
        result edge/area_${case}_kept [expr {[file exists $lm] && [file exists [file join $edge_out Case.ok edgecell.gds]]}] "the run folder's files deleted"
    }

    # a reused run folder: a clean build, then an empty one in the same folder; nothing the
    # first build left (.ext files, netlists, reports) may make a later step pass
    set st [file join $edge_out Case.Stale]
    file delete -force $st
    set L [list $tcl [file join $root flow layout_flow.tcl]]
    lassign [sh {MR_CASE ok} {*}$L build $edge_block $st] rc1
    foreach s {lvs {extract lvs} drc ring} { sh {MR_CASE ok} {*}$L {*}[lindex $s 0] $edge_block $st {*}[lrange $s 1 end] }
    lassign [sh {MR_CASE empty} {*}$L build $edge_block $st] rc2
    result edge/stale/builds [expr {$rc1 == 0 && $rc2 == 4}] "ok build exit $rc1, empty build exit $rc2 (wanted 0, 4)"
    result edge/stale/layout_meas [expr {![file exists [file join $st layout.meas]]}] "the ok build's layout.meas left beside the empty build"
    foreach s {lvs {extract lvs} drc kdrc ring} {
        lassign [sh {} {*}$L {*}[lindex $s 0] $edge_block $st {*}[lrange $s 1 end]] rc text
        result edge/stale/[join $s _] [expr {$rc == 4 && [regexp -line {^NOT JUDGED } $text]}] "(exit $rc, wanted 4): [string range [string trim $text] 0 200]"
    }
}

# the area cross-check of the build step (mr::area_agree: the layout script's area against
# KLayout's bounding box of the GDS, 2 %): just inside and just past on each side, a factor 2,
# a width for the area, not a number; and the real build of the ok variant carries both areas
if {[selected edge]} {
    foreach {name k ok} {
        area_inside_hi 1.0199 1  area_past_hi 1.0201 0  area_inside_lo 0.9801 1  area_past_lo 0.9799 0
        area_x2 2.0 0  area_half 0.5 0
    } {
        set why [mr::area_agree 1000.0 [expr {1000.0 * $k}]]
        result edge/$name [expr {$ok ? $why eq "" : [regexp {more than 2 % apart} $why]}] "area 1000 vs [expr {1000.0 * $k}]: '$why'"
    }
    result edge/area_width [regexp {more than 2 %} [mr::area_agree 5857.2 77.78]] "a width taken for the area"
    result edge/area_nan [regexp {not both numbers} [mr::area_agree 5857.2 nan]] "not a number"
    set br [file join $edge_out Case.ok build.result]
    set d [expr {[file exists $br] ? [dict get [lrange [mr::slurp $br] 0 end] detail] : {}}]
    result edge/area_both [expr {[dict exists $d area_um2] && [dict exists $d area_klayout_um2]
        && [mr::area_agree [dict get $d area_um2] [dict get $d area_klayout_um2]] eq ""}] "build.result of the ok variant: $d"
}
