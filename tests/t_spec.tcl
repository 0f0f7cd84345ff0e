# t_spec.tcl -- the spec gate held at its limits with synthetic figures. Sourced by tests/run.tcl.
#
# For every binding row of every existing block in spec/spec.tsv: a set of .meas files in
# which every row of the block is met (pre, pex, rcx; Monte Carlo), then the row under test
# moved just past its limit (must fail, exit 1) and just inside (must pass, exit 0), on the
# min side and the max side, at each stage; a typ row at the typical condition, a pvt row at
# a non-typical corner (and a typ row is not judged by a non-typical corner); an mc row by its
# figure and by its sample count. Then what the gate must refuse or not judge: nothing
# measured, an unmeasured row, a negative Monte Carlo figure, a NaN, a typical condition that
# matches nothing, a .meas of an unknown block. Last, the table itself (its own section below):
# the brief's figures, the factor of 2, confirmed:/revised:, the fixed mark and -fix.
if {[selected spec]} {
    puts "== spec gate at its limits"
    source [file join $root flow spec_check.tcl]
    set table [file join $root spec spec.tsv]
    set spec [spec::parse $table]
    set sdir [file join $out spec.Edge]
    file delete -force $sdir
    file mkdir $sdir
    set typc tt/27/3.3
    set altc ss/-40/2.7
    set mcc tt_mm/27/3.3

    # a value of FIG that meets every row of BLOCK naming it (the middle of the tightest window)
    proc safe_value {spec blk fig} {
        set lo -Inf; set hi Inf
        dict for {id r} [dict get $spec rows] {
            if {[dict get $r block] ne $blk || [dict get $r figure] ne $fig} continue
            if {[dict get $r min] ne "-"} { set lo [expr {max($lo, [dict get $r min])}] }
            if {[dict get $r max] ne "-"} { set hi [expr {min($hi, [dict get $r max])}] }
        }
        if {$lo == -Inf && $hi == Inf} { return 0.0 }
        if {$lo == -Inf} { return [expr {$hi >= 0 ? $hi / 2.0 : $hi * 2.0}] }
        if {$hi == Inf} { return [expr {$lo >= 0 ? $lo * 2.0 + 1 : $lo / 2.0}] }
        return [expr {($lo + $hi) / 2.0}]
    }
    # the conditions the table requires of the block's kit: pvt before layout, post after
    set kitc [spec::block_kit sqrt_cell]
    set pvtc [spec::required $spec $kitc pvt pre]
    set postc [spec::required $spec $kitc pvt pex]
    # fake_extraction DIR STAGE -> the 'netlist PATH SHA' line of a netlist that passes as the
    # extraction step's output (mr::extracted_check): a netlist with a parasitic C and R, and
    # beside it the extraction's result naming it with its sha256
    proc fake_extraction {dir st} {
        set d [file join $dir extract.$st]
        file mkdir $d
        set net [file join $d cell.$st.spice]
        set h [open $net w]; puts $h ".subckt cell a b\nC1 a b 1f\nR1 a b 1\n.ends cell"; close $h
        set sha [mr::sha256_file $net]
        set h [open [file join $d extract_$st.result] w]
        puts $h [list step extract_$st status pass errors 0 detail [list netlist $net sha256 $sha caps 1 res 1]]
        close $h
        return "netlist $net $sha"
    }
    # write_set DIR BLOCK OVERRIDES ?TYPICAL? ?DROP? -- one .meas a stage (corners) and one Monte
    # Carlo .meas, each figure at every condition the table requires (the pvt set before layout,
    # the post set after), a layout .meas for the layout rows; OVERRIDES: a list of {stage kind
    # fig cond value}, replacing or adding lines; DROP: conditions left out (glob patterns)
    proc write_set {dir blk overrides {typical tt/27/3.3} {drop {}}} {
        global spec typc altc mcc pvtc postc
        file delete -force $dir
        file mkdir $dir
        set figs {}; set mcfigs {}; set layfigs {}
        dict for {id r} [dict get $spec rows] {
            if {[dict get $r block] ne $blk} continue
            if {[dict get $r where] eq "mc"} {
                dict set mcfigs [dict get $r figure] [safe_value $spec $blk [dict get $r figure]]
                dict set mcfigs [dict get $r figure].n [dict get $r nmin]
            } elseif {[dict get $r where] eq "layout"} {
                dict set layfigs [dict get $r figure] [safe_value $spec $blk [dict get $r figure]]
            } else {
                dict set figs [dict get $r figure] [safe_value $spec $blk [dict get $r figure]]
            }
        }
        set files {}
        foreach st {pre pex rcx} {
            set lines [list "block $blk" "stage $st" "kind corners" "typical $typical"]
            if {$st ne "pre"} { lappend lines [fake_extraction $dir $st] }
            set vals [dict create]
            foreach c [expr {$st eq "pre" ? $pvtc : $postc}] {
                set keep 1
                foreach p $drop { if {[string match $p $c]} { set keep 0 } }
                if {$keep} { dict for {f v} $figs { dict set vals [list $f $c] $v } }
            }
            foreach o $overrides { lassign $o ost okind of oc ov; if {$ost eq $st && $okind eq "corners"} { dict set vals [list $of $oc] $ov } }
            dict for {k v} $vals { lappend lines "fig [lindex $k 0] [lindex $k 1] $v" }
            set fn [file join $dir corners-$st.meas]
            set h [open $fn w]; puts $h [join $lines \n]; close $h
            lappend files $fn
        }
        if {[dict size $mcfigs]} {
            set lines [list "block $blk" "stage pre" "kind mc" "typical $typc"]
            set vals [dict create]
            dict for {f v} $mcfigs { dict set vals [list $f $mcc] $v }
            foreach o $overrides { lassign $o ost okind of oc ov; if {$okind eq "mc"} { dict set vals [list $of $oc] $ov } }
            dict for {k v} $vals { lappend lines "fig [lindex $k 0] [lindex $k 1] $v" }
            set fn [file join $dir mc-pre.meas]
            set h [open $fn w]; puts $h [join $lines \n]; close $h
            lappend files $fn
        }
        if {[dict size $layfigs]} {
            set lines [list "engine magic" "block $blk" "stage layout" "kind layout" "typical layout"]
            set vals [dict create]
            dict for {f v} $layfigs { dict set vals [list $f layout] $v }
            foreach o $overrides { lassign $o ost okind of oc ov; if {$okind eq "layout"} { dict set vals [list $of $oc] $ov } }
            dict for {k v} $vals { lappend lines "fig [lindex $k 0] [lindex $k 1] $v" }
            set fn [file join $dir layout.meas]
            set h [open $fn w]; puts $h [join $lines \n]; close $h
            lappend files $fn
        }
        return $files
    }
    proc check {files args} {
        global tcl root table
        return [sh {} $tcl [file join $root flow spec_check.tcl] $table {*}$args {*}$files]
    }

    set k 0
    foreach id [dict get $spec order] {
        set r [dict get $spec rows $id]
        set blk [dict get $r block]
        if {[dict get $r class] ne "binding" || $blk ni [dict get $spec exist]} continue
        set fig [dict get $r figure]
        set where [dict get $r where]
        # the set with everything met passes
        set base [write_set [file join $sdir [incr k]] $blk {}]
        want spec/$id/all_met [check $base -block $blk] 0 {spec check: pass}
        foreach side {min max} {
            set lim [dict get $r $side]
            if {$lim eq "-"} continue
            set eps [expr {max(abs($lim), 1.0) * 1e-4}]
            set past [expr {$side eq "max" ? $lim + $eps : $lim - $eps}]
            set in   [expr {$side eq "max" ? $lim - $eps : $lim + $eps}]
            if {$where eq "mc"} {
                foreach {tag v code pat} [list past $past 1 "FAIL \\(measured binding rows missed: .*$id" \
                                               inside $in 0 {spec check: pass} at_limit $lim 0 {spec check: pass}] {
                    set f [write_set [file join $sdir [incr k]] $blk [list [list pre mc $fig $mcc $v]]]
                    want spec/$id/$side/$tag [check $f -block $blk] $code $pat
                }
                continue
            }
            if {$where eq "layout"} {
                foreach {tag v code pat} [list past $past 1 "FAIL \\(measured binding rows missed: .*$id" \
                                               inside $in 0 {spec check: pass}] {
                    set f [write_set [file join $sdir [incr k]] $blk [list [list layout layout $fig layout $v]]]
                    want spec/$id/$side/layout/$tag [check $f -block $blk] $code $pat
                }
                continue
            }
            set cond [expr {$where eq "typ" ? $typc : $altc}]
            foreach st {pre pex rcx} {
                foreach {tag v code pat} [list past $past 1 "FAIL \\(measured binding rows missed: .*$id" \
                                               inside $in 0 {spec check: pass}] {
                    set f [write_set [file join $sdir [incr k]] $blk [list [list $st corners $fig $cond $v]]]
                    want spec/$id/$side/$st/$tag [check $f -block $blk] $code $pat
                }
            }
            if {$where eq "typ"} {
                # just past the typ limit at a corner that is not the typical one: not this
                # row's business (a pvt row of the same figure may still judge it)
                set f [write_set [file join $sdir [incr k]] $blk [list [list pre corners $fig $altc $past]]]
                lassign [check $f -block $blk -rows $id] rc text
                result spec/$id/$side/not_at_typical [expr {$rc == 0}] "(exit $rc) [lindex [split [string trim $text] \n] end]"
            }
        }
        if {$where eq "mc"} {
            set nmin [dict get $r nmin]
            set f [write_set [file join $sdir [incr k]] $blk [list [list pre mc $fig.n $mcc [expr {$nmin - 1}]]]]
            want spec/$id/samples_past [check $f -block $blk] 1 "samples < $nmin.*\n.*FAIL"
            set f [write_set [file join $sdir [incr k]] $blk [list [list pre mc $fig.n $mcc $nmin]]]
            want spec/$id/samples_at_limit [check $f -block $blk] 0 {spec check: pass}
            set f [write_set [file join $sdir [incr k]] $blk [list [list pre mc $fig $mcc -0.001]]]
            want spec/$id/negative [check $f -block $blk] 2 "error: .*mc-pre.meas:\\d+: Monte Carlo figure .* is negative"
            # without its sample count the figure is not judged
            set f [write_set [file join $sdir [incr k]] $blk {}]
            set mf [lsearch -inline $f *mc-pre.meas]
            set h [open $mf]; set t [read $h]; close $h
            set h [open $mf w]; puts -nonewline $h [regsub -all -line "^fig [string map {. \\.} $fig]\\.n .*\n" $t ""]; close $h
            want spec/$id/no_sample_count [check $f -block $blk] 4 "NOT JUDGED.*$id"
        }
        if {$where eq "layout"} {
            set f [write_set [file join $sdir [incr k]] $blk {}]
            want spec/$id/unmeasured_layout [check [lsearch -all -inline -not $f *layout.meas] -block $blk] 4 "NOT JUDGED.*$id \\(not measured: layout\\)"
        }
        # the row not measured after extraction (rcx missing) or not at all: not judged
        if {$where in {typ pvt}} {
            set f [write_set [file join $sdir [incr k]] $blk {}]
            want spec/$id/unmeasured_rcx [check [lsearch -all -inline -not $f *rcx*] -block $blk] 4 "NOT JUDGED.*$id \\(not measured: rcx\\)"
        }
    }
    # what the gate refuses or cannot judge
    want spec/nothing_measured [check {}] 4 {NOT JUDGED \(nothing measured}
    set f [write_set [file join $sdir [incr k]] sqrt_cell [list [list pre corners sqrt.err $altc NaN]]]
    want spec/nan [check $f -block sqrt_cell] 2 {error: .*corners-pre.meas:\d+: figure sqrt.err at ss/-40/2.7 is not a finite number: 'NaN'}
    set f [write_set [file join $sdir [incr k]] sqrt_cell {} tt/27/3.30]
    want spec/typical_matches_nothing [check $f -block sqrt_cell] 2 {error: .*corners-pre.meas:4: typical condition 'tt/27/3.30' matches none measured}
    set f [write_set [file join $sdir [incr k]] sqrt_cell {}]
    set h [open [lindex $f 0]]; set t [read $h]; close $h
    set h [open [lindex $f 0] w]; puts -nonewline $h [string map {"block sqrt_cell" "block sqrt_cel"} $t]; close $h
    want spec/meas_unknown_block [check $f] 2 {error: .*corners-pre.meas:1: unknown block 'sqrt_cel'}

    # the table's conditions (@conditions): a pvt row measured over all but one corner, one
    # temperature or one supply is not judged (before layout: the pvt set; after: the post set);
    # a typ row measured at another typical condition, an mc row at another condition, likewise
    foreach {tag drop} {corner {sf/*} temperature {*/125/*} supply {*/*/3.6} one_condition {fs/-40/2.7}} {
        set f [write_set [file join $sdir [incr k]] sqrt_cell {} tt/27/3.3 [list $drop]]
        want spec/conditions/pre_drop_$tag [check [lsearch -all -inline $f *pre*] -block sqrt_cell] 4 \
            {NOT JUDGED .*sqrt\.err_pvt \(not measured: pre, pex, rcx; not over the table's conditions: pre: \d+ conditions missing}
        want spec/conditions/drop_$tag [check $f -block sqrt_cell] 4 {NOT JUDGED .*sqrt\.err_pvt \(not measured: pre[^;]*; not over the table's conditions: pre: \d+ conditions missing}
    }
    # after extraction: the post set (typical and the extremes)
    set f [write_set [file join $sdir [incr k]] sqrt_cell {} tt/27/3.3 {ff/125/3.6}]
    want spec/conditions/post_drop_extreme [check $f -block sqrt_cell] 4 {sqrt\.err_pvt \(not measured: pre, pex, rcx; not over the table's conditions: pre: 1 conditions missing \(ff/125/3.6\); pex: 1 conditions missing \(ff/125/3.6\); rcx}
    # a miss is a miss over any conditions: a figure past its limit on a partial sweep fails
    set f [write_set [file join $sdir [incr k]] sqrt_cell [list [list pre corners sqrt.err $altc 9]] tt/27/3.3 {sf/*}]
    want spec/conditions/miss_on_partial [check $f -block sqrt_cell] 1 {FAIL \(measured binding rows missed: .*sqrt\.err_pvt}
    # Monte Carlo at another condition than the table's
    set f [write_set [file join $sdir [incr k]] sqrt_cell {}]
    set mf [lsearch -inline $f *mc-pre.meas]
    set h [open $mf]; set t [read $h]; close $h
    set h [open $mf w]; puts -nonewline $h [string map {tt_mm/27/3.3 tt_mm/27/2.7} $t]; close $h
    want spec/conditions/mc_elsewhere [check $f -block sqrt_cell] 4 {sqrt\.err_mc \(not measured: pre; not over the table's conditions: pre: 1 conditions missing \(tt_mm/27/3.3\)}
    # provenance: a post-layout .meas names the extracted netlist it was simulated on; the
    # schematic's netlist (no extraction record beside it), a netlist changed since, one gone, or
    # no netlist line are refused
    set f [write_set [file join $sdir [incr k]] sqrt_cell {}]
    set pf [lsearch -inline $f *corners-pex.meas]
    set h [open $pf]; set t [read $h]; close $h
    regexp -line {^netlist (\S+) (\S+)$} $t -> pnet psha
    set sch [file join $sdir $k sqrt_cell.spice]
    set h [open $sch w]; puts $h ".subckt sqrt_cell a b\nM1 a b 0 0 n w=1 l=1\n.ends"; close $h
    set h [open $pf w]; puts -nonewline $h [string map [list "netlist $pnet $psha" "netlist $sch [mr::sha256_file $sch]"] $t]; close $h
    want spec/provenance/schematic_netlist [check $f -block sqrt_cell] 2 {corners-pex\.meas:\d+: a pex figure simulated on .*sqrt_cell\.spice, which is not the extraction's output: no extraction record}
    set h [open $pf w]; puts -nonewline $h [regsub -line {^netlist .*$} $t ""]; close $h
    want spec/provenance/no_netlist_line [check $f -block sqrt_cell] 2 {corners-pex\.meas:1: a pex figure names no netlist}
    set h [open $pf w]; puts -nonewline $h $t; close $h
    want spec/provenance/as_extracted [check $f -block sqrt_cell] 0 {spec check: pass}
    set h [open $pnet a]; puts $h "* edited"; close $h
    want spec/provenance/netlist_changed [check $f -block sqrt_cell] 2 {corners-pex\.meas:\d+: the netlist .* changed since it was simulated}
    file delete $pnet
    want spec/provenance/netlist_gone [check $f -block sqrt_cell] 4 {the netlist .* it was simulated on is gone: not judged}
    # the typical condition of the .meas is not the table's
    set f [write_set [file join $sdir [incr k]] sqrt_cell {} ss/-40/2.7]
    want spec/conditions/typical_elsewhere [check $f -block sqrt_cell] 4 {sqrt\.err_typ \(not measured: pre, pex, rcx; not over the table's conditions: pre: 1 conditions missing \(tt/27/3.3\)}
    # make check on a tree with nothing measured fails, it does not pass
    set empty [file join $sdir Empty.Build]
    file mkdir $empty
    want spec/make_check_empty [sh {} make -s -C $root check BUILD=$empty] 2 {nothing measured}
}

# The table itself: the brief's figures, the factor of 2, the fixed mark and -fix. Every
# refusal is exit 2 with 'error: FILE:LINE:'; a table that passes gives 0 with -table-only.
# Tables are written under $out (the one-row cases: '@release 0', '@planned demo', the row at
# line 3) or copied from tests/cases/fixed/ (a table fixed at the mark, release 1, whose
# fingerprints were computed outside the checker) and then changed; nothing in the tree is
# written.
if {[selected spec]} {
    puts "== spec table: brief figures, the factor of 2, the fixed mark"
    set fdir [fresh [file join $out spec.Fixed]]
    set checker [file join $root flow spec_check.tcl]
    set fixture [file join $root tests cases fixed]
    # a path as a regexp that matches it literally
    proc rq {s} { return [regsub -all {\W} $s {\\&}] }
    proc slurpb {f} { set h [open $f rb]; set t [read $h]; close $h; return $t }
    proc spitb {f t} { set h [open $f wb]; puts -nonewline $h $t; close $h }
    proc run_checker {args} { global tcl checker; return [sh {} $tcl $checker {*}$args] }
    # one_row NAME ROW -> a table holding ROW at line 3
    proc one_row {name row} {
        global fdir
        set f [file join $fdir $name.tsv]
        spitb $f "@release 0\n@planned demo\n$row\n"
        return $f
    }
    proc demo_row {id class lo hi unit brief note} {
        return "$id | demo | $class | $id | typ | $lo | $hi | $unit | $brief | $note"
    }
    # fixture NAME -> a copy of the fixed table in its own folder: {table fixedfile}
    proc fixture {name} {
        global fdir fixture
        set d [file join $fdir $name]
        file mkdir $d
        file copy -force [file join $fixture table.tsv] [file join $fixture fixed.tsv] $d
        return [list [file join $d table.tsv] [file join $d fixed.tsv]]
    }
    # edit FILE MAP -- string map on a file's bytes (the edit must change something)
    proc edit {f map} {
        set t [slurpb $f]
        set n [string map $map $t]
        if {$n eq $t} { error "edit of $f changed nothing: $map" }
        spitb $f $n
    }
    proc line_of_text {f pat} {
        set n 0
        foreach l [split [slurpb $f] \n] { incr n; if {[string match $pat $l]} { return $n } }
        return 0
    }
    # the fingerprint of a row of the fixture table, computed here (sha256sum of its canonical text)
    proc canon_sha_fixture {id} {
        global fixture
        foreach l [split [slurpb [file join $fixture table.tsv]] \n] {
            set p [lmap x [split $l |] {string trim $x}]
            if {[llength $p] == 10 && [lindex $p 0] eq $id} {
                return [lindex [exec sha256sum << [encoding convertto utf-8 "[join $p |]\n"]] 0]
            }
        }
        error "no row $id"
    }
    set why "the hand analysis of issue 6 shows it"
    set ok {spec table: ok}

    # --- the factor of 2, per kind and side: just past (refused), just inside, exactly 2
    set db2 [expr {20.0 * log10(2.0)}]
    foreach {name lo hi unit brief code pat} [list \
        min_past_low        4.99  -  ratio {10 -} 2 {min 4.99 ratio against the brief's >= 10 ratio: a factor of 2.004} \
        min_past_high       20.02 -  ratio {10 -} 2 {min 20.02 ratio against the brief's >= 10 ratio: a factor of 2.002} \
        max_past_high       - 300.1e-6 A {- 150e-6} 2 {max 300.1e-6 A against the brief's <= 150e-6 A: a factor of 2.0006} \
        max_past_low        - 74.9e-6  A {- 150e-6} 2 {max 74.9e-6 A against the brief's <= 150e-6 A: a factor of 2.002} \
        db_past_loose       - -28.97 dB {- -35} 2 {max -28.97 dB is 6.03 dB from the brief's <= -35 dB, a factor of 2.00} \
        db_past_tight       - -41.03 dB {- -35} 2 {max -41.03 dB is 6.03 dB from the brief's <= -35 dB, a factor of 2.00} \
        window_past_wide    48.99 91.01 % {59.5 80.5} 2 {the window 48.99..91.01 % has a half-width of 21.01, the brief's 59.5..80.5 % 10.5: a factor of 2.00095} \
        window_past_narrow  64.76 75.24 % {59.5 80.5} 2 {the window 64.76..75.24 % has a half-width of 5.24, the brief's 59.5..80.5 % 10.5: a factor of 2.0038} \
        window_centre_moved 60.5 81.5 % {59.5 80.5} 2 {the window 60.5..81.5 % is centred on 71, the brief's 59.5..80.5 % on 70} \
        sign_change         -10 - ratio {10 -} 2 {min -10 ratio against the brief's >= 10 ratio: a factor of -1, the sign changed} \
        min_inside_low      5.0026 - ratio {10 -} 0 $ok \
        min_inside_high     19.99 -  ratio {10 -} 0 $ok \
        max_inside_high     - 299.85e-6 A {- 150e-6} 0 $ok \
        max_inside_low      - 75.04e-6  A {- 150e-6} 0 $ok \
        db_inside_loose     - -28.98 dB {- -35} 0 $ok \
        db_inside_tight     - -41.02 dB {- -35} 0 $ok \
        window_inside_wide  49.01 90.99 % {59.5 80.5} 0 $ok \
        window_inside_narrow 64.74 75.26 % {59.5 80.5} 0 $ok \
        factor2_min_low     5  - ratio {10 -} 0 $ok \
        factor2_min_high    20 - ratio {10 -} 0 $ok \
        factor2_max_high    - 300e-6 A {- 150e-6} 0 $ok \
        factor2_max_low     - 75e-6  A {- 150e-6} 0 $ok \
        factor2_db_loose    - [format %.15g [expr {-35 + $db2}]] dB {- -35} 0 $ok \
        factor2_db_tight    - [format %.15g [expr {-35 - $db2}]] dB {- -35} 0 $ok \
        factor2_window_wide 49 91 % {59.5 80.5} 0 $ok \
        factor2_window_narrow 64.75 75.25 % {59.5 80.5} 0 $ok \
        window_about_zero   -4 4 % {-2 2} 0 $ok \
    ] {
        set f [one_row $name [demo_row demo.x binding $lo $hi $unit $brief "revised: $why"]]
        if {$code == 2} { set pat "error: [rq $f]:3: row 'demo.x': $pat" }
        want spec/brief/$name [run_checker -table-only $f] $code $pat
    }

    # --- the marks: confirmed/revised and their reason; the sides; the brief field itself
    foreach {name lo hi unit brief note pat} [list \
        revised_no_reason       5 - ratio {10 -} "revised:" {'revised:' needs a written reason of 15 characters at least} \
        revised_short_reason    5 - ratio {10 -} "revised: too tight" {'revised:' needs a written reason of 15 characters at least.*got 'too tight'} \
        revised_reason_cut_at_semicolon 5 - ratio {10 -} "revised: too tight; the rest of this note is long" {'revised:' needs a written reason of 15 characters at least.*got 'too tight'} \
        revised_own_limit       1e1 - ratio {10 -} "revised: $why" {says 'revised:' but its limit >= 1e1 ratio is the brief's own \(>= 10 ratio\)} \
        confirmed_changed       12 - ratio {10 -} "confirmed: $why" {says 'confirmed:' but its limit >= 12 ratio differs from the brief's >= 10 ratio} \
        no_mark                 10 - ratio {10 -} "the sweep of Io2" {must hold exactly one 'confirmed: REASON' or 'revised: REASON' \(0 found\)} \
        two_marks               12 - ratio {10 -} "confirmed: $why; revised: $why" {exactly one 'confirmed: REASON' or 'revised: REASON' \(2 found\)} \
        side_removed            - 80.5 % {59.5 80.5} "revised: $why" {the limit <= 80.5 % has not the sides of the brief's 59.5..80.5 %} \
        side_added              10 100 ratio {10 -} "revised: $why" {the limit 10..100 ratio has not the sides of the brief's >= 10 ratio} \
        nobrief_revised         -2 2 % - "revised: $why" {says 'revised:' but has no brief figure \(brief '-'\): nothing to revise against} \
        nobrief_no_note         -2 2 % - "" {none of the brief's figures \(brief '-'\): its note must say where the limit comes from} \
        brief_free_text         10 - ratio {>= 10:1} "confirmed: $why" {brief '>= 10:1' must be '-'} \
        brief_both_dash         10 - ratio {- -} "confirmed: $why" {brief '- -' gives no figure} \
        brief_window_empty      1 2 % {2 1} "confirmed: $why" {brief window '2 1' is empty} \
        brief_zero_one_sided    - 0 % {- 0} "confirmed: $why" {the brief's <= 0 % is 0, which no factor can move} \
    ] {
        set f [one_row $name [demo_row demo.x binding $lo $hi $unit $brief $note]]
        want spec/brief/$name [run_checker -table-only $f] 2 "error: [rq $f]:3: row 'demo.x'.*$pat"
    }
    # a stretch row with a brief figure is held to the same rule
    set f [one_row stretch_past [demo_row demo.x stretch - -28.97 dB {- -35} "revised: $why"]]
    want spec/brief/stretch_past [run_checker -table-only $f] 2 "error: [rq $f]:3: row 'demo.x': max -28.97 dB is 6.03 dB"
    # the report prints the brief's figure beside the limit, '(revised)' when it differs
    set f [one_row report [join [list [demo_row demo.a binding 5 - ratio {10 -} "revised: $why"] \
        [demo_row demo.b binding - -35 dB {- -35} "confirmed: $why"] [demo_row demo.c binding -2 2 % - "cell limit"]] \n]]
    want spec/brief/report_revised [run_checker $f] 4 {demo.a .*>= 5 ratio .* brief >= 10 ratio \(revised\)\n}
    want spec/brief/report_confirmed [run_checker $f] 4 {demo.b .*<= -35 dB .* brief <= -35 dB\n}
    want spec/brief/report_none [run_checker $f] 4 {demo.c .*-2..2 % .* -\n}
    # the project's own table passes; each malformed case of tests/cases fails for its own
    # reason only: with that one fault repaired the table passes
    want spec/table/real [run_checker -table-only [file join $root spec spec.tsv]] 0 $ok
    want spec/table/real_report [run_checker [file join $root spec spec.tsv]] 4 {NOT JUDGED \(nothing measured}
    foreach {case map} {
        spec_block.tsv   {"sqrt_cel |" "sqrt_cell |"}
        spec_class.tsv   {gating binding}
        spec_dup.tsv     {"| pvt | - | 5 |" "| pvt | - | 5 |" "bad.row | sqrt_cell | binding | sqrt.err | pvt" "bad.row2 | sqrt_cell | binding | sqrt.err | pvt"}
        spec_fields.tsv  {"| % | -" "| % | - | note"}
        spec_figure.tsv  {sqrt.eror sqrt.err}
        spec_limit.tsv   {five 5}
        spec_mcn.tsv     {"| mc |" "| mc>=30 |"}
        spec_planned.tsv {" sqrt_cell" ""}
        spec_release.tsv {"ok.row" "@release 0\nok.row"}
    } {
        set f [file join $fdir repaired_$case]
        spitb $f [string map $map [slurpb [file join $root tests cases $case]]]
        want spec/table/repaired/$case [run_checker -table-only $f] 0 $ok
    }

    # --- the fixed mark
    lassign [fixture accepted] t x
    want spec/fixed/fixture_accepted [run_checker -table-only $t] 0 {ok \(7 rows, 5 binding, 6 with a brief figure; 6 rows fixed in}
    want spec/fixed/fixture_report [run_checker $t] 4 {NOT JUDGED \(nothing measured}
    lassign [fixture realigned] t x
    edit $t {"demo.span  | demo | binding | demo.span | typ | 10    |" "demo.span|demo|binding|demo.span|typ|10|"}
    want spec/fixed/whitespace_is_no_change [run_checker -table-only $t] 0 $ok
    lassign [fixture missing_file] t x
    file delete $x
    want spec/fixed/missing_file [run_checker -table-only $t] 2 "error: [rq $t]:8: the fixed rows' file [rq $x] does not exist"
    lassign [fixture malformed_digest] t x
    edit $x {6390911b4d0ab0b4 6390911b4d0ab0b4-}
    want spec/fixed/malformed_digest [run_checker -table-only $t] 2 "error: [rq $x]:2: fingerprint of 'demo.span' is not a sha256"
    lassign [fixture malformed_fields] t x
    edit $x {"demo.thd d630" "demo.thd extra d630"}
    want spec/fixed/malformed_fields [run_checker -table-only $t] 2 "error: [rq $x]:4: 3 fields, expected 'ID SHA256'"
    lassign [fixture duplicate_id] t x
    spitb $x "[slurpb $x]demo.span 6390911b4d0ab0b43104937ff1c18b6472c15b3e22f28c23123d4fa9349d22e6\n"
    want spec/fixed/duplicate_id [run_checker -table-only $t] 2 "error: [rq $x]:8: row 'demo.span' fixed twice \\(first at line 2\\)"
    lassign [fixture limit_changed] t x
    # 200e-6 -> 202e-6: still a sound revision, refused only for the mark
    edit $t {"| 200e-6 |" "| 202e-6 |"}
    want spec/fixed/limit_changed [run_checker -table-only $t] 2 "error: [rq $t]:10: row 'demo.idd' changed after the table was fixed \\([rq $x]:3\\)"
    lassign [fixture cell_limit_changed] t x
    edit $t {"| -2    | 2      |" "| -2.02 | 2.02   |"}
    want spec/fixed/cell_limit_changed [run_checker -table-only $t] 2 "error: [rq $t]:13: row 'demo.err' changed after the table was fixed \\([rq $x]:6\\)"
    lassign [fixture note_changed] t x
    edit $t {"12:1 at tt" "12:1 at tt (NOTES.md)"}
    want spec/fixed/note_changed [run_checker -table-only $t] 2 "error: [rq $t]:9: row 'demo.span' changed after the table was fixed \\([rq $x]:2\\)"
    lassign [fixture stretch_changed] t x
    edit $t {"measured -42 dB" "measured -42 dB in 2019"}
    want spec/fixed/stretch_changed [run_checker -table-only $t] 2 "error: [rq $t]:14: row 'demo.thd42' changed after the table was fixed \\([rq $x]:7\\)"
    lassign [fixture row_gone] t x
    spitb $t [regsub -line {^demo\.thd .*\n} [slurpb $t] ""]
    want spec/fixed/row_gone [run_checker -table-only $t] 2 "error: [rq $t]:8: row 'demo.thd' was fixed \\([rq $x]:4\\) and is gone"
    lassign [fixture brief_row_unfixed] t x
    spitb $t "[slurpb $t][demo_row demo.lin binding - 5 % {- 5} "confirmed: $why"]\n"
    want spec/fixed/brief_row_unfixed [run_checker -table-only $t] 2 "error: [rq $t]:16: row 'demo.lin' holds a brief figure and is not fixed"
    lassign [fixture brief_row_unlisted] t x
    spitb $x [regsub -line {^demo\.thd .*\n} [slurpb $x] ""]
    want spec/fixed/brief_row_unlisted [run_checker -table-only $t] 2 "error: [rq $t]:11: row 'demo.thd' holds a brief figure and is not fixed"
    lassign [fixture cell_row_unfixed] t x
    spitb $t "[slurpb $t][demo_row demo.off binding -1 1 % - "cell limit: the offset budget"]\n"
    want spec/fixed/cell_row_unfixed [run_checker -table-only $t] 0 "note: row demo.off: not fixed yet.*\n$ok"
    want spec/fixed/cell_row_unfixed_report [run_checker $t] 4 "note: row demo.off: not fixed yet"
    set f [file join $fdir release1.tsv]
    spitb $f "@release 1\n@planned demo\n[demo_row demo.x binding 10 - ratio {10 -} "confirmed: $why"]\n"
    want spec/fixed/release1_unfixed [run_checker -table-only $f] 2 "error: [rq $f]:1: release 1: a release needs a fixed table"
    lassign [fixture fixed_twice] t x
    edit $t {"@fixed fixed.tsv" "@fixed fixed.tsv\n@fixed other.tsv"}
    want spec/fixed/fixed_twice [run_checker -table-only $t] 2 "error: [rq $t]:9: a second '@fixed' line \\(the first at line 8\\)"

    # --- a fixed row revised once: -revise records 'ID SHA256 rev OLDROW' (the row as fixed,
    # quoted from the old table), a factor of 2 at most from the fixed limit, 'revised: REASON',
    # the old limit printed beside the new; a second revision refused
    set orig [file join $fixture table.tsv]
    foreach {name map code pat} [list \
        cell_inside   {"| -2    | 2      | %     | -         | cell limit: the error budget of issue 2" "| -3.99 | 3.99   | %     | -         | cell limit: the error budget of issue 2; revised: the mismatch of the pair needs it"} 0 {spec -revise: row demo.err revised} \
        cell_factor2  {"| -2    | 2      | %     | -         | cell limit: the error budget of issue 2" "| -4    | 4      | %     | -         | cell limit: the error budget of issue 2; revised: the mismatch of the pair needs it"} 0 {spec -revise: row demo.err revised} \
        cell_past     {"| -2    | 2      | %     | -         | cell limit: the error budget of issue 2" "| -4.01 | 4.01   | %     | -         | cell limit: the error budget of issue 2; revised: the mismatch of the pair needs it"} 2 {the revision of row 'demo.err' is refused: the window -4.01..4.01 % has a half-width of 4.01, the fixed -2..2 % 2: a factor of 2.005} \
        cell_tighter_past {"| -2    | 2      | %     | -         | cell limit: the error budget of issue 2" "| -0.99 | 0.99   | %     | -         | cell limit: the error budget of issue 2; revised: the mismatch of the pair needs it"} 2 {the window -0.99..0.99 % has a half-width of 0.99, the fixed -2..2 % 2: a factor of 2.0202} \
        cell_no_reason {"| -2    | 2      | %     | -         | cell limit: the error budget of issue 2" "| -3    | 3      | %     | -         | cell limit: the error budget of issue 2"} 2 {its note must say 'revised: REASON'} \
        brief_confirmed {{| 10    | -      | ratio | 10 -      | brief ">= 10:1"; confirmed: the hand analysis gives 12:1 at tt} {| 12    | -      | ratio | 10 -      | brief ">= 10:1"; revised: the hand analysis gives 12:1 at tt}} 0 {spec -revise: row demo.span revised} \
        brief_again   {"| -     | 200e-6 | A     | - 150e-6  | revised: the class-A" "| -     | 250e-6 | A     | - 150e-6  | revised: the class-A"} 2 {the revision of row 'demo.idd' is refused: its limit <= 200e-6 A had already changed from the brief's} \
    ] {
        lassign [fixture rev_$name] t x
        set before [slurpb $x]
        edit $t $map
        want spec/revise/$name [run_checker -revise $t [expr {[string match brief_c* $name] ? "demo.span" : ([string match brief_a* $name] ? "demo.idd" : "demo.err")}] -from $orig] $code $pat
        if {$code == 0} {
            want spec/revise/$name/then_accepted [run_checker -table-only $t] 0 $ok
            set tail [string range [slurpb $x] [string length $before] end]
            result spec/revise/$name/appended [expr {[string first $before [slurpb $x]] == 0 && [regexp {^demo\.\w+ [0-9a-f]{64} rev demo\.\w+\|[^\n]*\n$} $tail]}] $tail
        } else {
            result spec/revise/$name/nothing_written [expr {[slurpb $x] eq $before}]
        }
    }
    # the old limit beside the new in the report
    lassign [fixture rev_report] t x
    edit $t {"| -2    | 2      | %     | -         | cell limit: the error budget of issue 2" "| -3    | 3      | %     | -         | cell limit: the error budget of issue 2; revised: the mismatch of the pair needs it"}
    run_checker -revise $t demo.err -from $orig
    want spec/revise/report_was [run_checker $t] 4 {demo\.err .*-3\.\.3 % .* - \(was -2\.\.2 %\)}
    # a second revision: by -revise, by a hand-written line, or the row changed after its revision
    edit $t {"| -3    | 3      | %" "| -3.5  | 3.5    | %"}
    want spec/revise/second_refused [run_checker -revise $t demo.err -from $orig] 2 {row 'demo.err' is revised already: a limit changes once}
    want spec/revise/changed_after_revision [run_checker -table-only $t] 2 "row 'demo.err' changed after its revision"
    spitb $x "[slurpb $x]demo.err [string repeat a 64] rev [lindex [regexp -inline -line {rev (.*)$} [slurpb $x]] 1]\n"
    want spec/revise/second_line_refused [run_checker -table-only $t] 2 "error: [rq $x]:\\d+: row 'demo.err' revised a second time"
    # a revision line quoting a row that is not the one fixed
    lassign [fixture rev_forged] t x
    edit $t {"| -2    | 2      | %     | -         | cell limit: the error budget of issue 2" "| -3    | 3      | %     | -         | cell limit: the error budget of issue 2; revised: the mismatch of the pair needs it"}
    spitb $x "[slurpb $x]demo.err [string repeat b 64] rev demo.err|demo|binding|demo.err|typ|-1.5|1.5|%|-|cell limit: the error budget of issue 2\n"
    want spec/revise/forged_old_row [run_checker -table-only $t] 2 "the revision of 'demo.err' quotes a row that is not the one fixed"

    # --- append-only: the fingerprints (and the manifest) under git: a committed line deleted
    # or edited, in a later commit or in the working tree, is refused; appending is fine
    if {[auto_execok git] ne ""} {
        set g [fresh [file join $fdir Git.Repo]]
        file copy [file join $fixture table.tsv] [file join $fixture fixed.tsv] $g
        set gitc [list git -C $g -c user.name=t -c user.email=t@t.t -c commit.gpgsign=false]
        exec {*}$gitc init -q
        exec {*}$gitc add table.tsv fixed.tsv
        exec {*}$gitc commit -q -m fixed
        set tg [file join $g table.tsv]; set xg [file join $g fixed.tsv]
        want spec/append_only/committed [run_checker -table-only $tg] 0 $ok
        set base [slurpb $xg]
        # appended (a stretch row fixed too) and committed: fine
        spitb $xg "${base}demo.area [canon_sha_fixture demo.area]\n"
        exec {*}$gitc commit -q -am append
        want spec/append_only/appended [run_checker -table-only $tg] 0 $ok
        set base [slurpb $xg]
        # a line deleted in the working tree (the row loosened with it): refused
        spitb $xg [regsub -line {^demo\.err .*\n} $base ""]
        edit $tg {"| -2    | 2      |" "| -3    | 3      |"}
        want spec/append_only/deleted_uncommitted [run_checker -table-only $tg] 2 "error: [rq $xg]:1: the fingerprints are append-only: the file as it is now changes or deletes lines of its last commit"
        # ... and committed: the history says so
        exec {*}$gitc commit -q -am loosen
        want spec/append_only/deleted_committed [run_checker -table-only $tg] 2 "error: [rq $xg]:1: the fingerprints are append-only: commit \\w+ changed or deleted what commit \\w+ wrote"
        # an edited fingerprint, committed
        exec {*}$gitc reset -q --hard HEAD~1
        spitb $xg [string map {6390911b4d0ab0b4 7390911b4d0ab0b4} $base]
        exec {*}$gitc commit -q -am edit
        want spec/append_only/edited_committed [run_checker -table-only $tg] 2 "the fingerprints are append-only: commit \\w+ changed or deleted"
    }

    # --- block.tcl's runs against the table's conditions (a copy of the tree, one edit each):
    # a corner, a temperature or a supply dropped from the pvt sweep, the Monte Carlo short of
    # its samples or elsewhere, the typical condition moved, the table's statement itself
    # narrowed: each refused naming the file and line
    set ctree [fresh [file join $out spec.Conditions]]
    foreach d {flow spec blocks} { file copy [file join $root $d] [file join $ctree $d] }
    set cchk [file join $ctree flow spec_check.tcl]
    set ctab [file join $ctree spec spec.tsv]
    set cblk [file join $ctree blocks sqrt_cell block.tcl]
    set cb0 [slurpb $cblk]; set ct0 [slurpb $ctab]
    want spec/conditions/tree_copy [sh {} $tcl $cchk -table-only $ctab] 0 $ok
    foreach {name file map pat} [list \
        pvt_corner      $cblk {"sweep {corner {tt ss ff sf fs} temperature {-40 27 125} vdd {2.7 3.3 3.6}}\n\}\n# the output" "sweep {corner {tt ss ff fs} temperature {-40 27 125} vdd {2.7 3.3 3.6}}\n\}\n# the output"} {block\.tcl:\d+: run 'pvt' \(row 'sqrt\.err_pvt', where pvt\) is not the table's conditions \(@conditions sky130A pvt\): missing sf/-40/2\.7} \
        pvt_temperature $cblk {"sweep {corner {tt ss ff sf fs} temperature {-40 27 125} vdd {2.7 3.3 3.6}}\n\}\n# the output" "sweep {corner {tt ss ff sf fs} temperature {-40 27} vdd {2.7 3.3 3.6}}\n\}\n# the output"} {run 'pvt' .*missing ff/125/2\.7} \
        pvt_supply      $cblk {"sweep {corner {tt ss ff sf fs} temperature {-40 27 125} vdd {2.7 3.3 3.6}}\n\}\n# the output" "sweep {corner {tt ss ff sf fs} temperature {-40 27 125} vdd {2.7 3.3}}\n\}\n# the output"} {run 'pvt' .*missing ff/-40/3\.6} \
        cmp_corner      $cblk {"sweep {corner {tt ss ff sf fs} temperature {-40 27 125} vdd {2.7 3.3 3.6}}\n    values" "sweep {corner {tt ss ff sf} temperature {-40 27 125} vdd {2.7 3.3 3.6}}\n    values"} {run 'cmp' \(row 'sqrt\.err_cmp'.*missing fs/-40/2\.7} \
        mc_short        $cblk {"short {chunks {1 2} mc_runs 15}" "short {chunks {1 2} mc_runs 14}"} {run 'mc' draws 28 Monte Carlo samples in the short form, row 'sqrt\.err_mc' needs mc>=30} \
        mc_elsewhere    $cblk {"sweep {corner tt_mm temperature 27 vdd 3.3}" "sweep {corner tt_mm temperature 27 vdd 3.6}"} {run 'mc' .*missing tt_mm/27/3\.3; extra tt_mm/27/3\.6} \
        typical_moved   $cblk {"set block(typical)  {corner tt temperature 27 vdd 3.3}" "set block(typical)  {corner tt temperature 27 vdd 3.6}"} {block\.tcl:\d+: block\(typical\) is 'tt/27/3\.6', the table's typical condition \(@conditions sky130A typ\) is 'tt/27/3\.3'} \
        extremes_moved  $cblk {"temperature 125 vdd 3.6" "temperature 125 vdd 3.3"} {the post-layout conditions .* are ff/125/3\.3 ss/-40/2\.7 tt/27/3\.3, the table's \(@conditions sky130A post\) ff/125/3\.6} \
        table_narrowed  $ctab {"corner=tt,ss,ff,sf,fs" "corner=tt,ss,ff,sf"} {run 'pvt' .*missing none; extra fs/-40/2\.7} \
        table_twice     $ctab {"@conditions sky130A mc   tt_mm/27/3.3" "@conditions sky130A mc   tt_mm/27/3.3\n@conditions sky130A mc   tt_mm/27/3.3"} {spec\.tsv:\d+: @conditions sky130A mc stated twice} \
        table_bad_kit   $ctab {"@conditions sky130A mc " "@conditions sky130B mc "} {spec\.tsv:\d+: @conditions: unknown kit 'sky130B'} \
        table_no_post   $ctab {"@conditions sky130A post tt/27/3.3 ss/-40/2.7 ff/125/3.6\n" ""} {block 'sqrt_cell' \(kit sky130A\): the table states no '@conditions sky130A post'} \
    ] {
        spitb $cblk $cb0; spitb $ctab $ct0
        edit $file $map
        want spec/conditions/$name [sh {} $tcl $cchk -table-only $ctab] 2 "error: .*$pat"
    }
    spitb $cblk $cb0; spitb $ctab $ct0

    # --- -fix: appends the binding rows not yet fixed, never rewrites a line
    lassign [fixture fix_append] t x
    set before [slurpb $x]
    set lin [demo_row demo.lin binding - 5 % {- 5} "confirmed: $why \$y \[z\]"]
    set off [demo_row demo.off binding -1 1 % - "cell limit: the offset budget"]
    set drift [demo_row demo.drift stretch - 5 % {- 5} "confirmed: $why"]
    spitb $t "[slurpb $t]$lin\n$off\n$drift\n"
    want spec/fix/appends_missing [run_checker -fix $t] 0 "added 2 fingerprints to [rq $x]:\n  demo.lin \[0-9a-f\]{64}\n  demo.off \[0-9a-f\]{64}$"
    set after [slurpb $x]
    # the digest of a row computed here, outside the checker: its canonical text on stdin
    proc canon_sha {row} {
        set c "[join [lmap p [split $row |] {string trim $p}] |]\n"
        return [lindex [exec sha256sum << [encoding convertto utf-8 $c]] 0]
    }
    set want_tail "demo.lin [canon_sha $lin]\ndemo.off [canon_sha $off]\n"
    result spec/fix/existing_lines_byte_identical [expr {[string first $before $after] == 0}] "the old lines changed"
    result spec/fix/appended_exactly [expr {[string range $after [string length $before] end] eq $want_tail}] \
        "appended: [string range $after [string length $before] end]"
    want spec/fix/then_accepted [run_checker -table-only $t] 0 "^$ok"
    want spec/fix/second_run [run_checker -fix $t] 0 {nothing to add, every binding row is fixed}
    result spec/fix/second_run_adds_nothing [expr {[slurpb $x] eq $after}]
    lassign [fixture fix_changed] t x
    set before [slurpb $x]
    edit $t {"| 200e-6 |" "| 202e-6 |"}
    spitb $t "[slurpb $t]$off\n"
    want spec/fix/refuses_changed [run_checker -fix $t] 2 "error: [rq $t]:10: row 'demo.idd' changed after the table was fixed"
    result spec/fix/refused_writes_nothing [expr {[slurpb $x] eq $before}]
    lassign [fixture fix_gone] t x
    spitb $t [regsub -line {^demo\.thd .*\n} [slurpb $t] ""]
    want spec/fix/refuses_gone [run_checker -fix $t] 2 "error: [rq $t]:8: row 'demo.thd' was fixed \\([rq $x]:4\\) and is gone"
    lassign [fixture fix_malformed] t x
    edit $x {6390911b4d0ab0b4 6390911b4d0ab0b4-}
    want spec/fix/refuses_malformed [run_checker -fix $t] 2 "error: [rq $x]:2: fingerprint of 'demo.span' is not a sha256"
    set f [one_row fix_bad_row [demo_row demo.x binding 4.99 - ratio {10 -} "revised: $why"]]
    spitb $f "@fixed fixed.tsv\n[slurpb $f]"
    want spec/fix/refuses_bad_row [run_checker -fix $f] 2 "error: [rq $f]:4: row 'demo.x': min 4.99 ratio"
    result spec/fix/bad_row_writes_nothing [expr {![file exists [file join $fdir fixed.tsv]]}]
    set f [file join $fdir fix_no_mark.tsv]
    spitb $f "@release 0\n@planned demo\n[demo_row demo.x binding 10 - ratio {10 -} "confirmed: $why"]\n"
    want spec/fix/refuses_no_fixed_line [run_checker -fix $f] 2 "error: [rq $f]:1: no '@fixed FILE' line"
    # a table fixed for the first time: the file is made, with every binding row (no stretch)
    set d [file join $fdir fix_new]
    file mkdir $d
    set f [file join $d spec.tsv]
    spitb $f "@release 0\n@planned demo\n@fixed Fixed.Rows.tsv\n[demo_row demo.x binding 10 - ratio {10 -} "confirmed: $why"]\n$off\n$drift\n"
    set nf [file join $d Fixed.Rows.tsv]
    want spec/fix/creates_file [run_checker -fix $f] 0 "added 2 fingerprints to [rq $nf]"
    set t [expr {[file exists $nf] ? [slurpb $nf] : ""}]
    result spec/fix/created_content [expr {[string match "# fingerprints*" $t] && \
        [regexp -all -line {^demo\.\S+ [0-9a-f]{64}$} $t] == 2 && [string first demo.drift $t] < 0}] $t
    want spec/fix/created_then_accepted [run_checker -table-only $f] 0 "^$ok"
}
