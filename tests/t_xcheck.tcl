# t_xcheck.tcl -- the independent cross-check (flow/crosscheck.tcl) of sqrt_cell's figures. Sourced
# by tests/run.tcl; everything is written under $out/xcheck.Work (capitals and a dot on purpose).
#
#   xcheck_main_bench     the main bench (flow/bench.tcl pvt, cmp and mc, short form) in the run folder
#   xcheck_real           crosscheck.tcl on those real figures: exit 0, every row agrees, every
#                         condition (typical and both extreme corners) and path (sweep, paired,
#                         stat) judged, sqrt.idd and the pin voltages at the V(iz) of each main run
#                         (COND@1.5 from pvt, COND@1.4,2.4 from cmp); its recomputed figures are
#                         reused by all the cases below
#   xcheck_real_ends      where the check found each maximum and minimum (sqrt.idd, sqrt.vix*):
#                         at an end of the Ix1 range and at an Ix2 of the outer list, points of the
#                         main's grid too (the reason its grid needs no allowance there)
#   xcheck_real_ratio     the Monte Carlo's ratio is SWEPT/OUTER (Ix1/Ix2) of its worst point
#   xcheck_fixture        the committed fixture (tests/cases/xcheck/{pvt,cmp,mc}-pre.meas): exit 0
#   xcheck_plant_FIG@COND_{x2,x0.5,neg,min,max,edge}  one figure of the fixture (in the .meas of
#                         the row's run) times 2, times 0.5, its sign swapped, the other extreme
#                         over the main's grid (minima.meas: the grid minimum of a maximum or a
#                         worst, 'min'; the grid maximum of a minimum, 'max') or the value at the
#                         other end of the Ix1 range (edges.meas: a swapped edge) reported instead:
#                         exit 1, and that row alone disagrees. Every figure of xcheck(tol) at the
#                         three conditions (sqrt.idd and the pin voltages in both the pvt and the
#                         cmp file), the Monte Carlo's at tt_mm (sqrt.err_mc3s.n without min/edge).
#                         A worst error whose sign is swapped where the check finds errors of BOTH
#                         signs within the tolerance of the worst magnitude (sqrt.err_cmp: -0.97 and
#                         +0.97 % at tt/27/3.3) is no error: xcheck_tie_FIG@COND_neg wants it to
#                         agree, and the other sign's extreme to be there
#   xcheck_plant_runmix_FIG@COND  the cmp file carrying the pvt run's sqrt.vix*_hi (V(iz) 1.5 V
#                         instead of 1.4/2.4 V, 0.2-0.4 mV apart): exit 1 (each run is judged at its
#                         own V(iz))
#   xcheck_plant_sqrt.mc_samples@..._x2  the sample count doubled: exit 4 (the paired draws
#                         cannot be matched)
#   xcheck_edge_FIG@COND_PATH_{past,inside}  the figure set 1.05 / 0.95 tolerances from the check
#                         value: exit 1 / exit 0 (sweep and paired rows; an exact row: one more /
#                         the value); the stat rows: the row's own verdict flips at its tolerance
#   xcheck_stat_tol       the stat tolerance is 3 SE of the difference, recomputed here from N and
#                         the check's sigma
#   xcheck_nospinit       a real faulty main run (ngspice without the kit's spinit): exit 1, caught
#                         at ff/125/3.6 (the pin voltages 0.2-0.4 mV off) and nowhere else
#   post_bench_*, xcheck_post_*  after layout (a layout and its pex and rcx extractions made here):
#                         the schematic's netlist handed to bench.tcl -stage pex / rcx and to the
#                         cross-check, the pex netlist with one byte changed after extraction, a
#                         pex netlist as rcx, -dut with -stage pre: refused (exit 2) before any
#                         run; the real netlists accepted, the .meas (post and pre) naming the
#                         netlist simulated with its sha256; the cross-check on them agrees (21
#                         rows: sqrt.err, sqrt.err_cmp, sqrt.idd and the pin voltages at the three
#                         conditions, the latter at V(iz) 1.4, 1.5, 2.4 V, the post run's) and
#                         records the netlist; another netlist (MA at double width) disagrees
#   xcheck_missing_*, xcheck_empty, xcheck_nofile, xcheck_form, xcheck_reuse_none, xcheck_norun,
#   xcheck_run_*: exit 4 (xcheck_norun: a .meas whose first line names no run: its sqrt.idd and
#                         pin voltages cannot be put to a V(iz); xcheck_run_*: a fake ngspice
#                         writing no data, NaN, a short row, a wrong outer value, the outer values
#                         out of order, a row missing, a token not a number, or crashing)
#   xcheck_badline, xcheck_twice  a malformed figure line; one figure of one run given twice
#                         with two values: exit 2 naming file and line
#   xcheck_nokit          MR_KIT=nosuchkit: exit 3
# everything runs inside a proc: run.tcl's globals (t0, opt, ...) stay untouched
proc xc_tests {} {
    global root tcl out env
    puts "== independent cross-check (sqrt_cell)"
    set xdir [fresh [file join $out xcheck.Work]]
    set xc [file join $root flow crosscheck.tcl]
    set fx [file join $root tests cases xcheck]
    # the main's three files; the V(iz) values of the two corner runs (the conditions
    # COND@VALUES the cross-check gives their sqrt.idd and pin voltages)
    set files {pvt-pre.meas cmp-pre.meas mc-pre.meas}
    set runviz {pvt-pre.meas 1.5 cmp-pre.meas 1.4,2.4}
    set conds {tt/27/3.3 ss/-40/2.7 ff/125/3.6}
    set mcc tt_mm/27/3.3
    set runbound {sqrt.idd sqrt.vix1_lo sqrt.vix1_hi sqrt.vix2_lo sqrt.vix2_hi}

    # xc_figs FILE -> dict {FILE FIG COND} -> value: the fig lines of a .meas (FILE its tail), or
    # of minima.meas / edges.meas, whose 'file NAME' lines say which .meas the next lines plant in
    proc xc_figs {file} {
        set d [dict create]
        set cur [file tail $file]
        foreach l [split [mr::slurp $file] \n] {
            if {[lindex $l 0] eq "file" && [llength $l] == 2} { set cur [lindex $l 1] }
            if {[lindex $l 0] eq "fig" && [llength $l] == 4} { dict set d [list $cur [lindex $l 1] [lindex $l 2]] [lindex $l 3] }
        }
        return $d
    }
    # xc_variant FX DIR EDITS -- copies of the fixture's three .meas files (folder FX) in DIR with
    # the figures of EDITS ({FILE FIG COND} -> new value, or DROP) replaced; returns the paths
    proc xc_variant {fx dir edits} {
        file mkdir $dir
        set outs {}
        foreach f {pvt-pre.meas cmp-pre.meas mc-pre.meas} {
            set lines {}
            foreach l [split [string trimright [mr::slurp [file join $fx $f]] \n] \n] {
                if {[lindex $l 0] eq "fig" && [dict exists $edits [list $f [lindex $l 1] [lindex $l 2]]]} {
                    set v [dict get $edits [list $f [lindex $l 1] [lindex $l 2]]]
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
    proc xc_cmp {dir {name xcheck.meas}} {
        set d [dict create]
        set f [file join $dir $name]
        if {![file exists $f]} { return $d }
        foreach l [split [mr::slurp $f] \n] {
            if {[lindex $l 0] eq "cmp" && [llength $l] == 9} { dict set d [lrange $l 1 3] [lrange $l 4 8] }
        }
        return $d
    }
    # xc_lines DIR KIND -> dict {PATH FIG COND} -> the rest, of DIR/xcheck.meas's KIND lines (check, at)
    proc xc_lines {dir kind} {
        set d [dict create]
        foreach l [split [mr::slurp [file join $dir xcheck.meas]] \n] {
            if {[lindex $l 0] eq $kind} { dict set d [lrange $l 1 3] [lrange $l 4 end] }
        }
        return $d
    }
    proc xc_checkval {dir path fig cond} {
        set d [xc_lines $dir check]
        if {[dict exists $d [list $path $fig $cond]]} { return [dict get $d [list $path $fig $cond]] }
        return ""
    }
    # xc_who DIR -> the disagreeing rows FIG@COND
    proc xc_who {dir} {
        return [lsort -unique [lmap {k v} [xc_cmp $dir] {expr {[lindex $v 4] eq "disagree" ? "[lindex $k 0]@[lindex $k 1]" : [continue]}}]]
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
        set r [sh {} $tcl $xc sqrt_cell -out $real -form short {*}[lmap f $files {file join $mdir $f}]]
        puts "   crosscheck (short form, MR_JOBS=[mr::jobs]): [expr {([clock milliseconds] - $xt0) / 1000.0}] s"
        set C [xc_cmp $real]
        set seen {}
        dict for {k v} $C { lappend seen [lindex $k 0]@[lindex $k 1]/[lindex $k 2] }
        set need {}
        foreach c $conds {
            lappend need sqrt.err@$c/sweep sqrt.err_cmp@$c/sweep
            foreach f $runbound { lappend need $f@$c@1.5/sweep $f@$c@1.4,2.4/sweep }
        }
        foreach f {sqrt.err_mc3s sqrt.mc_mean sqrt.mc_sigma sqrt.mc_ratio sqrt.err_mc3s.n} { lappend need $f@$mcc/paired }
        foreach f {sqrt.err_mc3s sqrt.mc_mean sqrt.mc_sigma} { lappend need $f@$mcc/stat }
        set lack [lmap n $need {expr {$n in $seen ? [continue] : $n}}]
        set bad [dict keys [dict filter $C script {k v} {expr {[lindex $v 4] ne "agree"}}]]
        want xcheck_real $r 0 {all \d+ agree}
        result xcheck_real_coverage [expr {[llength $lack] == 0 && [llength $bad] == 0 && [dict size $C] == [llength $need]}] \
            "rows [dict size $C] (want [llength $need]), not judged: $lack, disagreeing: $bad"
    } else {
        result xcheck_real 0 "no main figures"
    }
    set have_real [file exists [file join $real xcheck.meas]]
    if {$have_real} {
        # the maxima and minima: at an end of Ix1 (0.39 or 3.61 uA) and an Ix2 of the outer
        # list, points of the main's grid too
        set AT [xc_lines $real at]
        set bad {}
        set n 0
        dict for {k v} $AT {
            lassign $k path fig cond
            if {$fig ni $runbound} continue
            incr n
            lassign $v x o
            set end [expr {abs($x - 0.39e-6) < 1e-12 || abs($x - 3.61e-6) < 1e-12}]
            set inl [expr {[lsearch -exact -real {1.48e-6 2e-6 2.69e-6} $o] >= 0}]
            if {!$end || !$inl} { lappend bad "$fig $cond at Ix1 $x Ix2 $o" }
        }
        result xcheck_real_ends [expr {$n == 5 * 3 * 3 && ![llength $bad]}] "($n points) not at a grid end: $bad"
        # the Monte Carlo's ratio: Ix1/Ix2 of its worst point
        set ok 0
        set rat [xc_checkval $real paired sqrt.mc_ratio $mcc]
        if {[dict exists $AT [list paired sqrt.mc_ratio $mcc]] && $rat ne ""} {
            lassign [dict get $AT [list paired sqrt.mc_ratio $mcc]] x o
            set ok [expr {abs($rat - $x / $o) < 1e-12 * $rat}]
        }
        result xcheck_real_ratio $ok "ratio $rat at [expr {[dict exists $AT [list paired sqrt.mc_ratio $mcc]] ? [dict get $AT [list paired sqrt.mc_ratio $mcc]] : {?}}]"
    }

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
        want xcheck_post_same $r 0 {all 21 agree}
        # every row of the post run's figures, sqrt.idd and the pin voltages at its three V(iz)
        set pc [xc_cmp $pd xcheck-pex.meas]
        set need {}
        foreach c $conds {
            lappend need [list sqrt.err $c sweep] [list sqrt.err_cmp $c sweep]
            foreach f $runbound { lappend need [list $f $c@1.4,1.5,2.4 sweep] }
        }
        set lack [lmap k $need {expr {[dict exists $pc $k] ? [continue] : $k}}]
        result xcheck_post_coverage [expr {[dict size $pc] == 21 && ![llength $lack]}] "rows [dict size $pc], lacking: $lack"
        set sha [xc_sha $pex]
        result xcheck_post_files [expr {[file exists [file join $pd xcheck-pex.txt]] && [file exists [file join $pd xcheck-pex.meas]]
            && [regexp {stage pex: the extracted netlist sqrt_cell\.pex\.spice} [mr::slurp [file join $pd xcheck-pex.txt]]]
            && [string first "\nnetlist: $pex sha256 $sha\n" [mr::slurp [file join $pd xcheck-pex.txt]]] >= 0
            && [string first "\nnetlist $pex $sha\n" [mr::slurp [file join $pd xcheck-pex.meas]]] >= 0}] "xcheck-pex.txt/.meas in $pd do not name the netlist and its sha256"

        # another pex netlist: MA (its units, drain and gate on ix1: 'ix1 ix1') at double width,
        # with its record
        set wd [file join $pd Wide]
        file mkdir $wd
        set wide [file join $wd sqrt_cell.pex.spice]
        set nw 0
        set nwl {}
        foreach l [split $orig \n] {
            if {[regexp {^(X\S+ ix1 ix1 .* w=)([0-9.]+)( l=\S+)$} $l -> a w b]} { set l $a[expr {2 * $w}]$b; incr nw }
            lappend nwl $l
        }
        xc_bytes $wide [join $nwl \n]
        set wsha [xc_sha $wide]
        mr::spit [file join $wd extract_pex.result] [string map [list $pex $wide $sha $wsha] [mr::slurp [file join $lay extract_pex.result]]]
        set wm [file join $wd post-pex.meas]
        mr::spit $wm [string map [list "\nnetlist $pex $sha\n" "\nnetlist $wide $wsha\n"] [mr::slurp $pm]]
        set r [sh {} $tcl $xc sqrt_cell -out [file join $wd X] -form short -stage pex -dut $wide $wm]
        result xcheck_post_netlist_used [expr {$nw >= 1 && [lindex $r 0] == 1 && [regexp {DISAGREE} [lindex $r 1]]}] "(exit [lindex $r 0], $nw units widened) MA at double width in the netlist given: [string range [lindex $r 1] 0 400]"
        want xcheck_post_other_bytes [sh {} $tcl $xc sqrt_cell -out [file join $wd Y] -form short -stage pex -dut $wide $pm] 2 {post-pex\.meas:\d+: figures of the netlist}
        want xcheck_post_no_netlist [sh {} $tcl $xc sqrt_cell -out [file join $pd Missing] -form short -stage pex -dut [file join $pd nosuch.spice] $pm] 2 {no such file}
        want xcheck_post_stage_mismatch [sh {} $tcl $xc sqrt_cell -out [file join $pd Mismatch] -form short -stage rcx -dut $rcx $pm] 2 {stage 'pex': this cross-check recomputes the figures of stage rcx}
        want xcheck_post_no_dut [sh {} $tcl $xc sqrt_cell -out [file join $pd NoDut] -form short -stage pex $pm] 2 {-dut NETLIST goes with}
    } else {
        result xcheck_post_same 0 "no extracted netlists in $lay or no netlist of the cell in [file dirname $dutnet]"
    }


    if {$have_real} {
        # ---- the fixture, unchanged: must agree (so a planted change is what a miss is due to) ----
        set base [sh {} $tcl $xc sqrt_cell -out [file join $xdir Fixture] -reuse $real {*}[lmap f $files {file join $fx $f}]]
        want xcheck_fixture $base 0 {all \d+ agree}
        set F [dict create]
        foreach f $files { set F [dict merge $F [xc_figs [file join $fx $f]]] }
        set MIN [xc_figs [file join $fx minima.meas]]
        set EDGE [xc_figs [file join $fx edges.meas]]
        set FC [xc_cmp [file join $xdir Fixture]]
        set CHK [xc_lines $real check]
        # the tolerances as the report states them: FIG PATH -> {abs A rel R} or {k K}
        set TOL [dict create]
        foreach l [split [mr::slurp [file join $real xcheck.txt]] \n] {
            if {[regexp {^  (\S+) (sweep|paired|stat) ([^:]+): } $l -> tf tp tpar]} { dict set TOL $tf $tp $tpar }
        }
        set n 0

        # ---- planted errors: each must be caught, by the row of that figure ----
        # {FILE FIG COND ROWCOND}: the figure as the fixture file has it, the row that judges it
        set planted {}
        foreach c $conds {
            lappend planted [list pvt-pre.meas sqrt.err $c $c] [list cmp-pre.meas sqrt.err_cmp $c $c]
            foreach f $runbound {
                foreach {file vz} $runviz { lappend planted [list $file $f $c $c@$vz] }
            }
        }
        foreach f {sqrt.err_mc3s sqrt.mc_mean sqrt.mc_sigma sqrt.mc_ratio sqrt.err_mc3s.n} { lappend planted [list mc-pre.meas $f $mcc $mcc] }
        foreach p $planted {
            lassign $p file fig cond rc
            set v [dict get $F [list $file $fig $cond]]
            set kinds [list x2 [expr {2.0 * $v}] x0.5 [expr {0.5 * $v}] neg [expr {-$v}]]
            # the other extreme: the grid's minimum of a worst or a maximum, its maximum of a minimum
            set opp [expr {[string match *_lo $fig] ? "max" : "min"}]
            if {[dict exists $MIN [list $file $fig $cond]]} { lappend kinds $opp [dict get $MIN [list $file $fig $cond]] }
            if {[dict exists $EDGE [list $file $fig $cond]]} { lappend kinds edge [dict get $EDGE [list $file $fig $cond]] }
            foreach {kind nv} $kinds {
                set name xcheck_plant_$fig@${rc}_$kind
                set d [file join $xdir Plant[incr n]]
                set r [sh {} $tcl $xc sqrt_cell -out $d -reuse $real {*}[xc_variant $fx $d [dict create [list $file $fig $cond] $nv]]]
                set who [xc_who $d]
                # a worst error whose sign is swapped where the check has errors of both signs
                # within the tolerance of the worst magnitude: either sign is a worst point
                if {$kind eq "neg" && $fig in {sqrt.err sqrt.err_cmp}} {
                    set hi [dict get $CHK [list sweep $fig:hi $rc]]
                    set lo [dict get $CHK [list sweep $fig:lo $rc]]
                    set w [expr {max(abs($hi), abs($lo))}]
                    set tw [expr {[dict get $TOL $fig sweep abs] + [dict get $TOL $fig sweep rel] * $w}]
                    if {min(abs($hi), abs($lo)) >= $w - $tw} {
                        result xcheck_tie_$fig@${rc}_neg [expr {[lindex $r 0] == 0 && ![llength $who]}] \
                            "(exit [lindex $r 0], wanted 0: errors $lo and +$hi % both within the tolerance of the worst; disagreeing: $who; planted $v -> $nv)"
                        continue
                    }
                }
                result $name [expr {[lindex $r 0] == 1 && $who eq [list $fig@$rc]}] \
                    "(exit [lindex $r 0], wanted 1; disagreeing: $who; planted $v -> $nv)"
            }
        }
        # the cmp file carrying the pvt run's value of a pin's highest voltage (V(iz) 1.5 V, not
        # 1.4 and 2.4 V): each run is judged at its own V(iz)
        foreach c $conds {
            foreach fig {sqrt.vix1_hi sqrt.vix2_hi} {
                set d [file join $xdir Plant[incr n]]
                set v [dict get $F [list cmp-pre.meas $fig $c]]
                set nv [dict get $F [list pvt-pre.meas $fig $c]]
                set r [sh {} $tcl $xc sqrt_cell -out $d -reuse $real {*}[xc_variant $fx $d [dict create [list cmp-pre.meas $fig $c] $nv]]]
                set who [xc_who $d]
                result xcheck_plant_runmix_$fig@$c [expr {[lindex $r 0] == 1 && $who eq [list $fig@$c@1.4,2.4]}] \
                    "(exit [lindex $r 0], wanted 1; disagreeing: $who; planted $v -> $nv)"
            }
        }

        # the sample count is the paired check's precondition: another count cannot be judged
        set v [dict get $F [list mc-pre.meas sqrt.mc_samples $mcc]]
        set d [file join $xdir PlantSamples]
        want xcheck_plant_sqrt.mc_samples@${mcc}_x2 [sh {} $tcl $xc sqrt_cell -out $d -reuse $real \
            {*}[xc_variant $fx $d [dict create [list mc-pre.meas sqrt.mc_samples $mcc] [expr {2 * $v}]]]] 4 {draws}

        # ---- the tolerance edges ----
        dict for {k v} $FC {
            lassign $k fig cond path
            lassign $v mv cv diff tol
            # the file of the row: its run's V(iz) (COND@VALUES), else where the figure is
            if {[regexp {^([^@]+)@(.+)$} $cond -> base vz]} {
                set file [lindex [lmap {f z} $runviz {expr {$z eq $vz ? $f : [continue]}}] 0]
            } else {
                set base $cond
                set file [lindex [lmap f $files {expr {[dict exists $F [list $f $fig $cond]] ? $f : [continue]}}] 0]
            }
            foreach {kind f code} {past 1.05 1 inside 0.95 0} {
                # an exact row (a count): one more is past, the value itself inside
                set nv [expr {$tol == 0 ? $cv + $code : $cv + $f * $tol}]
                set d [file join $xdir Edge[incr n]]
                set r [sh {} $tcl $xc sqrt_cell -out $d -reuse $real {*}[xc_variant $fx $d [dict create [list $file $fig $base] $nv]]]
                set C2 [xc_cmp $d]
                set row [expr {[dict exists $C2 [list $fig $cond $path]] ? [dict get $C2 [list $fig $cond $path]] : {}}]
                set rowv [lindex $row 4]
                set wantv [expr {$code ? "disagree" : "agree"}]
                if {$path eq "stat"} {
                    # the paired row of the same figure is tighter: only this row's verdict is asked
                    result xcheck_edge_$fig@${cond}_${path}_$kind [expr {$rowv eq $wantv}] \
                        "(row $row, wanted $wantv at $f tolerances)"
                } else {
                    result xcheck_edge_$fig@${cond}_${path}_$kind [expr {[lindex $r 0] == $code && $rowv eq $wantv}] \
                        "(exit [lindex $r 0], wanted $code; row $row; file $file)"
                }
            }
        }

        # ---- the stat tolerance is 3 standard errors of the difference ----
        set s [xc_checkval $real stat sqrt.mc_sigma $mcc]
        set nc [xc_checkval $real stat sqrt.mc_samples $mcc]
        set nm [dict get $F [list mc-pre.meas sqrt.mc_samples $mcc]]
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
            set got [lindex [dict get $FC [list $fig $mcc stat]] 3]
            if {abs($got - $want) > 1e-9 * $want} { set okt 0 }
            append msg "$fig tol $got (3 SE: $want) "
        }
        result xcheck_stat_tol $okt $msg

        # ---- a real fault: a main run without the kit's spinit ----
        set d [file join $xdir NoSpinit]
        set r [sh {} $tcl $xc sqrt_cell -out $d -reuse $real [file join $fx pvt-pre.nospinit.meas] [file join $fx cmp-pre.meas] [file join $fx mc-pre.meas]]
        set who [xc_who $d]
        set elsewhere [lmap w $who {expr {[string match *@ff/125/3.6* $w] ? [continue] : $w}}]
        result xcheck_nospinit [expr {[lindex $r 0] == 1 && "sqrt.vix1_hi@ff/125/3.6@1.5" in $who && ![llength $elsewhere]}] "(exit [lindex $r 0], disagreeing: $who)"

        # ---- not judged (4) ----
        set d [file join $xdir Missing1]
        want xcheck_missing_err [sh {} $tcl $xc sqrt_cell -out $d -reuse $real {*}[xc_variant $fx $d [dict create {pvt-pre.meas sqrt.err ss/-40/2.7} DROP]]] 4 {sqrt.err at ss/-40/2.7}
        set d [file join $xdir Missing2]
        want xcheck_missing_sigma [sh {} $tcl $xc sqrt_cell -out $d -reuse $real {*}[xc_variant $fx $d [dict create [list mc-pre.meas sqrt.mc_sigma $mcc] DROP]]] 4 {sqrt.mc_sigma at tt_mm}
        # sqrt.idd at a condition from neither run: not judged; from one of the two: judged there
        set d [file join $xdir Missing4]
        want xcheck_missing_idd [sh {} $tcl $xc sqrt_cell -out $d -reuse $real {*}[xc_variant $fx $d [dict create {pvt-pre.meas sqrt.idd ss/-40/2.7} DROP {cmp-pre.meas sqrt.idd ss/-40/2.7} DROP]]] 4 {sqrt.idd at ss/-40/2.7 \(from any run\)}
        set d [file join $xdir Missing5]
        set r [sh {} $tcl $xc sqrt_cell -out $d -reuse $real {*}[xc_variant $fx $d [dict create {cmp-pre.meas sqrt.idd ss/-40/2.7} DROP]]]
        result xcheck_missing_idd_one_run [expr {[lindex $r 0] == 0 && [dict exists [xc_cmp $d] {sqrt.idd ss/-40/2.7@1.5 sweep}] && ![dict exists [xc_cmp $d] {sqrt.idd ss/-40/2.7@1.4,2.4 sweep}]}] "(exit [lindex $r 0])"
        want xcheck_missing_mcfile [sh {} $tcl $xc sqrt_cell -out [file join $xdir Missing3] -reuse $real [file join $fx pvt-pre.meas]] 4 {absent}
        set d [file join $xdir Empty]
        file mkdir $d
        mr::spit [file join $d mc-pre.meas] ""
        want xcheck_empty [sh {} $tcl $xc sqrt_cell -out $d -reuse $real [file join $fx pvt-pre.meas] [file join $d mc-pre.meas]] 4 {empty}
        want xcheck_nofile [sh {} $tcl $xc sqrt_cell -out [file join $xdir NoFile] -reuse $real [file join $fx pvt-pre.meas] [file join $xdir nosuch.meas]] 4 {no such}
        want xcheck_form [sh {} $tcl $xc sqrt_cell -out [file join $xdir Form] -form long -reuse $real {*}[lmap f $files {file join $fx $f}]] 4 {samples}
        want xcheck_reuse_none [sh {} $tcl $xc sqrt_cell -out [file join $xdir ReuseNone] -reuse [file join $xdir nosuch] {*}[lmap f $files {file join $fx $f}]] 4 {reuse}
        # a .meas whose first line names no run (or a run block.tcl does not have): its sqrt.idd
        # and pin voltages cannot be put to a V(iz)
        foreach {kind first} {norun {# block sqrt_cell stage pre form short} badrun {# block sqrt_cell run nosuch stage pre form short}} {
            set d [file join $xdir Run.$kind]
            set fs [xc_variant $fx $d {}]
            set t [split [mr::slurp [lindex $fs 0]] \n]
            mr::spit [lindex $fs 0] [join [lreplace $t 0 0 $first] \n]
            want xcheck_$kind [sh {} $tcl $xc sqrt_cell -out $d -reuse $real {*}$fs] 4 {pvt-pre\.meas:\d+: sqrt\.idd at tt/27/3\.3: which viz values\?}
        }

        # ---- bad input (2), nokit (3) ----
        set d [file join $xdir BadLine]
        set fs [xc_variant $fx $d [dict create {pvt-pre.meas sqrt.err tt/27/3.3} abc]]
        want xcheck_badline [sh {} $tcl $xc sqrt_cell -out $d -reuse $real {*}$fs] 2 {pvt-pre.meas:\d+: sqrt.err}
        # one figure of one run given twice with two values (a second pvt file, one pin voltage moved)
        set d [file join $xdir Twice]
        set fs [xc_variant $fx $d {}]
        set v [dict get $F {pvt-pre.meas sqrt.vix1_lo tt/27/3.3}]
        mr::spit [file join $d pvt2-pre.meas] [string map [list "fig sqrt.vix1_lo tt/27/3.3 $v\n" "fig sqrt.vix1_lo tt/27/3.3 [expr {$v + 0.01}]\n"] [mr::slurp [lindex $fs 0]]]
        want xcheck_twice [sh {} $tcl $xc sqrt_cell -out $d -reuse $real {*}$fs [file join $d pvt2-pre.meas]] 2 {pvt2-pre\.meas:\d+: sqrt\.vix1_lo at tt/27/3\.3@1\.5 is .*, but .*pvt-pre\.meas:\d+ gave}
        want xcheck_nokit [sh {MR_KIT nosuchkit} $tcl $xc sqrt_cell -out [file join $xdir NoKit] [file join $fx pvt-pre.meas] [file join $fx mc-pre.meas]] 3 {nokit}
    }

    # ---- a bench run that fails or writes bad data: not judged (fake ngspice first on PATH) ----
    # a full sweep file of the cross-check bench: 3 Ix2 x 81 Ix1 rows 'Ix1 Iout Ix2 i(VDD) v(ix1)
    # v(ix2)', made by awk with OUTER (an awk expression of o, the outer index) and LAST (the last
    # column's format) and the last SKIP rows left out
    proc xc_awk {outer last skip} {
        return "awk 'BEGIN { split(\"1.48e-6 2e-6 2.69e-6\", X, \" \"); k = 0; for (o = 1; o <= 3; o++) for (i = 0; i <= 80; i++) { if (k++ >= 243 - $skip) continue; printf \" %.10e %e %e %e %e $last\\n\", (0.39 + i * 0.04025) * 1e-6, 2e-6, $outer, -1e-5, 1.3, 1.4 } }' > xcheck.data; exit 0"
    }
    foreach {kind body msg} [list \
        nodata  {exit 0} {wrote no data} \
        nan     {printf ' 3.9e-07 nan 1.48e-06 -1e-05 1.3 1.4\n' > xcheck.data; exit 0} {'nan' is not a number} \
        short   {printf ' 3.9e-07 2.8e-06\n' > xcheck.data; exit 0} {not 6 numbers \(SWEPT MEASURED OUTER\(ix2\) ivdd vix1 vix2\)} \
        outer   [xc_awk 9e-6 %e 0] {ix2 = 9\.0+e-0?6, expected 1\.48e-6} \
        order   [xc_awk {X[4 - o]} %e 0] {ix2 = 2\.69\d*e-0?6, expected 1\.48e-6} \
        rows    [xc_awk {X[o]} %e 1] {242 rows, expected 1 samples x 3 outer values x 81 points = 243} \
        token   [xc_awk {X[o]} %ex 0] {'1\.4\d*e\+00x' is not a number} \
        crash   {exit 139} {wrote no data} \
    ] {
        set bin [file join $xdir FakeNg.$kind]
        file mkdir $bin
        mr::spit [file join $bin ngspice] "#!/bin/sh\n$body\n"
        file attributes [file join $bin ngspice] -permissions 0755
        want xcheck_run_$kind [sh [list PATH $bin:$env(PATH)] $tcl $xc sqrt_cell -out [file join $xdir Run.$kind] \
            {*}[lmap f $files {file join $fx $f}]] 4 "not judged: .*$msg"
    }
}
if {[selected xcheck] && [file exists [file join $root blocks sqrt_cell block.tcl]]} { xc_tests }
