# t_xcheck.tcl -- the independent cross-check (flow/crosscheck.tcl) of sqrt_cell's figures. Sourced
# by tests/run.tcl; everything is written under $out/xcheck.Work (capitals and a dot on purpose).
#
#   xcheck_main_bench     the main bench (flow/bench.tcl pvt and mc, short form) in the run folder
#   xcheck_real           crosscheck.tcl on those real figures: exit 0, every row agrees, every
#                         condition (typical and both extreme corners) and path (sweep, paired,
#                         stat) judged; its recomputed figures are reused by all the cases below
#   xcheck_fixture        the committed fixture (tests/cases/xcheck/{pvt,mc}-pre.meas): exit 0
#   xcheck_plant_FIG@COND_{x2,x0.5,neg,min,edge}  one figure of the fixture times 2, times 0.5,
#                         its sign swapped, the grid minimum (tests/cases/xcheck/minima.meas) or the
#                         value at the other end of the Ix1/Ix2 range (edges.meas: a swapped edge)
#                         reported instead of the worst: exit 1, and that figure is the one that
#                         disagrees
#                         (sqrt.err at the three conditions, sqrt.err_mc3s, sqrt.mc_mean,
#                         sqrt.mc_sigma, sqrt.mc_ratio; sqrt.err_mc3s.n without min/edge); the sample
#                         count doubled: exit 4 (the paired draws cannot be matched)
#   xcheck_edge_FIG@COND_{past,inside}  the figure set 1.05 / 0.95 tolerances from the check
#                         value: exit 1 / exit 0 (sweep and paired rows; an exact row: one more /
#                         the value); the stat rows: the row's own verdict flips at its tolerance
#   xcheck_stat_tol       the stat tolerance is 3 SE of the difference, recomputed here from N and
#                         the check's sigma
#   xcheck_nospinit       a real faulty main run (ngspice without the kit's spinit): exit 1, caught
#                         at ff/125/3.6
#   post_bench_*, xcheck_post_*  after layout (a layout and its pex and rcx extractions made here):
#                         the schematic's netlist handed to bench.tcl -stage pex / rcx and to the
#                         cross-check, the pex netlist with one byte changed after extraction, a
#                         pex netlist as rcx, -dut with -stage pre: refused (exit 2) before any
#                         run; the real netlists accepted, the .meas (post and pre) naming the
#                         netlist simulated with its sha256; the cross-check on them agrees and
#                         records the netlist; another netlist (MA at double width) disagrees
#   xcheck_missing_*, xcheck_empty, xcheck_nofile, xcheck_form, xcheck_run_*: exit 4
#   xcheck_badline        a malformed figure line: exit 2 naming file and line
#   xcheck_nokit          MR_KIT=nosuchkit: exit 3
# everything runs inside a proc: run.tcl's globals (t0, opt, ...) stay untouched
proc xc_tests {} {
    global root tcl out env
    puts "== independent cross-check (sqrt_cell)"
    set xdir [fresh [file join $out xcheck.Work]]
    set xc [file join $root flow crosscheck.tcl]
    set fx [file join $root tests cases xcheck]

    # xc_figs FILE -> dict {FIG COND} -> value of a .meas file's fig lines
    proc xc_figs {file} {
        set d [dict create]
        foreach l [split [mr::slurp $file] \n] {
            if {[lindex $l 0] eq "fig" && [llength $l] == 4} { dict set d [list [lindex $l 1] [lindex $l 2]] [lindex $l 3] }
        }
        return $d
    }
    # xc_variant FX DIR EDITS -- copies of the fixture's two .meas files (folder FX) in DIR with
    # the figures of EDITS ({FIG COND} -> new value, or DROP) replaced; returns the two paths
    proc xc_variant {fx dir edits} {
        file mkdir $dir
        set outs {}
        foreach f {pvt-pre.meas cmp-pre.meas mc-pre.meas} {
            set lines {}
            foreach l [split [string trimright [mr::slurp [file join $fx $f]] \n] \n] {
                if {[lindex $l 0] eq "fig" && [dict exists $edits [list [lindex $l 1] [lindex $l 2]]]} {
                    set v [dict get $edits [list [lindex $l 1] [lindex $l 2]]]
                    if {$v eq "DROP"} continue
                    set l "fig [lindex $l 1] [lindex $l 2] $v"
                }
                lappend lines $l
            }
            mr::spit [file join $dir $f] [join $lines \n]\n
            lappend outs [file join $dir $f]
        }
        return $outs
    }
    # xc_cmp DIR -> dict {FIG COND PATH} -> {main check diff tol verdict} of DIR/xcheck.meas
    proc xc_cmp {dir} {
        set d [dict create]
        set f [file join $dir xcheck.meas]
        if {![file exists $f]} { return $d }
        foreach l [split [mr::slurp $f] \n] {
            if {[lindex $l 0] eq "cmp" && [llength $l] == 9} { dict set d [lrange $l 1 3] [lrange $l 4 8] }
        }
        return $d
    }
    proc xc_checkval {dir path fig cond} {
        foreach l [split [mr::slurp [file join $dir xcheck.meas]] \n] {
            if {[lindex $l 0] eq "check" && [lrange $l 1 3] eq [list $path $fig $cond]} { return [lindex $l 4] }
        }
        return ""
    }

    # ---- the main bench, then the cross-check on its real figures ----
    set mdir [file join $xdir Main]
    set ok 1
    foreach run {pvt cmp mc} {
        set r [sh {} $tcl [file join $root flow bench.tcl] sqrt_cell $run $mdir -form short]
        if {[lindex $r 0] != 0 || ![file exists [file join $mdir $run-pre.meas]]} { set ok 0; set why [lindex $r 1] }
    }
    result xcheck_main_bench $ok [expr {$ok ? "" : [string range $why 0 300]}]
    set real [file join $xdir Real]
    if {$ok} {
        set xt0 [clock milliseconds]
        set r [sh {} $tcl $xc sqrt_cell -out $real -form short [file join $mdir pvt-pre.meas] [file join $mdir cmp-pre.meas] [file join $mdir mc-pre.meas]]
        puts "   crosscheck (short form, MR_JOBS=[mr::jobs]): [expr {([clock milliseconds] - $xt0) / 1000.0}] s"
        set C [xc_cmp $real]
        set seen {}
        dict for {k v} $C { lappend seen [lindex $k 1]/[lindex $k 2] }
        set need {tt/27/3.3/sweep ss/-40/2.7/sweep ff/125/3.6/sweep tt_mm/27/3.3/paired tt_mm/27/3.3/stat}
        set lack [lmap n $need {expr {$n in $seen ? [continue] : $n}}]
        set bad [dict keys [dict filter $C script {k v} {expr {[lindex $v 4] ne "agree"}}]]
        want xcheck_real $r 0 {all \d+ agree}
        result xcheck_real_coverage [expr {[llength $lack] == 0 && [llength $bad] == 0 && [dict size $C] >= 10}] \
            "rows [dict size $C], not judged: $lack, disagreeing: $bad"
    } else {
        result xcheck_real 0 "no main figures"
    }
    set have_real [file exists [file join $real xcheck.meas]]

    # ---- after layout (-stage pex|rcx -dut NETLIST): the netlist given must be what that
    # extraction wrote (flow/layout_flow.tcl extract: extract_STAGE.result beside it records its
    # path, sha256 and parasitics, mr::extracted_check). flow/bench.tcl and the cross-check refuse
    # anything else before any run (exit 2): the schematic's netlist (what bench.tcl netlisted as
    # the cell), the extracted pex netlist with one byte changed after extraction, a pex netlist
    # handed as rcx; -dut with -stage pre. The real ones are accepted, the .meas records the
    # netlist and its sha256 (pre-layout: the schematic's netlist simulated), the cross-check on
    # the same netlist agrees and records it; another accepted pex netlist (MA at double width,
    # with the record an extraction of such a layout would write, made here) disagrees: the -dut
    # netlist is what runs; figures of other bytes, a missing netlist, a stage mismatch, -stage
    # without -dut are bad input
    set dutnet [file join $mdir pvt-pre dut sqrt_cell.spice]
    set pd [fresh [file join $xdir Post]]
    set lay [file join $pd Lay]
    set lf [list $tcl [file join $root flow layout_flow.tcl]]
    set bench [list $tcl [file join $root flow bench.tcl] sqrt_cell]
    set r [sh {} {*}$lf build sqrt_cell $lay]
    foreach st {pex rcx} { if {[lindex $r 0] == 0} { set r [sh {} {*}$lf extract sqrt_cell $lay $st] } }
    want xcheck_post_extracted $r 0 {PASS extract_rcx}
    set pex [file join $lay sqrt_cell.pex.spice]
    set rcx [file join $lay sqrt_cell.rcx.spice]
    # xc_bytes FILE ?DATA? -- a file's bytes read (or written), untranslated
    proc xc_bytes {f args} {
        set h [open $f [expr {[llength $args] ? "w" : "r"}]]
        fconfigure $h -translation binary
        if {[llength $args]} { puts -nonewline $h [lindex $args 0]; close $h; return }
        set d [read $h]; close $h; return $d
    }
    # xc_sha FILE -- sha256sum's digest of FILE (not the flow's proc)
    proc xc_sha {f} { return [lindex [exec sha256sum $f] 0] }
    # xc_netline MEAS NET -- "" when MEAS says 'kit sky130A' and 'netlist NET SHA' (once) with SHA
    # the sha256 of NET's bytes now, else why not
    proc xc_netline {meas net} {
        if {![file exists $meas]} { return "no $meas" }
        set t [mr::slurp $meas]
        set nl [regexp -all -inline -line {^netlist .*$} $t]
        if {![regexp -line {^kit sky130A$} $t]} { return "no 'kit sky130A' line in $meas" }
        if {[llength $nl] != 1} { return "[llength $nl] netlist lines in $meas" }
        set want [list netlist $net [xc_sha $net]]
        if {[lindex $nl 0] ne $want} { return "$meas says '[lindex $nl 0]', the file is '$want'" }
        return ""
    }
    if {[lindex $r 0] == 0 && [file exists $dutnet]} {
        # the schematic's netlist handed as extracted: refused, nothing run
        want post_bench_sch_as_pex [sh {} {*}$bench post [file join $pd B1] -form short -stage pex -dut $dutnet] 2 {refused for -stage pex: no extraction record}
        want post_bench_sch_as_rcx [sh {} {*}$bench post [file join $pd B2] -form short -stage rcx -dut $dutnet] 2 {refused for -stage rcx: no extraction record}
        result post_bench_nothing_run [expr {![file exists [file join $pd B1]] && ![file exists [file join $pd B2]]}] "a run folder was made"
        want xcheck_post_sch_as_pex [sh {} $tcl $xc sqrt_cell -out [file join $pd X1] -form short -stage pex -dut $dutnet [file join $mdir pvt-pre.meas]] 2 {refused for -stage pex: no extraction record}
        # one byte of the extracted netlist changed after extraction (its last digit): refused;
        # the bytes put back: accepted again
        set orig [xc_bytes $pex]
        set i [lindex [regexp -all -indices -inline {[0-9]} $orig] end 0]
        xc_bytes $pex [string replace $orig $i $i [expr {([string index $orig $i] + 1) % 10}]]
        want post_bench_edited [sh {} {*}$bench post [file join $pd B3] -form short -stage pex -dut $pex] 2 {changed since the pex extraction wrote it}
        want xcheck_post_edited [sh {} $tcl $xc sqrt_cell -out [file join $pd X2] -form short -stage pex -dut $pex [file join $mdir pvt-pre.meas]] 2 {changed since the pex extraction wrote it}
        xc_bytes $pex $orig
        set why [mr::extracted_check pex $pex]
        result post_edited_restored [expr {$why eq ""}] $why
        want post_bench_pex_as_rcx [sh {} {*}$bench post [file join $pd B4] -form short -stage rcx -dut $pex] 2 {not the netlist the rcx extraction wrote}
        want xcheck_post_pex_as_rcx [sh {} $tcl $xc sqrt_cell -out [file join $pd X3] -form short -stage rcx -dut $pex [file join $mdir pvt-pre.meas]] 2 {not the netlist the rcx extraction wrote}
        want post_bench_pre_dut [sh {} {*}$bench post [file join $pd B5] -form short -stage pre -dut $pex] 2 {with -stage pre}
        want post_bench_no_dut [sh {} {*}$bench post [file join $pd B6] -form short -stage pex] 2 {needs -dut}

        # the real extracted netlists: accepted; the .meas names the netlist simulated by its bytes
        set rl [file join $pd Real]
        foreach st {pex rcx} {
            set net [file join $lay sqrt_cell.$st.spice]
            want post_bench_real_$st [sh {} {*}$bench post $rl -form short -stage $st -dut $net] 0 "wrote [file join $rl post-$st.meas]"
            set why [xc_netline [file join $rl post-$st.meas] $net]
            result post_meas_netlist_$st [expr {$why eq ""}] $why
        }
        set why [xc_netline [file join $mdir pvt-pre.meas] $dutnet]
        result post_meas_netlist_pre [expr {$why eq ""}] $why

        # the cross-check on the same netlist: agrees, and records the netlist
        set pm [file join $rl post-pex.meas]
        set r [sh {} $tcl $xc sqrt_cell -out $pd -form short -stage pex -dut $pex $pm]
        want xcheck_post_same $r 0 {all 6 agree}
        set sha [xc_sha $pex]
        result xcheck_post_files [expr {[file exists [file join $pd xcheck-pex.txt]] && [file exists [file join $pd xcheck-pex.meas]]
            && [regexp {stage pex: the extracted netlist sqrt_cell\.pex\.spice} [mr::slurp [file join $pd xcheck-pex.txt]]]
            && [string first "\nnetlist: $pex sha256 $sha\n" [mr::slurp [file join $pd xcheck-pex.txt]]] >= 0
            && [string first "\nnetlist $pex $sha\n" [mr::slurp [file join $pd xcheck-pex.meas]]] >= 0}] "xcheck-pex.txt/.meas in $pd do not name the netlist and its sha256"

        # another pex netlist: MA (the two units 'ix1 ix1') at double width, with its record
        set wd [file join $pd Wide]
        file mkdir $wd
        set wide [file join $wd sqrt_cell.pex.spice]
        set nw [regsub -all -line {^(X\S+ ix1 ix1 .* w=)5( l=20)$} $orig {\110\2} nwt]
        xc_bytes $wide $nwt
        set wsha [xc_sha $wide]
        mr::spit [file join $wd extract_pex.result] [string map [list $pex $wide $sha $wsha] [mr::slurp [file join $lay extract_pex.result]]]
        set wm [file join $wd post-pex.meas]
        mr::spit $wm [string map [list "\nnetlist $pex $sha\n" "\nnetlist $wide $wsha\n"] [mr::slurp $pm]]
        set r [sh {} $tcl $xc sqrt_cell -out [file join $wd X] -form short -stage pex -dut $wide $wm]
        result xcheck_post_netlist_used [expr {$nw == 2 && [lindex $r 0] == 1 && [regexp {DISAGREE} [lindex $r 1]]}] "(exit [lindex $r 0], $nw units widened) MA at W=10 in the netlist given: [string range [lindex $r 1] 0 400]"
        want xcheck_post_other_bytes [sh {} $tcl $xc sqrt_cell -out [file join $wd Y] -form short -stage pex -dut $wide $pm] 2 {post-pex\.meas:\d+: figures of the netlist}
        want xcheck_post_no_netlist [sh {} $tcl $xc sqrt_cell -out [file join $pd Missing] -form short -stage pex -dut [file join $pd nosuch.spice] $pm] 2 {no such file}
        want xcheck_post_stage_mismatch [sh {} $tcl $xc sqrt_cell -out [file join $pd Mismatch] -form short -stage rcx -dut $rcx $pm] 2 {stage 'pex': this cross-check recomputes the figures of stage rcx}
        want xcheck_post_no_dut [sh {} $tcl $xc sqrt_cell -out [file join $pd NoDut] -form short -stage pex $pm] 2 {-dut NETLIST goes with}
    } else {
        result xcheck_post_same 0 "no extracted netlists in $lay or no netlist of the cell in [file dirname $dutnet]"
    }

    if {$have_real} {
        # ---- the fixture, unchanged: must agree (so a planted change is what a miss is due to) ----
        set base [sh {} $tcl $xc sqrt_cell -out [file join $xdir Fixture] -reuse $real \
            [file join $fx pvt-pre.meas] [file join $fx cmp-pre.meas] [file join $fx mc-pre.meas]]
        want xcheck_fixture $base 0 {all \d+ agree}
        set F [dict merge [xc_figs [file join $fx pvt-pre.meas]] [xc_figs [file join $fx cmp-pre.meas]] [xc_figs [file join $fx mc-pre.meas]]]
        set MIN [xc_figs [file join $fx minima.meas]]
        set EDGE [xc_figs [file join $fx edges.meas]]
        set FC [xc_cmp [file join $xdir Fixture]]

        # ---- planted errors: each must be caught, by the row of that figure ----
        set planted {
            sqrt.err tt/27/3.3 sqrt.err ss/-40/2.7 sqrt.err ff/125/3.6
            sqrt.err_cmp tt/27/3.3 sqrt.err_cmp ss/-40/2.7 sqrt.err_cmp ff/125/3.6
            sqrt.err_mc3s tt_mm/27/3.3 sqrt.mc_mean tt_mm/27/3.3 sqrt.mc_sigma tt_mm/27/3.3
            sqrt.mc_ratio tt_mm/27/3.3 sqrt.err_mc3s.n tt_mm/27/3.3
        }
        set n 0
        foreach {fig cond} $planted {
            set v [dict get $F [list $fig $cond]]
            set kinds [list x2 [expr {2.0 * $v}] x0.5 [expr {0.5 * $v}] neg [expr {-$v}]]
            if {[dict exists $MIN [list $fig $cond]]} { lappend kinds min [dict get $MIN [list $fig $cond]] }
            if {[dict exists $EDGE [list $fig $cond]]} { lappend kinds edge [dict get $EDGE [list $fig $cond]] }
            foreach {kind nv} $kinds {
                set name xcheck_plant_$fig@${cond}_$kind
                set d [file join $xdir Plant[incr n]]
                set r [sh {} $tcl $xc sqrt_cell -out $d -reuse $real {*}[xc_variant $fx $d [dict create [list $fig $cond] $nv]]]
                set C [xc_cmp $d]
                set who [lsort -unique [lmap {k v} $C {expr {[lindex $v 4] eq "disagree" ? "[lindex $k 0]@[lindex $k 1]" : [continue]}}]]
                result $name [expr {[lindex $r 0] == 1 && $who eq [list $fig@$cond]}] \
                    "(exit [lindex $r 0], wanted 1; disagreeing: $who; planted $v -> $nv)"
            }
        }

        # the sample count is the paired check's precondition: another count cannot be judged
        set v [dict get $F {sqrt.mc_samples tt_mm/27/3.3}]
        set d [file join $xdir PlantSamples]
        want xcheck_plant_sqrt.mc_samples@tt_mm/27/3.3_x2 [sh {} $tcl $xc sqrt_cell -out $d -reuse $real \
            {*}[xc_variant $fx $d [dict create {sqrt.mc_samples tt_mm/27/3.3} [expr {2 * $v}]]]] 4 {draws}

        # ---- the tolerance edges ----
        dict for {k v} $FC {
            lassign $k fig cond path
            lassign $v mv cv diff tol
            if {$fig eq "sqrt.mc_samples"} continue
            foreach {kind f code} {past 1.05 1 inside 0.95 0} {
                # an exact row (a count): one more is past, the value itself inside
                set nv [expr {$tol == 0 ? $cv + $code : $cv + $f * $tol}]
                set d [file join $xdir Edge[incr n]]
                set r [sh {} $tcl $xc sqrt_cell -out $d -reuse $real {*}[xc_variant $fx $d [dict create [list $fig $cond] $nv]]]
                set row [dict get [xc_cmp $d] [list $fig $cond $path]]
                set rowv [lindex $row 4]
                set wantv [expr {$code ? "disagree" : "agree"}]
                if {$path eq "stat"} {
                    # the paired row of the same figure is tighter: only this row's verdict is asked
                    result xcheck_edge_$fig@${cond}_${path}_$kind [expr {$rowv eq $wantv}] \
                        "(row $row, wanted $wantv at $f tolerances)"
                } else {
                    result xcheck_edge_$fig@${cond}_${path}_$kind [expr {[lindex $r 0] == $code && $rowv eq $wantv}] \
                        "(exit [lindex $r 0], wanted $code; row $row)"
                }
            }
        }

        # ---- the stat tolerance is 3 standard errors of the difference ----
        set s [xc_checkval $real stat sqrt.mc_sigma tt_mm/27/3.3]
        set nc [xc_checkval $real stat sqrt.mc_samples tt_mm/27/3.3]
        set nm [dict get $F [list sqrt.mc_samples tt_mm/27/3.3]]
        # squared standard error of each estimate over sigma^2, N samples
        proc xc_se2 {fig n} {
            switch -- $fig {
                sqrt.err_mc3s { return [expr {1.0 / $n + 9.0 / (2.0 * ($n - 1))}] }
                sqrt.mc_mean  { return [expr {1.0 / $n}] }
                sqrt.mc_sigma { return [expr {1.0 / (2.0 * ($n - 1))}] }
            }
        }
        set okt [expr {$s ne "" && $nc ne ""}]; set msg "sigma $s, N main $nm, N check $nc: "
        foreach fig {sqrt.err_mc3s sqrt.mc_mean sqrt.mc_sigma} {
            if {!$okt} break
            set want [expr {3.0 * $s * sqrt([xc_se2 $fig $nm] + [xc_se2 $fig $nc])}]
            set got [lindex [dict get $FC [list $fig tt_mm/27/3.3 stat]] 3]
            if {abs($got - $want) > 1e-9 * $want} { set okt 0 }
            append msg "$fig tol $got (3 SE: $want) "
        }
        result xcheck_stat_tol $okt $msg

        # ---- a real fault: a main run without the kit's spinit ----
        set d [file join $xdir NoSpinit]
        set r [sh {} $tcl $xc sqrt_cell -out $d -reuse $real [file join $fx pvt-pre.nospinit.meas] [file join $fx cmp-pre.meas] [file join $fx mc-pre.meas]]
        set who [lmap {k v} [xc_cmp $d] {expr {[lindex $v 4] eq "disagree" ? "[lindex $k 0]@[lindex $k 1]" : [continue]}}]
        result xcheck_nospinit [expr {[lindex $r 0] == 1 && "sqrt.err@ff/125/3.6" in $who}] "(exit [lindex $r 0], disagreeing: $who)"

        # ---- not judged (4) ----
        set d [file join $xdir Missing1]
        want xcheck_missing_err [sh {} $tcl $xc sqrt_cell -out $d -reuse $real {*}[xc_variant $fx $d [dict create {sqrt.err ss/-40/2.7} DROP]]] 4 {sqrt.err at ss/-40/2.7}
        set d [file join $xdir Missing2]
        want xcheck_missing_sigma [sh {} $tcl $xc sqrt_cell -out $d -reuse $real {*}[xc_variant $fx $d [dict create {sqrt.mc_sigma tt_mm/27/3.3} DROP]]] 4 {sqrt.mc_sigma at tt_mm}
        want xcheck_missing_mcfile [sh {} $tcl $xc sqrt_cell -out [file join $xdir Missing3] -reuse $real [file join $fx pvt-pre.meas]] 4 {absent}
        set d [file join $xdir Empty]
        file mkdir $d
        mr::spit [file join $d mc-pre.meas] ""
        want xcheck_empty [sh {} $tcl $xc sqrt_cell -out $d -reuse $real [file join $fx pvt-pre.meas] [file join $d mc-pre.meas]] 4 {empty}
        want xcheck_nofile [sh {} $tcl $xc sqrt_cell -out [file join $xdir NoFile] -reuse $real [file join $fx pvt-pre.meas] [file join $xdir nosuch.meas]] 4 {no such}
        want xcheck_form [sh {} $tcl $xc sqrt_cell -out [file join $xdir Form] -form long -reuse $real [file join $fx pvt-pre.meas] [file join $fx cmp-pre.meas] [file join $fx mc-pre.meas]] 4 {samples}
        want xcheck_reuse_none [sh {} $tcl $xc sqrt_cell -out [file join $xdir ReuseNone] -reuse [file join $xdir nosuch] [file join $fx pvt-pre.meas] [file join $fx cmp-pre.meas] [file join $fx mc-pre.meas]] 4 {reuse}

        # ---- bad input (2), nokit (3) ----
        set d [file join $xdir BadLine]
        set files [xc_variant $fx $d [dict create {sqrt.err tt/27/3.3} abc]]
        want xcheck_badline [sh {} $tcl $xc sqrt_cell -out $d -reuse $real {*}$files] 2 {pvt-pre.meas:\d+: sqrt.err}
        want xcheck_nokit [sh {MR_KIT nosuchkit} $tcl $xc sqrt_cell -out [file join $xdir NoKit] [file join $fx pvt-pre.meas] [file join $fx mc-pre.meas]] 3 {nokit}
    }

    # ---- a bench run that fails or writes bad data: not judged (fake ngspice first on PATH) ----
    foreach {kind body} {
        nodata  {exit 0}
        nan     {printf ' 1.25e-06 nan\n' > xcheck.data; exit 0}
        short   {printf ' 1.25e-06 2.8e-06\n' > xcheck.data; exit 0}
        crash   {exit 139}
    } {
        set bin [file join $xdir FakeNg.$kind]
        file mkdir $bin
        mr::spit [file join $bin ngspice] "#!/bin/sh\n$body\n"
        file attributes [file join $bin ngspice] -permissions 0755
        want xcheck_run_$kind [sh [list PATH $bin:$env(PATH)] $tcl $xc sqrt_cell -out [file join $xdir Run.$kind] \
            [file join $fx pvt-pre.meas] [file join $fx cmp-pre.meas] [file join $fx mc-pre.meas]] 4 {not judged}
    }
}
if {[selected xcheck] && [file exists [file join $root blocks sqrt_cell block.tcl]]} { xc_tests }
