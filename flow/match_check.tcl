#!/usr/bin/env tclsh
# match_check.tcl -- layout matching check of a block's matched device groups (fail-closed).
#
#   tclsh flow/match_check.tcl BLOCKDIR RUN ?-dump FILE?
#
# BLOCKDIR  a block folder (absolute or relative; its last component is the block name BLOCK)
#           holding block.tcl, which declares the matched groups:
#               set match(NAME) {devices {MA MX MY MZ} dummy MD tol_um 0.5 ?row_tol_um 0.05?}
#           The units of a device DEV are the top cell's instances named DEV_<k> (k = 0, 1, ..),
#           the dummies the instances named <dummy>_<k>.
# RUN       an absolute layout run folder holding RUN/BLOCK.mag and its device subcells
#           (as written by 'tclsh flow/layout_flow.tcl build BLOCK RUN').
# -dump FILE  judge FILE, a dump in the format of RUN/match.dump, instead of running Magic: no
#           layout, no kit and no Magic are needed or used; RUN must exist and gets RUN/match.result
#           (RUN/match.dump is deleted as usual and not written). FILE is read exactly as Magic's
#           dump is (fail-closed: missing, truncated or malformed is NOT JUDGED, exit 4). FILE may
#           not be RUN/match.dump itself (deleted first; copy it out to re-judge it). For the
#           edge tests of the rules (tests/t_match.tcl, fixtures in tests/cases/match/).
#
# One Magic session (batch, the kit's magicrc) dumps the top cell's instances to RUN/match.dump:
# instance name, cell, orientation, bounding box in um and, when the cell is a kit gencell, its
# model, W, L, nf and m; one Tcl list a line:
#     top TOPCELL count N
#     inst NAME cell CELL orient ORIENT bbox {X1 Y1 X2 Y2} params {model M w W l L nf NF m M}   (N lines)
#     end N
# The rules are then judged here, group by group:
#   counts     every device has the same number of units (>= 1), all units are one cell
#   centroid   each device's centroid (mean of its units' bbox centres) lies within tol_um of
#              the group's common centroid (mean of all its units), in x and in y
#   orient     within a row all units of the group have one orientation, and every device has
#              the same number of units in each orientation
#   dummies    in each row (instances whose centre y is that of a group unit, within
#              row_tol_um) the nearest instance left of the leftmost unit and the nearest one
#              right of the rightmost unit are dummies, of the units' cell
#
# Prints one verdict line, writes RUN/match.result (a one-line Tcl dict: step match block BLOCK
# status pass|fail|error errors N time_s T detail {...}) and exits
#   0 pass, 1 miss (a group breaks a rule), 2 bad arguments, a malformed block file or no
#   layout built (RUN/BLOCK.mag missing: run 'build' first, as in flow/layout_flow.tcl),
#   3 nokit, 4 NOT JUDGED: RUN/BLOCK.mag empty, a top cell without instances, Magic
#   failed or its dump is unreadable, block.tcl declares no match group, a group device has no
#   unit in the layout.
# Fail-closed: RUN/match.result and the dump are deleted before anything else is done, so a
# stale file is never read; the dump is written under a temporary name and renamed only when
# complete, and it must end with a line that repeats the instance count.

set flow_dir [file dirname [file normalize [info script]]]
source [file join $flow_dir common.tcl]
source [file join $flow_dir kit.tcl]

set t0 [clock milliseconds]
set blk_name "?"
set run ""

interp alias {} slurp {} mr::slurp
interp alias {} spit {} mr::spit

# finish STATUS ERRORS DETAIL ?CODE? ?SHORT? -- write RUN/match.result, print the verdict, exit.
proc finish {status errors detail {code ""} {short ""}} {
    global run blk_name t0
    set dt [format %.2f [expr {([clock milliseconds]-$t0)/1000.0}]]
    if {$code eq ""} { set code [expr {$status eq "pass" ? 0 : 1}] }
    set res [dict create step match block $blk_name status $status errors $errors time_s $dt detail $detail]
    if {$run ne "" && [file isdirectory $run]} {
        if {[catch {spit [file join $run match.result] "$res\n"} msg]} {
            puts stderr "match_check: cannot write [file join $run match.result]: $msg"
            if {$code == 0} { set code 4 }
        }
    }
    if {$short eq ""} { set short $detail }
    if {[string length $short] > 300} { set short "[string range $short 0 296]..." }
    puts "[string toupper $status] match $blk_name: errors=$errors $short (${dt}s)"
    exit $code
}
# notjudged REASON -- exit 4, status error
proc notjudged {reason {detail {}}} {
    finish error 1 [dict merge [dict create reason "NOT JUDGED: $reason"] $detail] 4 "NOT JUDGED: $reason"
}
proc badargs {msg} {
    puts stderr "match_check: $msg"
    puts stderr "usage: tclsh flow/match_check.tcl BLOCKDIR RUN ?-dump FILE?   (RUN absolute, holding RUN/BLOCK.mag unless -dump)"
    finish error 1 [list reason "bad arguments: $msg"] 2 "bad arguments: $msg"
}

