# t_unmet.tcl -- the unmet list of the whole brief (spec/manifest.tsv), computed by the spec
# checker from the table, the manifest and the evidence of this run: the sign-offs and planted
# faults of t_blocks.tcl (RUN/*/signoff.result, RUN/*/faults.result) and every .meas they wrote.
# CI prints the list, grouped by release with a count. Then:
#   evidence removed (a sign-off, a step, a fault's verdict, a stage's figures): the item returns
#   the manifest edited (an item deleted, committed or not; an unknown kind or row; a table row
#     in no item): refused -- editing the manifest alone cannot tick an item
#   the release mark: set with items unmet, a miss; on a table and manifest whose every item has
#     its evidence, a pass, and the item back when its evidence goes
# Sourced by tests/run.tcl, after t_blocks.tcl (the run's evidence).
if {[selected unmet]} {
    puts "== the unmet list (spec/manifest.tsv; evidence: the sign-offs and planted faults of this run)"
    set checker [file join $root flow spec_check.tcl]
    proc um_meas {rundir} {
        return [lsort [glob -nocomplain -directory $rundir -- */sim/*.meas */layout/layout.meas]]
    }
    # um_items TEXT -> the item ids of the printed unmet list
    proc um_items {text} { return [lmap {m id} [regexp -all -inline -line {^    (r[123]\.\S+)} $text] {set id}] }
    proc um_has {text id} { return [regexp -line "^    [string map {. \\.} $id]\\s" $text] }
    set meas [um_meas $out]
    set ran [llength [glob -nocomplain -directory $out -- */signoff.result]]
    if {!$ran} {
        result unmet/run_evidence 0 "no sign-off in $out: run the blocks group first (tests/run.tcl without -only)"
    } else {
        lassign [sh {} $tcl $checker [file join $root spec spec.tsv] -run $out {*}$meas] rc text
        puts [string range $text [string first "unmet list" $text] end]
        want unmet/list [list $rc $text] 0 {unmet list \(\d+ of \d+ items of the brief; release 1: \d+, release 2: \d+, release 3: \d+;}
        want unmet/verdict [list $rc $text] 0 {spec check: pass}
        # what this run proves leaves the list: every item of an existing block on its kit
        foreach b $blocks {
            set k [dict get [mr::peek [file join $root blocks $b block.tcl]] block kit]
            foreach l [split [mr::slurp [file join $root spec manifest.tsv]] \n] {
                set p [lmap x [split $l |] {string trim $x}]
                if {[llength $p] != 6 || [lindex $p 2] ne $k || [lindex [lindex $p 4] 0] ni [list $b]} continue
                result unmet/ticked/[lindex $p 0] [expr {![um_has $text [lindex $p 0]]}] "still in the list"
            }
        }
        # a row item: ticked only by its row measured at every stage
        result unmet/ticked/rows [expr {![um_has $text r1.row.sqrt.err_pvt] && [um_has $text r1.row.osc.span] && [um_has $text r2.row.sqrt.err_pvt]}]

        # ---- evidence removed: the item returns
        set er [file join $out Unmet.Evidence]
        proc um_evidence {er src} {
            file delete -force $er
            file mkdir [file join $er sqrt_cell]
            foreach f {signoff.result faults.result} {
                if {[file exists [file join $src sqrt_cell $f]]} { file copy [file join $src sqrt_cell $f] [file join $er sqrt_cell $f] }
            }
            return [file join $er sqrt_cell]
        }
        set tab [file join $root spec spec.tsv]
        set d [um_evidence $er $out]
        lassign [sh {} $tcl $checker $tab -run $er {*}$meas] rc tcopy
        result unmet/evidence/copy [expr {$rc == 0 && ![um_has $tcopy r1.cell.sqrt] && ![um_has $tcopy r1.fault.sqrt.short]}] "(exit $rc)"
        file delete [file join $d signoff.result]
        lassign [sh {} $tcl $checker $tab -run $er {*}$meas] rc t
        result unmet/evidence/no_signoff [expr {[um_has $t r1.cell.sqrt] && [um_has $t r1.view.sqrt.drc] && [um_has $t r1.view.sqrt.lvs] && [um_has $t r1.view.sqrt.pex]
            && [regexp {r1\.cell\.sqrt .*-- no sign-off of sqrt_cell on sky130A in the run} $t]}] [um_items $t]
        set d [um_evidence $er $out]
        set sr [file join $d signoff.result]
        mr::spit $sr [regsub {(step \{step lvs status )pass} [mr::slurp $sr] {\1FAIL}]
        lassign [sh {} $tcl $checker $tab -run $er {*}$meas] rc t
        result unmet/evidence/step_failed [expr {[um_has $t r1.cell.sqrt] && [um_has $t r1.view.sqrt.lvs] && ![um_has $t r1.view.sqrt.drc]
            && [regexp {r1\.view\.sqrt\.lvs .*lvs not passed} $t]}] [um_items $t]
        set d [um_evidence $er $out]
        mr::spit $sr [string map {"kit sky130A" "kit ihp-sg13g2"} [mr::slurp $sr]]
        lassign [sh {} $tcl $checker $tab -run $er {*}$meas] rc t
        # (the same sign-off said to be on the other kit ticks that kit's item instead)
        result unmet/evidence/other_kit [expr {[um_has $t r1.cell.sqrt] && ![um_has $t r2.cell.sqrt]}] [um_items $t]
        set d [um_evidence $er $out]
        set fr [file join $d faults.result]
        mr::spit $fr [regsub -line {^(fault net_short .*verdict )caught} [mr::slurp $fr] {\1not_caught}]
        lassign [sh {} $tcl $checker $tab -run $er {*}$meas] rc t
        result unmet/evidence/fault_not_caught [expr {[um_has $t r1.fault.sqrt.short] && ![um_has $t r1.fault.sqrt.open]}] [um_items $t]
        set d [um_evidence $er $out]
        mr::spit $fr [regsub -line {^(fault net_open .*caught_by )\{?lvs\}?} [mr::slurp $fr] {\1drc}]
        lassign [sh {} $tcl $checker $tab -run $er {*}$meas] rc t
        result unmet/evidence/fault_other_check [expr {[um_has $t r1.fault.sqrt.open] && [regexp {r1\.fault\.sqrt\.open .*not caught by lvs} $t]}] [um_items $t]
        set d [um_evidence $er $out]
        file delete $fr
        lassign [sh {} $tcl $checker $tab -run $er {*}$meas] rc t
        result unmet/evidence/no_faults [expr {[um_has $t r1.fault.sqrt.size] && [um_has $t r1.fault.sqrt.short] && [um_has $t r1.fault.sqrt.open]}] [um_items $t]
        set d [um_evidence $er $out]
        lassign [sh {} $tcl $checker $tab -run $er {*}[lsearch -all -inline -not $meas *post-rcx.meas]] rc t
        result unmet/evidence/no_rcx [expr {$rc == 4 && [regexp {r1\.row\.sqrt\.err_typ .*not measured on sky130A \(rcx\)} $t]}] "(exit $rc) [um_items $t]"

        # ---- the manifest cannot be edited to tick an item (a copy of the tree, under git)
        set tree [fresh [file join $out Unmet.Tree]]
        foreach d {flow spec blocks} { file copy [file join $root $d] [file join $tree $d] }
        set gitc [list git -C $tree -c user.name=t -c user.email=t@t.t -c commit.gpgsign=false]
        exec {*}$gitc init -q
        exec {*}$gitc add flow spec blocks
        exec {*}$gitc commit -q -m tree
        set tc [file join $tree flow spec_check.tcl]
        set tt [file join $tree spec spec.tsv]
        set mf [file join $tree spec manifest.tsv]
        set m0 [mr::slurp $mf]
        want unmet/manifest/copy [sh {} $tcl $tc -table-only $tt] 0 {spec table: ok}
        mr::spit $mf [regsub -line {^r1\.cell\.osc .*\n} $m0 ""]
        want unmet/manifest/item_deleted [sh {} $tcl $tc -table-only $tt] 2 {manifest\.tsv:1: the manifest is append-only: the file as it is now changes or deletes lines}
        exec {*}$gitc commit -q -am "tick by deleting"
        want unmet/manifest/item_deleted_committed [sh {} $tcl $tc -table-only $tt] 2 {the manifest is append-only: commit \w+ changed or deleted}
        exec {*}$gitc reset -q --hard HEAD~1
        mr::spit $mf [regsub -line {^(r1\.cell\.osc\s+\|\s+)1} $m0 {\13}]
        want unmet/manifest/item_edited [sh {} $tcl $tc -table-only $tt] 2 {the manifest is append-only}
        exec {*}$gitc checkout -q -- spec
        # appended items are checked too: an unknown kind, a row that is not in the table
        mr::spit $mf "${m0}r9.x | 1 | sky130A | done | osc | ticked by hand\n"
        want unmet/manifest/unknown_kind [sh {} $tcl $tc -table-only $tt] 2 "manifest\\.tsv:\\d+: item 'r9\\.x': kind 'done' must be"
        mr::spit $mf "${m0}r9.x | 1 | sky130A | row | osc.nothing | a row nobody measures\n"
        want unmet/manifest/unknown_row [sh {} $tcl $tc -table-only $tt] 2 "item 'r9\\.x': no row 'osc\\.nothing' in the table"
        exec {*}$gitc checkout -q -- spec
        # a table row in no manifest item
        mr::spit $tt "[mr::slurp $tt]sqrt.extra | sqrt_cell | binding | sqrt.err | typ | -3 | 3 | % | - | cell limit: a row nobody listed\n"
        want unmet/manifest/row_unlisted [sh {} $tcl $tc -table-only $tt] 2 "row 'sqrt\\.extra' of the table \\(spec\\.tsv:\\d+\\) stands in no manifest item"
        exec {*}$gitc checkout -q -- spec
        # the manifest missing or empty; a run folder that is not there; evidence files empty
        file delete $mf
        want unmet/manifest/missing [sh {} $tcl $tc -table-only $tt] 2 {spec\.tsv:\d+: the manifest .*manifest\.tsv cannot be read}
        mr::spit $mf ""
        want unmet/manifest/empty [sh {} $tcl $tc -table-only $tt] 2 {manifest\.tsv:1: row '\S+' of the table .* stands in no manifest item}
        exec {*}$gitc checkout -q -- spec
        want unmet/run_missing [sh {} $tcl $checker [file join $root spec spec.tsv] -run [file join $out No.Such.Run] {*}$meas] 2 {-run '.*No\.Such\.Run': no such run folder}
        set d [um_evidence $er $out]
        mr::spit [file join $d signoff.result] ""
        mr::spit [file join $d faults.result] ""
        lassign [sh {} $tcl $checker $tab -run $er {*}$meas] rc t
        result unmet/evidence/empty_files [expr {[um_has $t r1.cell.sqrt] && [um_has $t r1.fault.sqrt.short]}] [um_items $t]

        # ---- the release mark: with items unmet, a miss
        mr::spit $tt [string map {"@release 0" "@release 1"} [mr::slurp $tt]]
        want unmet/release/with_items [sh {} $tcl $tc $tt -run $out {*}$meas] 1 {FAIL \(release 1 allows no unmet item: \d+ rows, \d+ items of the manifest\)}
        # a table and a manifest of the square-root cell alone (a tree of its own), every item
        # with its evidence: the release holds; the sign-off's evidence gone, it fails again
        set tree [fresh [file join $out Unmet.Release]]
        foreach d {flow spec blocks} { file copy [file join $root $d] [file join $tree $d] }
        set tc [file join $tree flow spec_check.tcl]
        set tt [file join $tree spec spec.tsv]
        set fx [file join $tree spec fixed.tsv]
        set mf [file join $tree spec manifest.tsv]
        proc um_keep {f re} { mr::spit $f [join [lmap l [split [mr::slurp $f] \n] {expr {[regexp $re $l] ? [continue] : $l}}] \n] }
        um_keep $tt {^(osc|integ)\.}
        um_keep $fx {^(osc|integ)\.}
        mr::spit $mf [join [lmap l [split [mr::slurp $mf] \n] {expr {[regexp {^r} $l] && ![regexp {^r1\.\w+\.sqrt[\s.]} $l] ? [continue] : $l}}] \n]
        mr::spit $tt [string map {"@release 0" "@release 1"} [mr::slurp $tt]]
        set gitc [list git -C $tree -c user.name=t -c user.email=t@t.t -c commit.gpgsign=false]
        exec {*}$gitc init -q
        exec {*}$gitc add flow spec blocks
        exec {*}$gitc commit -q -m "the square-root cell alone"
        lassign [sh {} $tcl $tc $tt -run $out {*}$meas] rc t
        result unmet/release/all_met [expr {$rc == 0 && [regexp {unmet list \(0 of \d+ items} $t] && [regexp {spec check: pass} $t]}] "(exit $rc) [string range $t [string first "unmet list" $t] end]"
        set d [um_evidence $er $out]
        file delete [file join $d signoff.result]
        lassign [sh {} $tcl $tc $tt -run $er {*}$meas] rc t
        result unmet/release/evidence_gone [expr {$rc == 1 && [um_has $t r1.cell.sqrt] && [regexp {release 1 allows no unmet item} $t]}] "(exit $rc) [um_items $t]"
    }
}
