# t_match.tcl -- the layout matching gate (flow/match_check.tcl) held at its limits, without
# Magic: each case is a variant of a real dump, judged with 'match_check.tcl BLOCKDIR RUN -dump
# FILE'. Sourced by tests/run.tcl.
#
# tests/cases/match/sqrt_cell.dump is RUN/match.dump of the real layout, as written by
#     tclsh flow/layout_flow.tcl build sqrt_cell RUN && tclsh flow/match_check.tcl sqrt_cell RUN
# (re-make it so when the layout of sqrt_cell changes). Its group match(core) of
# blocks/sqrt_cell/block.tcl (devices, dummy, tol_um) is read here; the variants are derived at
# test time under $out/match.Edge/ (CASE.dump, run folder CASE/):
#   match/clean                  the dump as is: pass
#   match/centroid/DIR/past|inside|at_limit   DIR = xplus xminus yplus yminus: one unit of one
#                   device moved along DIR so that its device's centroid lies tol_um + 0.001,
#                   tol_um - 0.001 or exactly tol_um off the common centroid (the move shifts the
#                   common centroid too: s = offset / (1/n_dev - 1/n_all)); past fails naming the
#                   device, the others pass with the offset the result file records. A unit
#                   moved in y leaves its row: it gets its own row, with a dummy of the units'
#                   cell on each side, so that only the centroid is at stake
#   match/counts/fewer|more|other_cell   a unit removed, a row's non-group cell renamed into a
#                   unit, one unit of another cell (other W): fail
#   match/orient/flipped|per_device|row_mirrored   one unit of a row in the other row's
#                   orientation; two units of one device in one row (the rows uniform); a whole
#                   row (units and dummies) mirrored: fail, fail, pass
#   match/dummy/ROW/left|right   the end dummy of each side of each row removed: fail;
#   match/dummy/other_cell       an end dummy of another cell: fail
#   match/notjudged/*            exit 4: an empty dump, the last line (end N) cut, cut in the
#                   middle of a line, an instance line missing, no instances, a device with no
#                   unit, a non-number coordinate, another top cell, no dump file, a block with
#                   no match group (a copy of block.tcl without it); a stale match.result is
#                   replaced; -dump naming RUN/match.dump itself is refused (exit 2)
if {[selected match]} {
    puts "== matching gate at its limits"
    set mdir [file join $out match.Edge]
    file delete -force $mdir
    file mkdir $mdir
    set mblk [file join $root blocks sqrt_cell]
    set mchk [file join $root flow match_check.tcl]
    set mclean [file join $here cases match sqrt_cell.dump]

    # the group, read from block.tcl in a child interpreter
    set mgrp [mr::peek_value [file join $mblk block.tcl] match core]
    set mdevs [dict get $mgrp devices]
    set mdummy [dict get $mgrp dummy]
    set mtol [dict get $mgrp tol_um]
    set mdelta 0.001

    # the clean dump: header, instances (an ordered dict name -> fields), end
    proc match_read {file} {
        set h [open $file]; set t [read $h]; close $h
        set lines [split [string trim $t] \n]
        set insts [dict create]
        foreach l [lrange $lines 1 end-1] { dict set insts [lindex $l 1] [lrange $l 2 end] }
        return [list [lindex $lines 0] $insts]
    }
    lassign [match_read $mclean] mhead M
    set mtop [dict get $mhead top]
    # write a variant: INSTS as match_read gives it; the header and end count follow the instances
    proc match_write {name insts {top ""}} {
        global mdir mtop
        if {$top eq ""} { set top $mtop }
        set lines [list [list top $top count [dict size $insts]]]
        dict for {nm f} $insts { lappend lines [list inst $nm {*}$f] }
        lappend lines [list end [dict size $insts]]
        return [match_text $name "[join $lines \n]\n"]
    }
    proc match_text {name text} {
        global mdir
        set f [file join $mdir $name.dump]
        set h [open $f w]; puts -nonewline $h $text; close $h
        return $f
    }
    # judge FILE with a fresh run folder NAME; returns {exitcode output}
    proc match_judge {name file {blockdir ""}} {
        global mdir tcl mchk mblk
        if {$blockdir eq ""} { set blockdir $mblk }
        set run [file join $mdir $name]
        file mkdir $run
        return [sh {} $tcl $mchk $blockdir $run -dump $file]
    }
    proc match_cx {f} { lassign [dict get $f bbox] x1 y1 x2 y2; return [expr {($x1 + $x2) / 2.0}] }
    proc match_cy {f} { lassign [dict get $f bbox] x1 y1 x2 y2; return [expr {($y1 + $y2) / 2.0}] }
    proc match_units {insts dev} {
        lsort -dictionary [lsearch -all -inline -regexp [dict keys $insts] "^${dev}_\\d+\$"]
    }
    proc match_move {insts nm dx dy} {
        lassign [dict get $insts $nm bbox] x1 y1 x2 y2
        dict set insts $nm bbox [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        return $insts
    }
    proc match_offsets {name} {
        global mdir
        set h [open [file join $mdir $name match.result]]; set r [read $h]; close $h
        return [dict get [lindex [dict get $r detail groups] 1] offsets]
    }
    proc match_problems {name} {
        global mdir
        if {[catch {
            set h [open [file join $mdir $name match.result]]; set r [read $h]; close $h
            set p [dict get $r detail problems]
        } msg]} { return "no match.result: $msg" }
        return $p
    }
    proc match_re {s} { regsub -all {[][*+?^$(){}|\\.]} $s {\\&} }

    # what the rules see in the clean dump
    set all {}
    foreach d $mdevs { set U($d) [match_units $M $d]; lappend all {*}$U($d) }
    set ucell [dict get $M [lindex $all 0] cell]
    set umodel [dict get $M [lindex $all 0] params model]
    set uw [dict get $M [lindex $all 0] params w]
    foreach ax {x y} {
        set s 0.0; foreach u $all { set s [expr {$s + [match_c$ax [dict get $M $u]]}] }
        set G($ax) [expr {$s / [llength $all]}]
        foreach d $mdevs {
            set s 0.0; foreach u $U($d) { set s [expr {$s + [match_c$ax [dict get $M $u]]}] }
            set O($d,$ax) [expr {$s / [llength $U($d)] - $G($ax)}]
        }
    }
    # another cell of the same model, other W (from the dump)
    set ocell ""
    dict for {nm f} $M {
        if {[dict get $f cell] ne $ucell && [dict get $f params model] eq $umodel && [dict get $f params w] != $uw} {
            set ocell [dict get $f cell]; set ow [dict get $f params w]; break
        }
    }
    result match/setup [expr {[llength $mdevs] >= 2 && [llength $all] > [llength $mdevs] && $ocell ne ""}] \
        "group $mgrp, units $all, other cell '$ocell'"

    want match/clean [match_judge clean $mclean] 0 "^PASS match $mtop: errors=0 "

    # ---- centroid: one unit moved, device centroid at tol +- delta (and at tol) off the common one
    set nall [llength $all]
    set k 0
    foreach {dir ax sign} {xplus x 1 xminus x -1 yplus y 1 yminus y -1} {
        set d [lindex $mdevs [expr {$k % [llength $mdevs]}]]
        set u [lindex $U($d) [expr {$k % [llength $U($d)]}]]
        incr k
        set nd [llength $U($d)]
        foreach {tag off code} [list past [expr {$mtol + $mdelta}] 1 inside [expr {$mtol - $mdelta}] 0 at_limit $mtol 0] {
            set target [expr {$sign * $off}]
            set s [expr {($target - $O($d,$ax)) / (1.0 / $nd - 1.0 / $nall)}]
            set V [match_move $M $u [expr {$ax eq "x" ? $s : 0}] [expr {$ax eq "y" ? $s : 0}]]
            if {$ax eq "y"} {
                # the unit now has a row of its own: a dummy of the units' cell on each side
                set f [dict get $V $u]
                lassign [dict get $f bbox] x1 y1 x2 y2
                set wd [expr {$x2 - $x1}]
                foreach side {-2 2} n {90 91} {
                    dict set V ${mdummy}_$n [dict replace $f bbox [list [expr {$x1 + $side * $wd}] $y1 [expr {$x2 + $side * $wd}] $y2]]
                }
            }
            set name centroid.$dir.$tag
            set res [match_judge $name [match_write $name $V]]
            if {$code == 1} {
                set pat "^FAIL match $mtop: errors=1 group core: centroid of $d off the common centroid by .*d$ax=[match_re [format %.3f $target]] .*\\(tol [match_re $mtol]\\)"
                want match/centroid/$dir/$tag $res 1 $pat
            } else {
                set got ""
                catch { set got [lindex [dict get [match_offsets $name] $d] [expr {$ax eq "x" ? 0 : 1}]] }
                set ok [expr {[lindex $res 0] == 0 && [regexp "^PASS match $mtop: errors=0 " [lindex $res 1]]
                              && $got eq [format %.3f $target]}]
                result match/centroid/$dir/$tag $ok "(exit [lindex $res 0], $d offset d$ax '$got', wanted [format %.3f $target]): [string range [lindex $res 1] 0 300]"
            }
        }
    }

    # ---- unit counts and cells
    set d [lindex $mdevs end-1]
    set V [dict remove $M [lindex $U($d) end]]
    set cnt [join [lmap e $mdevs {string cat $e = [expr {$e eq $d ? [llength $U($e)] - 1 : [llength $U($e)]}]}] { }]
    want match/counts/fewer [match_judge counts.fewer [match_write counts.fewer $V]] 1 \
        "^FAIL match $mtop: .*unequal unit counts \\([match_re $cnt]\\)"
    # a cell of the units' kind in a group row that is neither unit nor dummy (sqrt_cell: MX2_0)
    set spare ""
    foreach u $all { set rowy([format %.3f [match_cy [dict get $M $u]]]) 1 }
    dict for {nm f} $M {
        if {$nm in $all || [string match ${mdummy}_* $nm] || [dict get $f cell] ne $ucell} continue
        if {[info exists rowy([format %.3f [match_cy $f]])]} { set spare $nm; break }
    }
    if {$spare eq ""} { result match/counts/more 0 "no spare cell of the units' kind in a group row" } else {
        set V {}
        set n [llength $U($d)]
        dict for {nm f} $M { dict set V [expr {$nm eq $spare ? "${d}_$n" : $nm}] $f }
        want match/counts/more [match_judge counts.more [match_write counts.more $V]] 1 \
            "^FAIL match $mtop: .*unequal unit counts \\(.*$d=[expr {$n + 1}]"
    }
    set d [lindex $mdevs end]
    set u [lindex $U($d) end]
    set V $M; dict set V $u cell $ocell
    dict set V $u params w $ow
    want match/counts/other_cell [match_judge counts.other_cell [match_write counts.other_cell $V]] 1 \
        "^FAIL match $mtop: errors=1 group core: units are not one cell \\("
    # the verdict line is cut at 300 characters: the full problem is in match.result
    set p [match_problems counts.other_cell]
    result match/counts/other_cell/named [regexp -- "units are not one cell \\(.*$d: .*[match_re $ocell] \\(.* w=[match_re $ow] " $p] $p

    # ---- orientation
    set orients [lsort -unique [lmap u $all {dict get $M $u orient}]]
    set d [lindex $mdevs 1]
    set u [lindex $U($d) 0]
    set o [dict get $M $u orient]
    set o2 [lindex [lsearch -all -inline -not -exact $orients $o] 0]
    if {$o2 eq ""} { set o2 [expr {$o eq "0" ? "180" : "0"}] }
    set V $M; dict set V $u orient $o2
    want match/orient/flipped [match_judge orient.flipped [match_write orient.flipped $V]] 1 \
        "^FAIL match $mtop: .*row y=[match_re [format %.3f [match_cy [dict get $M $u]]]]: units in 2 orientations \\(.*$u=[match_re $o2]"
    # two units of one device in one row: the names of a unit of device A and one of device B
    # in the other row swapped (rows stay uniform; the centroids move as well)
    lassign $mdevs da db
    set ua [lindex $U($da) 0]
    set ub ""
    foreach v $U($db) { if {[dict get $M $v orient] ne [dict get $M $ua orient]} { set ub $v; break } }
    set V {}
    dict for {nm f} $M { dict set V [expr {$nm eq $ua ? $ub : ($nm eq $ub ? $ua : $nm)}] $f }
    want match/orient/per_device [match_judge orient.per_device [match_write orient.per_device $V]] 1 \
        "^FAIL match $mtop: .*orientation counts differ \\("
    # a whole row mirrored (units and the instances in that row): one orientation per row, and
    # every device keeps one unit in each orientation -> pass
    set y0 [match_cy [dict get $M [lindex $all 0]]]
    set o0 [dict get $M [lindex $all 0] orient]
    set o1 [lindex [lsearch -all -inline -not -exact $orients $o0] 0]
    set V $M
    dict for {nm f} $M { if {abs([match_cy $f] - $y0) < 0.001 && [dict get $f orient] eq $o0} { dict set V $nm orient $o1 } }
    want match/orient/row_mirrored [match_judge orient.row_mirrored [match_write orient.row_mirrored $V]] 0 \
        "^PASS match $mtop: errors=0 "

    # ---- dummies: each row's end dummies removed, one at a time; an end dummy of another cell
    set ys [lsort -real -unique [lmap u $all {format %.3f [match_cy [dict get $M $u]]}]]
    set r 0
    set odummy ""
    foreach y $ys {
        incr r
        set us [lmap u $all {expr {[format %.3f [match_cy [dict get $M $u]]] eq $y ? $u : [continue]}}]
        set xs [lmap u $us {match_cx [dict get $M $u]}]
        foreach side {left right} {
            set ext [expr {$side eq "left" ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
            set edge [lindex $us [lsearch -real $xs $ext]]
            set nb ""; set best ""
            dict for {nm f} $M {
                if {[format %.3f [match_cy $f]] ne $y} continue
                set dx [expr {$side eq "left" ? $ext - [match_cx $f] : [match_cx $f] - $ext}]
                if {$dx > 0.001 && ($best eq "" || $dx < $best)} { set best $dx; set nb $nm }
            }
            if {![string match ${mdummy}_* $nb]} { result match/dummy/row$r/$side 0 "clean dump: $side of $edge is '$nb'"; continue }
            if {$odummy eq ""} { set odummy $nb }
            set name dummy.row$r.$side
            want match/dummy/row$r/$side [match_judge $name [match_write $name [dict remove $M $nb]]] 1 \
                "^FAIL match $mtop: .*row y=[match_re $y]: (no instance $side of $edge \\(no $mdummy dummy\\)|$side of $edge is \\S+, not a $mdummy dummy)"
        }
    }
    set V $M; dict set V $odummy cell $ocell
    dict set V $odummy params w $ow
    want match/dummy/other_cell [match_judge dummy.other_cell [match_write dummy.other_cell $V]] 1 \
        "^FAIL match $mtop: errors=1 group core: row y=\\S+: dummy $odummy is not the units' cell \\([match_re $ocell] "

    # ---- not judged (exit 4)
    set h [open $mclean]; set ctext [read $h]; close $h
    set clines [split [string trim $ctext] \n]
    set nj "^ERROR match $mtop: errors=1 NOT JUDGED: "
    # a stale passing result in the run folder is replaced
    file mkdir [file join $mdir nj.empty]
    set h [open [file join $mdir nj.empty match.result] w]; puts $h "step match block $mtop status pass errors 0"; close $h
    want match/notjudged/empty [match_judge nj.empty [match_text nj.empty ""]] 4 "${nj}dump .* is unreadable \\(too short\\)"
    set h [open [file join $mdir nj.empty match.result]]; set r [read $h]; close $h
    result match/notjudged/stale_result_replaced [expr {[dict get $r status] eq "error"}] $r
    want match/notjudged/no_end_line [match_judge nj.no_end [match_text nj.no_end "[join [lrange $clines 0 end-1] \n]\n"]] 4 \
        "${nj}dump .* is unreadable \\(header .*last line 'inst "
    set cut [string range $ctext 0 [expr {[string last "bbox \{" $ctext] + 9}]]
    want match/notjudged/cut_in_line [match_judge nj.cut [match_text nj.cut $cut]] 4 "${nj}dump .* is unreadable"
    want match/notjudged/line_missing [match_judge nj.line_missing [match_text nj.line_missing "[join [lreplace $clines 3 3] \n]\n"]] 4 \
        "${nj}dump .* lists [expr {[dict size $M] - 1}] instances, its header says [dict size $M]"
    want match/notjudged/no_instances [match_judge nj.no_inst [match_write nj.no_inst {}]] 4 "${nj}top cell $mtop has no instances"
    set d [lindex $mdevs 0]
    want match/notjudged/device_without_unit [match_judge nj.no_unit [match_write nj.no_unit [dict remove $M {*}$U($d)]]] 4 \
        "${nj}group core: device $d has no unit"
    set V $M; dict set V [lindex $all 0] bbox {NaN 0 1 1}
    want match/notjudged/nan_coordinate [match_judge nj.nan [match_write nj.nan $V]] 4 "${nj}dump .* is unreadable at 'inst [lindex $all 0] "
    want match/notjudged/other_top [match_judge nj.top [match_write nj.top $M other_cell]] 4 "${nj}the dump's top cell is 'other_cell', not $mtop"
    want match/notjudged/no_dump_file [match_judge nj.no_file [file join $mdir nowhere.dump]] 4 "${nj}no dump "
    # a copy of the block folder whose block.tcl declares no match group
    set nb [file join $mdir nomatch $mtop]
    file mkdir $nb
    set h [open [file join $mblk block.tcl]]; set bt [read $h]; close $h
    set h [open [file join $nb block.tcl] w]; puts -nonewline $h [regsub -all -line {^set match\(.*$} $bt ""]; close $h
    want match/notjudged/no_match_group [match_judge nj.no_group $mclean $nb] 4 "${nj}.*declares no match group"
    # the run folder's own dump is deleted first: refused, and left in place
    set run [file join $mdir own]
    file mkdir $run
    file copy -force $mclean [file join $run match.dump]
    lassign [sh {} $tcl $mchk $mblk $run -dump [file join $run match.dump]] rc text
    result match/badargs/own_dump [expr {$rc == 2 && [file exists [file join $run match.dump]]}] "(exit $rc) $text"
}