# ---------------------------------------------------------------- arguments
set dumpfile ""
set dumpmode 0
if {[llength $argv] == 4 && [lindex $argv 2] eq "-dump"} {
    set dumpmode 1
    set dumpfile [lindex $argv 3]
    set argv [lrange $argv 0 1]
}
if {[llength $argv] != 2} { badargs "need 2 arguments (and optionally -dump FILE), got [llength $argv]" }
lassign $argv blockarg run
if {[file pathtype $run] ne "absolute"} { set r $run; set run ""; badargs "RUN must be an absolute path: '$r'" }
set run [file normalize $run]
mr::check_path $run "the run folder"
set blockdir [mr::blockdir $blockarg]
set blk_name [file tail $blockdir]
if {![regexp {^[A-Za-z0-9_]+$} $blk_name]} { badargs "bad BLOCK name '$blk_name' (from '$blockarg')" }
# fail-closed: our own outputs go first, whatever happens next
set mag     [file join $run $blk_name.mag]
set dump    [file join $run match.dump]
set dumptmp [file join $run match.dump.part]
set mtcl    [file join $run match.magic.tcl]
set mlog    [file join $run match.magic.log]
if {$dumpmode} {
    if {$dumpfile eq ""} { badargs "-dump needs a file" }
    set dumpfile [file normalize $dumpfile]
    mr::check_path $dumpfile "the dump"
    if {$dumpfile in [list $dump $dumptmp]} { badargs "-dump $dumpfile: this check deletes it first; copy it out of $run" }
}
if {[file isdirectory $run]} {
    foreach f [list [file join $run match.result] $dump $dumptmp $mtcl $mlog] { file delete -force $f }
}
if {![file isdirectory $blockdir]} { badargs "no block folder $blockdir" }
if {![file exists [file join $blockdir block.tcl]]} { badargs "no block.tcl in $blockdir" }
# block.tcl: errors inside it exit 2 naming file and line (mr::load_block)
set config [mr::load_block $blockdir]

# ---------------------------------------------------------------- the matched groups
if {![array exists match] || [array size match] == 0} {
    notjudged "$config declares no match group (set match(NAME) {devices {...} dummy D tol_um T})"
}
proc malformed {grp msg} {
    global config
    set line [mr::line_of $config "*match($grp)*"]
    badargs "$config:$line: match($grp): $msg"
}
set groups [lsort [array names match]]
foreach grp $groups {
    set g $match($grp)
    if {[catch {dict size $g}]} { malformed $grp "not a key/value list" }
    foreach k [dict keys $g] {
        if {$k ni {devices dummy tol_um row_tol_um}} { malformed $grp "unknown key '$k' (devices dummy tol_um row_tol_um)" }
    }
    foreach k {devices dummy tol_um} {
        if {![dict exists $g $k]} { malformed $grp "missing key '$k'" }
    }
    set devs [dict get $g devices]
    if {[catch {llength $devs} n] || $n < 2} { malformed $grp "devices must list at least 2 devices" }
    if {[llength [lsort -unique $devs]] != [llength $devs]} { malformed $grp "a device is listed twice" }
    foreach d [concat $devs [list [dict get $g dummy]]] {
        if {![regexp {^[A-Za-z0-9]+$} $d]} { malformed $grp "bad device/dummy name '$d' (letters and digits)" }
    }
    if {[dict get $g dummy] in $devs} { malformed $grp "the dummy is also a device" }
    if {![string is double -strict [dict get $g tol_um]] || [dict get $g tol_um] < 0} {
        malformed $grp "tol_um must be a number >= 0"
    }
    if {![dict exists $g row_tol_um]} { dict set g row_tol_um 0.05 }
    if {![string is double -strict [dict get $g row_tol_um]] || [dict get $g row_tol_um] < 0} {
        malformed $grp "row_tol_um must be a number >= 0"
    }
    set grpdef($grp) $g
}

if {$dumpmode} {
# ---------------------------------------------------------------- -dump FILE: no kit, layout or Magic
    if {![file isdirectory $run]} { notjudged "no run folder $run" }
    if {![file isfile $dumpfile]} { notjudged "no dump $dumpfile" }
    set dump $dumpfile
    set mag $dumpfile
    set mdet [list dump $dumpfile]
} else {
# ---------------------------------------------------------------- the kit
set kitname [kit::select $block(kit)]
kit::require $kitname
set magicrc [kit::path magicrc]

# ---------------------------------------------------------------- the layout
# a layout never built is a missing input (2), as in flow/layout_flow.tcl; an empty one is not judged
if {![file isdirectory $run] || ![file exists $mag]} {
    finish error 1 [list reason "missing input: no layout $mag"] 2 "missing input: no layout $mag (run 'make layout' or flow/layout_flow.tcl build first)"
}
if {[file size $mag] == 0} { notjudged "layout $mag is empty" }

# ---------------------------------------------------------------- dump (one Magic session)
spit $mtcl [string map [list @R $run @B $blk_name @T match.dump.part @D match.dump] {
cd {@R}
if {![file exists @B.mag]} { puts stderr "MR_ERROR: no @B.mag in [pwd]"; quit -noprompt }
load @B
select top cell
# read every subcell now (bounding boxes; a lazy read is never relied on)
expand
units microns
set top [cellname list self]
set kids [instance list children]
set f [open @T w]
puts $f [list top $top count [llength $kids]]
set n 0
foreach k $kids {
    select cell $k
    if {[instance list self] ne $k} { puts $f [list unselectable $k]; continue }
    set cd [instance list celldef]
    set par {}
    if {![catch {cellname property $cd gencell} g] && $g ne ""} { dict set par model $g }
    if {![catch {cellname property $cd parameters} p] && $p ne "" && ![catch {dict size $p}]} {
        foreach key {w l nf m} { if {[dict exists $p $key]} { dict set par $key [dict get $p $key] } }
    }
    puts $f [list inst $k cell $cd orient [instance orientation] bbox [box values] params $par]
    incr n
}
puts $f [list end $n]
close $f
file rename -force @T @D
quit -noprompt
}]
set mrc 0
if {[catch {exec env MR_RUN=$run magic -dnull -noconsole -rcfile $magicrc $mtcl >& $mlog} msg opts]} {
    set ec [dict get $opts -errorcode]
    set mrc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 127}]
}
set mdet [list magic_rc $mrc log $mlog]
if {$mrc != 0} { notjudged "Magic failed (rc $mrc); see $mlog" $mdet }
if {![file exists $dump]} { notjudged "Magic wrote no complete dump $dump; see $mlog" $mdet }
if {[regexp -line {^MR_ERROR.*$} [slurp $mlog] err]} { notjudged "$err; see $mlog" $mdet }
# a subcell Magic could not read: its instances carry only the parent's stored box
if {[regexp -line {^Cell \S+ (couldn't be read|is unavailable).*$} [slurp $mlog] err]} {
    notjudged "a device subcell is missing: '$err'; see $mlog" $mdet
}
}
# (end of the Magic path; with -dump FILE the same reading and judging follow)

# read the dump: first line top/count, then the instances, last line end N
set lines {}
if {[catch {slurp $dump} dtext]} { notjudged "dump $dump is unreadable: $dtext" $mdet }
foreach l [split [string trim $dtext] \n] { if {[string trim $l] ne ""} { lappend lines $l } }
if {[llength $lines] < 2} { notjudged "dump $dump is unreadable (too short)" $mdet }
set head [lindex $lines 0]
set tail [lindex $lines end]
if {[catch {llength $head}] || [catch {llength $tail}]} {
    notjudged "dump $dump is unreadable (header '[string range $head 0 80]', last line '[string range $tail 0 80]' not Tcl lists)" $mdet
}
if {[catch {dict get $head top} topname] || [catch {dict get $head count} count]
    || ![string is integer -strict $count] || [lindex $tail 0] ne "end" || [llength $tail] != 2
    || [lindex $tail 1] ne $count} {
    notjudged "dump $dump is unreadable (header '$head', last line '$tail')" $mdet
}
if {$topname ne $blk_name} { notjudged "[expr {$dumpmode ? "the dump's" : "Magic's"}] top cell is '$topname', not $blk_name" $mdet }
if {$count == 0} { notjudged "top cell $blk_name has no instances ($mag)" $mdet }
array set I {}
set names {}
foreach l [lrange $lines 1 end-1] {
    if {[catch {
        if {[lindex $l 0] ne "inst"} { error "not an instance line" }
        set nm [lindex $l 1]
        set r [lrange $l 2 end]
        lassign [dict get $r bbox] x1 y1 x2 y2
        foreach v [list $x1 $y1 $x2 $y2] { if {![string is double -strict $v] || !(abs($v) < 1e6)} { error "bad bbox" } }
        if {$x2 <= $x1 || $y2 <= $y1} { error "empty bbox" }
        set cell [dict get $r cell]
        set ori [dict get $r orient]
        set par [dict get $r params]
        dict size $par
        if {$cell eq "" || $ori eq ""} { error "no cell or orientation" }
        if {[info exists I($nm)]} { error "instance named twice" }
    } msg]} {
        notjudged "dump $dump is unreadable at '[string range $l 0 80]': $msg" $mdet
    }
    set I($nm) [dict create name $nm cell $cell orient $ori bbox [list $x1 $y1 $x2 $y2] \
                    cx [expr {($x1+$x2)/2.0}] cy [expr {($y1+$y2)/2.0}] params $par]
    lappend names $nm
}
if {[llength $names] != $count} {
    notjudged "dump $dump lists [llength $names] instances, its header says $count" $mdet
}

# units of device DEV: instances named DEV_<k>
proc units_of {dev} {
    global names
    set out {}
    set pre "${dev}_"
    foreach nm $names {
        if {[string first $pre $nm] == 0 && [string is digit -strict [string range $nm [string length $pre] end]]} {
            lappend out $nm
        }
    }
    return [lsort -dictionary $out]
}
proc f3 {v} { return [format %.3f $v] }
proc cellinfo {cell} {
    global I names
    foreach nm $names {
        if {[dict get $I($nm) cell] eq $cell} {
            set p [dict get $I($nm) params]
            if {[dict size $p]} { return "$cell ([join [lmap {k v} $p {string cat $k=$v}] { }])" }
            return $cell
        }
    }
    return $cell
}

# ---------------------------------------------------------------- judge
set problems {}
set gdetail {}
foreach grp $groups {
    set g $grpdef($grp)
    set devs [dict get $g devices]
    set dummy [dict get $g dummy]
    set tol [dict get $g tol_um]
    set rtol [dict get $g row_tol_um]
    set eps 1e-6
    set P {}
    # --- units exist
    set all {}
    foreach d $devs {
        set U($d) [units_of $d]
        if {[llength $U($d)] == 0} {
            notjudged "group $grp: device $d has no unit (no instance ${d}_<k>) in $mag" \
                [concat $mdet [list instances $names]]
        }
        lappend all {*}$U($d)
    }
    # --- equal counts, one cell
    set cnts [lmap d $devs {llength $U($d)}]
    if {[llength [lsort -unique $cnts]] != 1} {
        lappend P "unequal unit counts ([join [lmap d $devs c $cnts {string cat $d=$c}] { }])"
    }
    set cells [lsort -unique [lmap u $all {dict get $I($u) cell}]]
    if {[llength $cells] != 1} {
        set per {}
        foreach d $devs {
            lappend per "$d: [join [lmap c [lsort -unique [lmap u $U($d) {dict get $I($u) cell}]] {cellinfo $c}] {, }]"
        }
        lappend P "units are not one cell ([join $per {; }])"
    }
    # the units' cell (the dummies must be of it): the one most units are of
    set cc {}
    foreach u $all { dict incr cc [dict get $I($u) cell] }
    set ucell [lindex [lsort -stride 2 -index 1 -integer -decreasing [lsort -stride 2 -index 0 $cc]] 0]
    # --- common centroid
    set sx 0.0; set sy 0.0
    foreach u $all { set sx [expr {$sx + [dict get $I($u) cx]}]; set sy [expr {$sy + [dict get $I($u) cy]}] }
    set gx [expr {$sx / [llength $all]}]; set gy [expr {$sy / [llength $all]}]
    set cen {}
    foreach d $devs {
        set sx 0.0; set sy 0.0
        foreach u $U($d) { set sx [expr {$sx + [dict get $I($u) cx]}]; set sy [expr {$sy + [dict get $I($u) cy]}] }
        set dx [expr {$sx / [llength $U($d)] - $gx}]; set dy [expr {$sy / [llength $U($d)] - $gy}]
        dict set cen $d [list [f3 $dx] [f3 $dy]]
        if {abs($dx) > $tol + $eps || abs($dy) > $tol + $eps} {
            lappend P "centroid of $d off the common centroid by dx=[f3 $dx] dy=[f3 $dy] um (tol $tol)"
        }
    }
    # --- rows: group units clustered by centre y
    set rows {}
    foreach u [lsort -command {apply {{a b} {
            global I
            set ya [dict get $I($a) cy]; set yb [dict get $I($b) cy]
            expr {$ya < $yb ? -1 : ($ya > $yb ? 1 : 0)}}}} $all] {
        set y [dict get $I($u) cy]
        if {[llength $rows] && abs($y - [lindex $rows end 0]) <= $rtol + $eps} {
            lset rows end 1 [concat [lindex $rows end 1] [list $u]]
        } else {
            lappend rows [list $y [list $u]]
        }
    }
    # --- orientation
    # The rows of a cell may be mirrored on purpose (sqrt_cell: row 1 "90v", row 2 "90", the
    # sources of both rows towards the shared middle channel). A mirrored pair of units has
    # the same device characteristics only as a pair: an orientation-dependent error (implant
    # shadow, gate/contact asymmetry, the stress or gradient seen from the source side) adds
    # +e to the units of one orientation and -e (or e') to those of the other. It cancels
    # between devices when every device has the same number of units in each orientation
    # (e.g. one unit in each row), and within a row only if the row has one orientation.
    set rowinfo {}
    foreach row $rows {
        lassign $row y us
        set ors [lsort -unique [lmap u $us {dict get $I($u) orient}]]
        if {[llength $ors] > 1} {
            lappend P "row y=[f3 $y]: units in [llength $ors] orientations ([join [lmap u $us {string cat $u=[dict get $I($u) orient]}] { }])"
        }
    }
    set oc {}
    foreach d $devs {
        set c {}
        foreach u $U($d) { dict incr c [dict get $I($u) orient] }
        dict set oc $d [lsort -stride 2 -index 0 $c]
    }
    if {[llength [lsort -unique [dict values $oc]]] != 1} {
        lappend P "orientation counts differ ([join [lmap d $devs {format "%s %s" $d [join [lmap {o c} [dict get $oc $d] {string cat $o x $c}] +]}] {, }])"
    }
    # --- a dummy at each end of each row
    foreach row $rows {
        lassign $row y us
        set members {}
        foreach nm $names { if {abs([dict get $I($nm) cy] - $y) <= $rtol + $eps} { lappend members $nm } }
        set xs [lmap u $us {dict get $I($u) cx}]
        set xmin [tcl::mathfunc::min {*}$xs]; set xmax [tcl::mathfunc::max {*}$xs]
        set left ""; set right ""
        foreach nm $members {
            set x [dict get $I($nm) cx]
            if {$x < $xmin - $eps && ($left eq "" || $x > [dict get $I($left) cx])} { set left $nm }
            if {$x > $xmax + $eps && ($right eq "" || $x < [dict get $I($right) cx])} { set right $nm }
        }
        set ends {}
        foreach side {left right} nb [list $left $right] {
            set edge [expr {$side eq "left" ? [lindex $us [lsearch -real $xs $xmin]] : [lindex $us [lsearch -real $xs $xmax]]}]
            lappend ends $side [expr {$nb eq "" ? "-" : $nb}]
            if {$nb eq ""} {
                lappend P "row y=[f3 $y]: no instance $side of $edge (no $dummy dummy)"
            } elseif {[string first ${dummy}_ $nb] != 0
                      || ![string is digit -strict [string range $nb [string length ${dummy}_] end]]} {
                lappend P "row y=[f3 $y]: $side of $edge is $nb, not a $dummy dummy"
            } elseif {[dict get $I($nb) cell] ne $ucell} {
                lappend P "row y=[f3 $y]: dummy $nb is not the units' cell ([cellinfo [dict get $I($nb) cell]] vs [cellinfo $ucell])"
            }
        }
        lappend rowinfo [list y [f3 $y] units $us ends $ends]
    }
    foreach p $P { lappend problems "group $grp: $p" }
    lappend gdetail $grp [list devices [lmap d $devs {list $d [llength $U($d)]}] cell [cellinfo $ucell] \
        centroid [list [f3 $gx] [f3 $gy]] offsets $cen orient $oc rows $rowinfo errors [llength $P]]
}

set n [llength $problems]
set detail [list groups $gdetail problems $problems dump $dump]
if {$n == 0} {
    set summ [join [lmap {grp d} $gdetail {format "%s: %d devices x %d units, %d rows" $grp \
        [llength [dict get $d devices]] [lindex [dict get $d devices] 0 1] [llength [dict get $d rows]]}] {; }]
    finish pass 0 $detail 0 "groups $summ; counts, centroid, orientation, end dummies ok"
}
finish fail $n $detail 1 [join [lrange $problems 0 2] {; }]
