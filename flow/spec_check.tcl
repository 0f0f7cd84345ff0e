#!/usr/bin/env tclsh
# spec_check.tcl -- hold measured figures against the project's one specification table.
#
#   tclsh flow/spec_check.tcl SPEC.tsv ?-block B? ?-rows ID,ID? ?MEAS ...?
#   tclsh flow/spec_check.tcl -table-only SPEC.tsv    the table alone: exit 0 when it is sound
#   tclsh flow/spec_check.tcl -fix SPEC.tsv           append the fingerprints of the binding rows
#                                                     not yet fixed to the table's '@fixed FILE'
#   tclsh flow/spec_check.tcl -revise SPEC.tsv ROW ?-from OLD?  record a fixed row's one revision
#                                                     (the row as fixed: from git HEAD or OLD)
#   -run DIR: the run folder whose sign-offs (DIR/*/signoff.result) and planted faults
#   (DIR/*/faults.result) are the evidence of the manifest's items (spec/manifest.tsv)
#
# Prints one line per (row, stage): typical figure, worst figure and its corner, the
# limit, the margin and the verdict; then the unmet list (binding rows not met or not
# measured) and one verdict line. Exit codes:
#   0 pass      every binding row in scope is measured and met
#   1 miss      a measured binding row misses its limit (the gate's verdict)
#   2 bad input a malformed table or .meas file (the error names file and line): an unknown
#               block or figure, a typical condition that matches nothing, a NaN, a negative
#               Monte Carlo figure; a limit more than a factor of 2 from the brief's figure, a
#               revision without a reason, a row changed after the table was fixed
#   4 not judged nothing measured, or a binding row in scope is not measured
# Scope: with -rows, those rows (each must be measured at one stage at least); with -block,
# that block's binding rows; else the binding rows of every block that exists. A block
# exists when blocks/NAME/block.tcl does; rows of blocks declared '@planned' (not built yet)
# stand in the unmet list and are the only rows it may hold. typ and pvt rows of an
# existing block must be measured before and after extraction (stages pre, pex, rcx);
# mc rows ('mc>=N') pre-layout, from at least N distinct samples (figure FIG.n).
# From '@release 1' on, an unmet list that is not empty is a miss as well.
# The brief's figures and the fixed mark (spec/spec.tsv's header says the rules): a row's
# 'brief' field is '-' or 'BMIN BMAX'; a limit differs from the brief's only as 'revised:
# REASON', by a factor of 2 at most; '@fixed FILE' holds the sha256 of every binding row at
# the mark, and a fixed row that changes or goes is refused.
# Sourced (not run) it only defines the spec:: procs, for the datasheet writer.

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] kit.tcl]
namespace eval spec {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable stages {pre pex rcx}
}

proc spec::bad {file line msg} {
    puts stderr "error: $file:$line: $msg"
    exit 2
}

proc spec::num {s} { return [expr {$s eq "-" || [spec::finite $s]}] }
# a finite decimal number (no NaN, no Inf, no hex)
proc spec::finite {s} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $s]
}

# spec::blocks -- the blocks that exist: name -> list of the figures block.tcl declares
# (block(figures)); read in a child interpreter, nothing of the block runs here
proc spec::blocks {} {
    variable root
    variable blockcfg
    set out [dict create]
    set blockcfg [dict create]
    foreach cfg [lsort [glob -nocomplain [file join $root blocks * block.tcl]]] {
        if {[catch {mr::peek $cfg} d]} { puts stderr "error: $cfg: $d"; exit 2 }
        set figs [expr {[dict exists $d block figures] ? [dict get $d block figures] : {}}]
        dict set out [file tail [file dirname $cfg]] $figs
        dict set blockcfg [file tail [file dirname $cfg]] [dict create file $cfg arrays $d]
    }
    return $out
}
# spec::block_kit BLOCK -- the kit block.tcl names for an existing block ("" if none)
proc spec::block_kit {b} {
    variable blockcfg
    if {![dict exists $blockcfg $b arrays block kit]} { return "" }
    return [dict get $blockcfg $b arrays block kit]
}

# spec::parse FILE ?MODE? -> dict: release N planned {names} rows {id {field value ...} ...}
#   order {ids} exist {blocks} fixed {file F line N listed {id line ...} unfixed {ids}}
#   notes {lines for stdout}
# MODE check (default) refuses everything; fix (for -fix) lets the fingerprint file be
# missing and binding rows be unlisted, since -fix is about to write them.
proc spec::parse {file {mode check}} {
    if {![file readable $file]} { puts stderr "error: $file: cannot read the spec table"; exit 2 }
    set fields {id block class figure where min max unit brief note}
    set exist [spec::blocks]
    set f [open $file]
    # the fingerprints hash the row's bytes: read them the same on every machine
    fconfigure $f -encoding utf-8
    set n 0
    set release ""
    set relline 1
    set fixed ""
    set fixline 0
    set manifest ""
    set mfline 0
    set conditions [dict create]
    set planned {}
    set rows [dict create]
    set order {}
    while {[gets $f l] >= 0} {
        incr n
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {[string index $t 0] eq "@"} {
            if {[regexp {^@release\s+(\d+)$} $t -> release]} { set relline $n; continue }
            if {[regexp {^@planned\s+(\S.*)$} $t -> names]} {
                foreach b $names {
                    if {[dict exists $exist $b]} {
                        spec::bad $file $n "block '$b' is declared @planned but exists (blocks/$b): remove it from @planned"
                    }
                    lappend planned $b
                }
                continue
            }
            if {[regexp {^@fixed\s+(\S+)$} $t -> fx]} {
                if {$fixed ne ""} { spec::bad $file $n "a second '@fixed' line (the first at line $fixline)" }
                set fixed $fx
                set fixline $n
                continue
            }
            if {[regexp {^@manifest\s+(\S+)$} $t -> mf]} {
                if {$manifest ne ""} { spec::bad $file $n "a second '@manifest' line (the first at line $mfline)" }
                set manifest $mf
                set mfline $n
                continue
            }
            if {[regexp {^@conditions\s+(\S+)\s+(\S+)\s+(\S.*)$} $t -> ckit cwhere cargs]} {
                set conditions [spec::parse_conditions $file $n $conditions $ckit $cwhere $cargs]
                continue
            }
            spec::bad $file $n "unknown directive '$t' (only '@release N', '@planned BLOCK ...', '@fixed FILE', '@manifest FILE' and '@conditions KIT typ|pvt|post|mc ...')"
        }
        set parts [split $l |]
        if {[llength $parts] != 10} {
            spec::bad $file $n "[llength $parts] fields, expected 10 ([join $fields { | }])"
        }
        set r [dict create line $n]
        foreach k $fields p $parts { dict set r $k [string trim $p] }
        # the canonical row, the text a fingerprint hashes: the fields as written, trimmed
        dict set r canon "[join [lmap k $fields {dict get $r $k}] |]\n"
        set id [dict get $r id]
        if {![regexp {^[A-Za-z][\w.]*$} $id]} { spec::bad $file $n "bad row id '$id'" }
        if {[dict exists $rows $id]} {
            spec::bad $file $n "row '$id' defined twice (first at line [dict get $rows $id line])"
        }
        if {[dict get $r class] ni {binding stretch}} {
            spec::bad $file $n "class '[dict get $r class]' must be binding or stretch"
        }
        set where [dict get $r where]
        if {[regexp {^mc>=(\d+)$} $where -> nmin]} {
            if {$nmin < 2} { spec::bad $file $n "a Monte Carlo row needs 2 samples at least ('$where')" }
            dict set r where mc
            dict set r nmin $nmin
        } elseif {$where eq "mc"} {
            spec::bad $file $n "a Monte Carlo row must state its sample count: 'mc>=N', not 'mc'"
        } elseif {$where ni {typ pvt layout}} {
            spec::bad $file $n "where '$where' must be typ, pvt, layout or mc>=N"
        }
        foreach k {block figure unit brief} {
            if {[dict get $r $k] eq ""} { spec::bad $file $n "empty field '$k'" }
        }
        set lo [dict get $r min]; set hi [dict get $r max]
        foreach k {min max} {
            if {![spec::num [dict get $r $k]]} {
                spec::bad $file $n "$k '[dict get $r $k]' is neither a number nor '-'"
            }
        }
        if {$lo eq "-" && $hi eq "-"} { spec::bad $file $n "row '$id' has no limit" }
        if {$lo ne "-" && $hi ne "-" && $lo > $hi} { spec::bad $file $n "min $lo is above max $hi" }
        set r [spec::check_brief $file $r]
        dict set rows $id $r
        lappend order $id
    }
    close $f
    if {$release eq ""} { spec::bad $file 1 "no '@release N' line" }
    # every row's block exists or is planned; an existing block declares its figures
    dict for {id r} $rows {
        set b [dict get $r block]
        set n [dict get $r line]
        if {[dict exists $exist $b]} {
            set figs [dict get $exist $b]
            if {![llength $figs]} { spec::bad $file $n "block '$b' declares no figures (set block(figures) in blocks/$b/block.tcl)" }
            if {[dict get $r figure] ni $figs} {
                spec::bad $file $n "unknown figure '[dict get $r figure]' of block '$b' (it measures: [join $figs {, }])"
            }
        } elseif {$b ni $planned} {
            spec::bad $file $n "unknown block '$b' (blocks: [join [dict keys $exist] {, }]; planned: [join $planned {, }])"
        }
    }
    set spec [dict create release $release rows $rows order $order planned $planned \
        exist [dict keys $exist] notes {} fixed {} conditions $conditions manifest {}]
    # the conditions every existing block is judged over: stated in the table, and block.tcl's
    # runs must be those conditions (spec::check_block_conditions)
    foreach b [dict keys $exist] {
        spec::check_block_conditions $file $spec $b
    }
    # the manifest is read after the table's own checks (a fixed row gone is said as such first)
    if {$fixed eq ""} {
        spec::nobrief_revised $file $spec {}
        if {$manifest ne ""} { dict set spec manifest [spec::read_manifest [file join [file dirname $file] $manifest] $file $mfline $spec] }
        # a release is judged against the table as it was fixed, never a table still moving
        if {$release >= 1} {
            spec::bad $file $relline "release $release: a release needs a fixed table (add '@fixed FILE' and write it with 'tclsh flow/spec_check.tcl -fix $file')"
        }
        if {$mode eq "fix"} { spec::bad $file 1 "no '@fixed FILE' line: -fix has nowhere to write the fingerprints" }
        return $spec
    }
    set spec [spec::check_fixed $file $spec [file join [file dirname $file] $fixed] $fixline $mode]
    spec::nobrief_revised $file $spec [dict get $spec fixed listed]
    if {$manifest ne ""} { dict set spec manifest [spec::read_manifest [file join [file dirname $file] $manifest] $file $mfline $spec] }
    return $spec
}
# a row without a brief figure may say 'revised:' only as the recorded revision of a fixed row
proc spec::nobrief_revised {file spec listed} {
    dict for {id r} [dict get $spec rows] {
        if {![dict exists $r nobrief_revised] || ([dict exists $listed $id] && [dict exists $listed $id old])} continue
        spec::bad $file [dict get $r line] "row '$id' says 'revised:' but has no brief figure (brief '-'): nothing to revise against (a fixed row's revision is recorded with -revise)"
    }
}

# ---- conditions: what each row must be measured over, stated in the table ------------------
# '@conditions KIT typ C' / 'pvt corner=A,B temperature=T,.. vdd=V,..' / 'post C C ..' / 'mc C',
# a condition C written CORNER/TEMPERATURE/SUPPLY. typ: the typical condition; pvt: every
# corner x temperature x supply a pvt row is judged over before layout; post: the conditions a
# typ or pvt row is judged over after extraction (pex, rcx); mc: the Monte Carlo condition.
proc spec::cond_norm {c} {
    set p [split $c /]
    if {[llength $p] != 3 || ![spec::finite [lindex $p 1]] || ![spec::finite [lindex $p 2]]} {
        return -code error "condition '$c' is not CORNER/TEMPERATURE/SUPPLY"
    }
    return "[lindex $p 0]/[format %g [lindex $p 1]]/[format %g [lindex $p 2]]"
}
proc spec::parse_conditions {file n conds ckit where cargs} {
    if {$ckit ni $kit::known} { spec::bad $file $n "@conditions: unknown kit '$ckit' (known: [join $kit::known {, }])" }
    if {$where ni {typ pvt post mc}} { spec::bad $file $n "@conditions $ckit: '$where' must be typ, pvt, post or mc" }
    if {[dict exists $conds $ckit $where]} {
        spec::bad $file $n "@conditions $ckit $where stated twice (first at line [dict get $conds $ckit $where line])"
    }
    set toks [regexp -all -inline {\S+} $cargs]
    set list {}
    if {$where eq "pvt"} {
        set kv [dict create]
        foreach t $toks {
            if {![regexp {^(corner|temperature|vdd)=(\S+)$} $t -> k v] || [dict exists $kv $k]} {
                spec::bad $file $n "@conditions $ckit pvt: '$t' must be corner=A,B,.. temperature=T,.. or vdd=V,.. (each once)"
            }
            dict set kv $k [split $v ,]
        }
        foreach k {corner temperature vdd} {
            if {![dict exists $kv $k]} { spec::bad $file $n "@conditions $ckit pvt: no $k=..." }
        }
        foreach c [dict get $kv corner] { foreach t [dict get $kv temperature] { foreach v [dict get $kv vdd] {
            if {[catch {spec::cond_norm $c/$t/$v} cn]} { spec::bad $file $n "@conditions $ckit pvt: $cn" }
            lappend list $cn
        } } }
    } else {
        if {$where in {typ mc} && [llength $toks] != 1} { spec::bad $file $n "@conditions $ckit $where takes one condition, not [llength $toks]" }
        foreach t $toks {
            if {[catch {spec::cond_norm $t} cn]} { spec::bad $file $n "@conditions $ckit $where: $cn" }
            lappend list $cn
        }
    }
    dict set conds $ckit $where [dict create line $n list [lsort -unique $list]]
    return $conds
}
# spec::required SPEC KIT WHERE STAGE -> the conditions a row (where typ|pvt|mc|layout) must be
# measured over at STAGE (pre pex rcx layout); an error when the table states none
proc spec::required {spec kit where stage} {
    if {$where eq "layout"} { return layout }
    set w [expr {$stage eq "pre" || $where in {typ mc} ? $where : "post"}]
    if {![dict exists $spec conditions $kit $w]} {
        return -code error "the table states no '@conditions $kit $w'"
    }
    return [dict get $spec conditions $kit $w list]
}
# spec::run_conds CFG ARRAYS RUN -> the normalized conditions of block.tcl's run RUN
proc spec::run_conds {arr run} {
    set R [dict get $arr runs $run]
    set out {}
    if {[dict exists $R sweep]} {
        set sw [dict get $R sweep]
        foreach c [dict get $sw corner] { foreach t [dict get $sw temperature] { foreach v [dict get $sw vdd] { lappend out "$c/$t/$v" } } }
    } elseif {[dict exists $R conditions]} {
        foreach which [dict get $R conditions] {
            switch -- $which {
                typical  { lappend out [dict get $arr block typical] }
                extremes { lappend out {*}[dict get $arr block extremes] }
            }
        }
        set out [lmap c $out {expr {"[dict get $c corner]/[dict get $c temperature]/[dict get $c vdd]"}}]
    }
    return [lsort -unique [lmap c $out {spec::cond_norm $c}]]
}
# spec::check_block_conditions FILE SPEC BLOCK -- block.tcl's conditions are the table's: its
# typical condition, its post-layout set (typical + extremes), the run behind each typ, pvt and
# mc row (cace(FIGURE) names it), and the Monte Carlo sample count of each form (chunks x
# mc_runs) against the row's mc>=N. A difference is bad input naming block.tcl and its line.
proc spec::check_block_conditions {file spec b} {
    variable blockcfg
    set cfg [dict get $blockcfg $b file]
    set arr [dict get $blockcfg $b arrays]
    set kit [spec::block_kit $b]
    set bad [list apply {{cfg pat msg} { spec::bad $cfg [mr::line_of $cfg $pat] $msg }}]
    # (only rows of this block ask anything)
    set rows [lmap id [dict get $spec order] {expr {[dict get $spec rows $id block] eq $b ? $id : [continue]}}]
    if {![llength $rows]} return
    if {[catch {
        set typ [spec::required $spec $kit typ pre]
        set post [spec::required $spec $kit pvt pex]
    } err]} { spec::bad $file 1 "block '$b' (kit $kit): $err" }
    set t [dict get $arr block typical]
    if {[catch {spec::cond_norm "[dict get $t corner]/[dict get $t temperature]/[dict get $t vdd]"} tc] || $tc ne $typ} {
        {*}$bad $cfg "*block(typical)*" "block(typical) is '$tc', the table's typical condition (@conditions $kit typ) is '$typ'"
    }
    set pb [lsort -unique [concat [list $tc] [lmap c [dict get $arr block extremes] {spec::cond_norm "[dict get $c corner]/[dict get $c temperature]/[dict get $c vdd]"}]]]
    if {$pb ne $post} {
        {*}$bad $cfg "*block(extremes)*" "the post-layout conditions (block(typical) + block(extremes)) are [join $pb { }], the table's (@conditions $kit post) [join $post { }]"
    }
    foreach id $rows {
        set r [dict get $spec rows $id]
        set where [dict get $r where]
        if {$where eq "layout"} continue
        set fig [dict get $r figure]
        if {![dict exists $arr cace $fig run]} {
            {*}$bad $cfg "*cace(*" "no run measures figure '$fig' of row '$id' (set cace($fig) {run RUN ...})"
        }
        set run [dict get $arr cace $fig run]
        if {![dict exists $arr runs $run]} { {*}$bad $cfg "*cace($fig)*" "cace($fig) names run '$run', which runs() does not hold" }
        set have [spec::run_conds $arr $run]
        set need [spec::required $spec $kit $where pre]
        set miss [lmap c $need {expr {$c in $have ? [continue] : $c}}]
        set extra [lmap c $have {expr {$c in $need ? [continue] : $c}}]
        if {$where eq "typ"} { set extra {} }
        if {[llength $miss] || [llength $extra]} {
            {*}$bad $cfg "*runs($run)*" "run '$run' (row '$id', where $where) is not the table's conditions (@conditions $kit [expr {$where eq "pvt" ? "pvt" : $where}]): missing [expr {[llength $miss] ? [join $miss { }] : "none"}]; extra [expr {[llength $extra] ? [join $extra { }] : "none"}]"
        }
        if {$where eq "mc"} {
            set R [dict get $arr runs $run]
            set bn [dict get $R bench]
            foreach form {short long} {
                set v [dict merge [dict get $arr bench $bn,fixed] [dict get $arr bench $bn,$form]]
                if {[dict exists $R $form]} { set v [dict merge $v [dict get $R $form]] }
                if {[dict exists $R values]} { set v [dict merge $v [dict get $R values]] }
                set ns [expr {[llength [dict get $v chunks]] * [dict get $v mc_runs]}]
                if {$ns < [dict get $r nmin]} {
                    {*}$bad $cfg "*runs($run)*" "run '$run' draws $ns Monte Carlo samples in the $form form, row '$id' needs mc>=[dict get $r nmin]"
                }
            }
        }
    }
}

# ---- the manifest of the brief: every row, cell, bench, view and fault, each with its release --
# spec/manifest.tsv: 'ID | RELEASE | KIT | KIND | REF | WHAT' a line; KIND and REF:
#   row    ROWID                the table's row measured on KIT at every stage it needs: a
#                               binding row met, a stretch row measured
#   cell   BLOCK                BLOCK's sign-off on KIT passed in the run (every step), its
#                               binding rows fixed in the table
#   step   BLOCK STEP,STEP..    those steps of BLOCK's sign-off on KIT passed in the run
#   bench  BLOCK FIG,FIG..      the figures measured on KIT and judged by a row of the table
#   fault  BLOCK FAULT CHK,..   CI planted FAULT in BLOCK on KIT and each named check said miss
#                               (RUN/*/faults.result)
#   report NAME                 RUN/NAME/report.result says 'status pass' (a report made from
#                               measured figures)
# Every row of the table stands in a 'row' item. The file is append-only (git history).
proc spec::read_manifest {mfile tfile tline spec} {
    if {![file readable $mfile] || [file isdirectory $mfile]} { spec::bad $tfile $tline "the manifest $mfile cannot be read" }
    set known [concat [dict get $spec exist] [dict get $spec planned]]
    set steps {cace agree xcheck layout drc kdrc lvs ring match pex rcx post_pex post_rcx xcheck_pex xcheck_rcx spec datasheet}
    set items {}
    set ids [dict create]
    set f [open $mfile]
    fconfigure $f -encoding utf-8
    set n 0
    while {[gets $f l] >= 0} {
        incr n
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        set p [lmap x [split $l |] {string trim $x}]
        if {[llength $p] != 6} { close $f; spec::bad $mfile $n "[llength $p] fields, expected 6 (id | release | kit | kind | ref | what)" }
        lassign $p id rel kit kind ref what
        set ref [regexp -all -inline {\S+} $ref]
        if {![regexp {^[A-Za-z][\w.]*$} $id]} { close $f; spec::bad $mfile $n "bad item id '$id'" }
        if {[dict exists $ids $id]} { close $f; spec::bad $mfile $n "item '$id' twice (first at line [dict get $ids $id])" }
        dict set ids $id $n
        if {$rel ni {1 2 3}} { close $f; spec::bad $mfile $n "item '$id': release '$rel' must be 1, 2 or 3" }
        if {$kit ni $kit::known} { close $f; spec::bad $mfile $n "item '$id': unknown kit '$kit' (known: [join $kit::known {, }])" }
        if {$what eq ""} { close $f; spec::bad $mfile $n "item '$id' says not what it is" }
        set nref [dict get {row 1 cell 1 step 2 bench 2 fault 3 report 1} [expr {$kind in {row cell step bench fault report} ? $kind : "row"}]]
        if {$kind ni {row cell step bench fault report}} { close $f; spec::bad $mfile $n "item '$id': kind '$kind' must be row, cell, step, bench, fault or report" }
        if {[llength $ref] != $nref} { close $f; spec::bad $mfile $n "item '$id': a $kind item's ref has $nref words, not '[join $ref { }]'" }
        set blk [lindex $ref 0]
        switch -- $kind {
            row {
                if {![dict exists $spec rows $blk]} { close $f; spec::bad $mfile $n "item '$id': no row '$blk' in the table" }
            }
            cell - step - bench - fault {
                if {$blk ni $known} { close $f; spec::bad $mfile $n "item '$id': block '$blk' neither exists nor is @planned in the table" }
            }
        }
        if {$kind eq "step"} {
            foreach s [split [lindex $ref 1] ,] {
                if {$s ni $steps} { close $f; spec::bad $mfile $n "item '$id': unknown sign-off step '$s' (steps: [join $steps { }])" }
            }
        }
        if {$kind eq "bench" && $blk in [dict get $spec exist]} {
            set figs [spec::block_figures $blk]
            foreach g [split [lindex $ref 1] ,] {
                if {$g ni $figs} { close $f; spec::bad $mfile $n "item '$id': block '$blk' measures no figure '$g'" }
            }
        }
        if {$kind eq "fault" && $blk in [dict get $spec exist]} {
            variable blockcfg
            if {![dict exists $blockcfg $blk arrays faults [lindex $ref 1]]} {
                close $f; spec::bad $mfile $n "item '$id': block '$blk' plants no fault '[lindex $ref 1]' (faults() in its block.tcl)"
            }
        }
        lappend items [dict create id $id rel $rel kit $kit kind $kind ref $ref what $what line $n]
    }
    close $f
    # every row of the table stands in the manifest
    set named [lmap it $items {expr {[dict get $it kind] eq "row" ? [lindex [dict get $it ref] 0] : [continue]}}]
    foreach id [dict get $spec order] {
        if {$id ni $named} { spec::bad $mfile 1 "row '$id' of the table ([file tail $tfile]:[dict get $spec rows $id line]) stands in no manifest item" }
    }
    # append-only: an item leaves the list on evidence, never by an edit of this file
    set ao [spec::append_only $mfile]
    if {$ao ne "" && $ao ne "untracked"} { spec::bad $mfile 1 "the manifest is append-only: $ao" }
    return [dict create file $mfile items $items]
}
proc spec::block_figures {b} {
    variable blockcfg
    if {![dict exists $blockcfg $b arrays block figures]} { return {} }
    return [dict get $blockcfg $b arrays block figures]
}

# spec::append_only FILE -> "" when every committed version of FILE (git) begins with the one
# before it and the file as it is now begins with the last committed; "untracked" when FILE is
# not under git; else why not (a line deleted or edited)
proc spec::append_only {file} {
    set dir [file dirname [file normalize $file]]
    set name [file tail $file]
    if {[auto_execok git] eq "" || [catch {exec git -C $dir ls-files --error-unmatch -- $name 2>@1}]} { return untracked }
    if {[catch {exec git -C $dir log --format=%H --reverse -- $name} hs]} { return "git log failed: $hs" }
    if {[catch {exec git -C $dir ls-files --full-name -- $name} rel]} { return "git ls-files failed: $rel" }
    set prev ""
    set prevh ""
    foreach h $hs {
        if {[catch {exec -keepnewline git -C $dir show $h:$rel} cur]} { return "commit [string range $h 0 9] removed it" }
        if {$prev ne "" && [string first $prev $cur] != 0} {
            return "commit [string range $h 0 9] changed or deleted what commit [string range $prevh 0 9] wrote (an append-only file)"
        }
        set prev $cur; set prevh $h
    }
    set h [open $file]; fconfigure $h -encoding utf-8; set now [read $h]; close $h
    if {$prev ne "" && [string first $prev $now] != 0} { return "the file as it is now changes or deletes lines of its last commit [string range $prevh 0 9] (an append-only file)" }
    return ""
}

# ---- evidence: what a run folder holds (RUN/*/signoff.result, RUN/*/faults.result) ----------
proc spec::evidence {rundir} {
    set ev [dict create signoff {} faults {}]
    if {$rundir eq ""} { return $ev }
    foreach f [lsort [glob -nocomplain -directory $rundir -- */signoff.result]] {
        set hd {}; set steps [dict create]
        if {[catch {
            foreach l [split [mr::slurp $f] \n] {
                if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
                if {[lindex $l 0] eq "step"} { dict set steps [dict get [lindex $l 1] step] [dict get [lindex $l 1] status] } else { set hd $l }
            }
        }]} continue
        if {![dict exists $hd block] || ![dict exists $hd kit] || ![dict size $steps]} continue
        dict lappend ev signoff [dict create file $f block [dict get $hd block] kit [dict get $hd kit] steps $steps]
    }
    foreach f [lsort [glob -nocomplain -directory $rundir -- */faults.result]] {
        set hd {}
        if {[catch {
            foreach l [split [mr::slurp $f] \n] {
                if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
                if {[lindex $l 0] eq "block"} { set hd $l; continue }
                if {[lindex $l 0] eq "fault" && [dict exists $hd block] && [dict exists $hd kit]} {
                    dict lappend ev faults [dict merge [lrange $l 2 end] [dict create name [lindex $l 1] block [dict get $hd block] kit [dict get $hd kit] file $f]]
                }
            }
        }]} continue
    }
    return $ev
}

# spec::manifest_unmet SPEC RESULTS EVIDENCE -> the manifest's items not met, each the item
# with 'why'
proc spec::manifest_unmet {spec results ev} {
    set out {}
    set fx [dict get $spec fixed]
    foreach it [dict get $spec manifest items] {
        set kit [dict get $it kit]
        set ref [dict get $it ref]
        set why ""
        switch -- [dict get $it kind] {
            row {
                set id [lindex $ref 0]
                set r [dict get $spec rows $id]
                set res [lmap x $results {expr {[dict get $x id] eq $id && [dict get $x kit] eq $kit ? $x : [continue]}}]
                set need [expr {[dict get $r where] eq "mc" ? "pre" : ([dict get $r where] eq "layout" ? "layout" : "pre pex rcx")}]
                if {[dict get $r class] eq "stretch"} { set need [lindex $need 0] }
                foreach st $need {
                    set got [lmap x $res {expr {[dict get $x stage] eq $st ? $x : [continue]}}]
                    if {![llength $got]} { set why "not measured on $kit ($st)"; break }
                    foreach x $got {
                        if {![dict get $x covered]} { set why "not measured over its conditions on $kit ($st)"; break }
                        if {[dict get $r class] eq "binding" && ![dict get $x pass]} { set why "not met on $kit ($st)"; break }
                    }
                    if {$why ne ""} break
                }
            }
            cell - step {
                set b [lindex $ref 0]
                set so [lmap s [dict get $ev signoff] {expr {[dict get $s block] eq $b && [dict get $s kit] eq $kit ? $s : [continue]}}]
                if {![llength $so]} { set why "no sign-off of $b on $kit in the run" } else {
                    set st [dict get [lindex $so end] steps]
                    set want [expr {[dict get $it kind] eq "cell" ? [dict keys $st] : [split [lindex $ref 1] ,]}]
                    set bad [lmap s $want {expr {[dict exists $st $s] && [dict get $st $s] eq "pass" ? [continue] : $s}}]
                    if {[llength $bad]} { set why "sign-off of $b on $kit: [join $bad {, }] not passed" }
                }
                if {$why eq "" && [dict get $it kind] eq "cell"} {
                    set unf [lmap id [dict get $spec order] {expr {[dict get $spec rows $id block] eq $b && [dict get $spec rows $id class] eq "binding" && [dict size $fx] && $id in [dict get $fx unfixed] ? $id : [continue]}}]
                    if {![dict size $fx]} { set why "the table is not fixed" } elseif {[llength $unf]} { set why "rows not fixed: [join $unf {, }]" }
                }
            }
            bench {
                set b [lindex $ref 0]
                foreach g [split [lindex $ref 1] ,] {
                    set hit [lmap x $results {expr {[dict get $x kit] eq $kit && [dict get $spec rows [dict get $x id] block] eq $b && [dict get $spec rows [dict get $x id] figure] eq $g ? 1 : [continue]}}]
                    if {![llength $hit]} { set why "figure $g not measured on $kit"; break }
                }
            }
            fault {
                lassign $ref b fn chks
                set fl [lmap x [dict get $ev faults] {expr {[dict get $x block] eq $b && [dict get $x kit] eq $kit && [dict get $x name] eq $fn ? $x : [continue]}}]
                if {![llength $fl]} { set why "not planted on $kit in the run" } else {
                    set x [lindex $fl end]
                    set by [expr {[dict exists $x caught_by] ? [dict get $x caught_by] : {}}]
                    set miss [lmap c [split $chks ,] {expr {$c in $by ? [continue] : $c}}]
                    if {![dict exists $x verdict] || [dict get $x verdict] ne "caught"} { set why "planted, [expr {[dict exists $x verdict] ? [dict get $x verdict] : "no verdict"}]" } elseif {[llength $miss]} { set why "not caught by [join $miss {, }]" }
                }
            }
            report {
                variable rundir
                set rf [file join $rundir [lindex $ref 0] report.result]
                if {$rundir eq "" || ![file readable $rf] || [catch {dict get [mr::slurp $rf] status} s] || $s ne "pass"} { set why "no report made in the run" }
            }
        }
        if {$why ne ""} { lappend out [dict merge $it [dict create why $why]] }
    }
    return $out
}

# spec::brief_of BRIEF -> {BMIN BMAX}, or {} for '-' (the row is not one of the brief's
# figures), or the error text
proc spec::brief_of {b} {
    set toks [regexp -all -inline {\S+} $b]
    if {$toks eq "-"} { return {} }
    if {[llength $toks] != 2 || ![spec::num [lindex $toks 0]] || ![spec::num [lindex $toks 1]]} {
        return -code error "brief '$b' must be '-' (the row is none of the brief's figures) or 'BMIN BMAX', the brief's own limits in the row's unit ('-' = none), e.g. '10 -' or '- -35'"
    }
    lassign $toks bl bh
    if {$bl eq "-" && $bh eq "-"} { return -code error "brief '$b' gives no figure (a lone '-' marks a row that is none of the brief's figures)" }
    if {$bl ne "-" && $bh ne "-" && $bl >= $bh} { return -code error "brief window '$b' is empty: BMIN must be below BMAX" }
    return $toks
}

# spec::same A B -- numerically equal, relative 1e-9 (the table writes 150e-6 or 0.00015)
proc spec::same {a b} { return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}] }

# spec::factor2 LO HI RLO RHI UNIT REF -> "" when the limit LO..HI is within a factor of 2 of the
# reference limit RLO..RHI (REF, its words in the message: "the brief's >= 10 ratio", "the fixed
# -2..2 %"), else why not. A factor of 2 of the LINEAR quantity: in dB 6.0206 dB either way; a
# window keeps its centre and its half-width moves by a factor of 2 at most; a one-sided limit is
# the reference times 0.5..2 (no sign change; a reference of 0 cannot be scaled). The sides are
# the caller's to check.
proc spec::factor2 {lo hi rlo rhi unit ref} {
    set f2db [expr {20.0 * log10(2.0)}]
    set lim [spec::span $lo $hi $unit]
    if {$unit eq "dB"} {
        # a dB figure is the log of an amplitude ratio: a factor of 2 is 6.0206 dB either way
        foreach side {min max} l [list $lo $hi] bv [list $rlo $rhi] {
            if {$l eq "-"} continue
            set d [expr {abs($l - $bv)}]
            if {$d > $f2db + 1e-9} {
                return "$side $l dB is [format %.4g $d] dB from $ref, a factor of [format %.6g [expr {10 ** ($d / 20.0)}]] in amplitude (a limit moves by a factor of 2 at most, [format %.4f $f2db] dB)"
            }
        }
    } elseif {$rlo ne "-" && $rhi ne "-"} {
        # a window keeps its centre; its half-width moves by a factor of 2 at most
        set bc [expr {($rlo + $rhi) / 2.0}]; set bw [expr {($rhi - $rlo) / 2.0}]
        set c [expr {($lo + $hi) / 2.0}]; set w [expr {($hi - $lo) / 2.0}]
        # relative to the window's size too: a window about 0 has a centre of 0
        if {abs($c - $bc) > 1e-9 * max(abs($bc), $bw)} {
            return "the window $lim is centred on [format %.6g $c], $ref on [format %.6g $bc]: a revised window keeps its centre (its half-width moves by a factor of 2 at most)"
        }
        set q [expr {$w / $bw}]
        if {$q < 0.5 - 1e-9 || $q > 2.0 + 1e-9} {
            return "the window $lim has a half-width of [format %.6g $w], $ref [format %.6g $bw]: a factor of [format %.6g [expr {$q >= 1 ? $q : ($q > 0 ? 1.0 / $q : Inf)}]] (a limit moves by a factor of 2 at most)"
        }
    } else {
        # (picked with if, not expr: the message quotes the figures as the table writes them)
        if {$lo ne "-"} { lassign [list min $lo $rlo] side l bv } else { lassign [list max $hi $rhi] side l bv }
        if {$bv == 0} {
            return "$ref is 0, which no factor can move: give the figure as a window or in another unit"
        }
        # the ratio of the limit to the reference; negative: the limit changed its sign
        set q [expr {double($l) / $bv}]
        if {$q < 0.5 - 1e-9 || $q > 2.0 + 1e-9} {
            if {$q > 0} {
                set fac [format %.6g [expr {$q >= 1 ? $q : 1.0 / $q}]]
            } else {
                set fac "[format %.6g $q], the sign changed"
            }
            return "$side $l $unit against $ref: a factor of $fac (a limit moves by a factor of 2 at most)"
        }
    }
    return ""
}

# spec::check_brief FILE ROW -> ROW with bmin bmax (brief's limits, '-' = none; both ""
# when the row is none of the brief's figures) and mark (confirmed, revised or "").
# The project's rule: "A limit changes once, for a written engineering reason, by a factor
# of 2 at most, with the brief's figure beside it." A factor of 2 of the LINEAR quantity.
proc spec::check_brief {file r} {
    set n [dict get $r line]
    set id [dict get $r id]
    if {[catch {spec::brief_of [dict get $r brief]} b]} { spec::bad $file $n "row '$id': $b" }
    set note [dict get $r note]
    # the marks: 'confirmed: REASON' or 'revised: REASON', REASON up to the next ';'
    set marks [regexp -all -nocase {\m(confirmed|revised)\s*:} $note]
    set mark ""; set reason ""
    if {$marks} {
        regexp -nocase {\m(confirmed|revised)\s*:([^;]*)} $note -> mark reason
        set mark [string tolower $mark]
        set reason [string trim $reason]
    }
    dict set r mark $mark
    dict set r bmin ""; dict set r bmax ""
    if {![llength $b]} {
        if {$note eq ""} {
            spec::bad $file $n "row '$id' is none of the brief's figures (brief '-'): its note must say where the limit comes from"
        }
        # 'revised:' without a brief figure: only a fixed row's recorded revision (check_fixed)
        if {$mark eq "revised"} { dict set r nobrief_revised 1 }
        return $r
    }
    lassign $b bl bh
    dict set r bmin $bl; dict set r bmax $bh
    set lo [dict get $r min]; set hi [dict get $r max]
    set unit [dict get $r unit]
    set lim [spec::span $lo $hi $unit]
    set brf [spec::span $bl $bh $unit]
    # the same sides: a revision moves a limit, it does not drop one or invent one
    if {($lo eq "-") != ($bl eq "-") || ($hi eq "-") != ($bh eq "-")} {
        spec::bad $file $n "row '$id': the limit $lim has not the sides of the brief's $brf (min given iff the brief has one, max iff the brief has one)"
    }
    if {$marks != 1} {
        spec::bad $file $n "row '$id' has a brief figure ($brf): its note must hold exactly one 'confirmed: REASON' or 'revised: REASON' ($marks found)"
    }
    if {[string length $reason] < 15} {
        spec::bad $file $n "row '$id': '$mark:' needs a written reason of 15 characters at least, up to the next ';' (got '$reason')"
    }
    # the factor of 2, side by side
    set why [spec::factor2 $lo $hi $bl $bh $unit "the brief's $brf"]
    if {$why ne ""} { spec::bad $file $n "row '$id': $why" }
    # confirmed: the brief's own limits; revised: other limits
    set same 1
    foreach l [list $lo $hi] bv [list $bl $bh] {
        if {$l ne "-" && ![spec::same $l $bv]} { set same 0 }
    }
    if {$same && $mark eq "revised"} {
        spec::bad $file $n "row '$id' says 'revised:' but its limit $lim is the brief's own ($brf): a limit kept as the brief gave it says 'confirmed: REASON'"
    }
    if {!$same && $mark eq "confirmed"} {
        spec::bad $file $n "row '$id' says 'confirmed:' but its limit $lim differs from the brief's $brf: a changed limit says 'revised: REASON'"
    }
    return $r
}

# spec::sha256 TEXTS -> the sha256 (hex) of each text, in order. One sha256sum for them all
# (the checker runs many times in the tests: a process a row would be most of its time);
# each text goes through a file, written as UTF-8 bytes, so any character goes.
proc spec::sha256 {texts} {
    if {![llength $texts]} { return {} }
    set names {}
    set err [catch {
        foreach t $texts {
            set h [file tempfile name]
            lappend names $name
            fconfigure $h -translation binary
            puts -nonewline $h [encoding convertto utf-8 $t]
            close $h
        }
        exec sha256sum -- {*}$names
    } out]
    foreach name $names { file delete -- $name }
    if {$err} { puts stderr "error: cannot fingerprint the rows (sha256sum): $out"; exit 2 }
    set out [split [string trim $out] \n]
    return [lmap t $texts line $out {
        # sha256sum marks a file name it had to escape with a leading '\'
        if {![regexp {^\\?([0-9a-f]{64})\s} $line -> d]} {
            puts stderr "error: sha256sum said '$line', not a digest"; exit 2
        }
        set d
    }]
}

# spec::read_fixed FFILE -> dict id {sha S line N ?old OLDROW oldsha S0 revline N2?} (comments '#'
# and blank lines skipped). A line 'ID SHA256' fixes a row; a later line 'ID SHA256 rev OLDROW'
# records its one revision: OLDROW, the row's 10 fields as they were fixed (their sha256 must
# be the first line's), SHA256 the row as revised. A row is revised once at most.
proc spec::read_fixed {ffile} {
    set f [open $ffile]
    fconfigure $f -encoding utf-8
    set n 0
    set out [dict create]
    while {[gets $f l] >= 0} {
        incr n
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        set rev ""
        if {[regexp {^(\S+)\s+(\S+)\s+rev\s+(\S.*)$} $t -> id d rev]} {
            set toks [list $id $d]
        } else {
            set toks [regexp -all -inline {\S+} $t]
        }
        if {[llength $toks] != 2} { close $f; spec::bad $ffile $n "[llength $toks] fields, expected 'ID SHA256' (or 'ID SHA256 rev OLDROW')" }
        lassign $toks id d
        if {![regexp {^[A-Za-z][\w.]*$} $id]} { close $f; spec::bad $ffile $n "bad row id '$id'" }
        if {![regexp {^[0-9a-fA-F]{64}$} $d]} { close $f; spec::bad $ffile $n "fingerprint of '$id' is not a sha256 (64 hex digits): '$d'" }
        set d [string tolower $d]
        if {$rev eq ""} {
            if {[dict exists $out $id]} {
                close $f; spec::bad $ffile $n "row '$id' fixed twice (first at line [dict get $out $id line])"
            }
            dict set out $id [dict create sha $d line $n]
            continue
        }
        # a revision: of a row fixed before it, once
        if {![dict exists $out $id]} { close $f; spec::bad $ffile $n "a revision of row '$id', which no line above fixes" }
        if {[dict exists $out $id revline]} {
            close $f; spec::bad $ffile $n "row '$id' revised a second time (first revision at line [dict get $out $id revline]): a limit changes once"
        }
        set fields [lmap x [split $rev |] {string trim $x}]
        if {[llength $fields] != 10 || [lindex $fields 0] ne $id} {
            close $f; spec::bad $ffile $n "the revision of '$id' must hold the row as it was fixed: its 10 fields joined by '|'"
        }
        set old "[join $fields |]\n"
        if {[lindex [spec::sha256 [list $old]] 0] ne [dict get $out $id sha]} {
            close $f; spec::bad $ffile $n "the revision of '$id' quotes a row that is not the one fixed at line [dict get $out $id line] (its sha256 differs)"
        }
        dict set out $id [dict merge [dict get $out $id] [dict create old $fields oldsha [dict get $out $id sha] sha $d revline $n]]
    }
    close $f
    return $out
}

# spec::check_revision FILE ROW OLDFIELDS -> "" or why the revision of a fixed row is refused:
# its note says 'revised: REASON'; each limit side is kept and moves by a factor of 2 at most
# (dB: 6.02 dB; a window: its half-width, centre kept); a row whose fixed limit already
# differed from the brief's changed once already
proc spec::check_revision {r old} {
    lassign $old - - - - - olo ohi unit obrief
    if {[dict get $r mark] ne "revised"} { return "its note must say 'revised: REASON' (the reason of the revision)" }
    if {$unit ne [dict get $r unit]} { return "its unit changed ($unit -> [dict get $r unit])" }
    set lo [dict get $r min]; set hi [dict get $r max]
    if {($lo eq "-") != ($olo eq "-") || ($hi eq "-") != ($ohi eq "-")} { return "its limit's sides changed ([spec::span $olo $ohi $unit] -> [spec::span $lo $hi $unit])" }
    if {$obrief ne [dict get $r brief]} { return "the brief's figure changed ($obrief -> [dict get $r brief])" }
    set b [dict get $r bmin]
    if {$b ne "" || [dict get $r bmax] ne ""} {
        foreach l [list $olo $ohi] bv [list [dict get $r bmin] [dict get $r bmax]] {
            if {$l ne "-" && ![spec::same $l $bv]} { return "its limit [spec::span $olo $ohi $unit] had already changed from the brief's (a limit changes once)" }
        }
    }
    return [spec::factor2 $lo $hi $olo $ohi $unit "the fixed [spec::span $olo $ohi $unit]"]
}

# spec::check_fixed FILE SPEC FFILE FIXLINE MODE -> SPEC with 'fixed' and 'notes' set, and
# every row's fingerprint (sha). The mark: "the checker refuses any change to a binding row
# after the mark". A fixed row must be there unchanged; every binding row with a brief figure
# must be fixed; a binding row without one (a cell's rows, added later) is only noted.
proc spec::check_fixed {file spec ffile fixline mode} {
    set rows [dict get $spec rows]
    set order [dict get $spec order]
    if {[file exists $ffile]} {
        if {![file readable $ffile] || [file isdirectory $ffile]} {
            spec::bad $file $fixline "the fixed rows' file $ffile cannot be read"
        }
        set listed [spec::read_fixed $ffile]
    } elseif {$mode eq "fix"} {
        set listed [dict create]
    } else {
        spec::bad $file $fixline "the fixed rows' file $ffile does not exist (write it with 'tclsh flow/spec_check.tcl -fix $file')"
    }
    set extra_notes {}
    # the fingerprints are append-only: no committed line is ever deleted or edited (git; a
    # file git does not track has no history to hold it to)
    if {[file exists $ffile]} {
        set ao [spec::append_only $ffile]
        if {$ao ne "" && $ao ne "untracked"} { spec::bad $ffile 1 "the fingerprints are append-only: $ao" }
    }
    set shas [spec::sha256 [lmap id $order {dict get $rows $id canon}]]
    foreach id $order sha $shas { dict set rows $id sha $sha }
    dict for {id fx} $listed {
        set fl [dict get $fx line]
        if {![dict exists $rows $id]} {
            spec::bad $file $fixline "row '$id' was fixed ($ffile:$fl) and is gone"
        }
        if {[dict get $rows $id sha] ne [dict get $fx sha]} {
            if {[dict exists $fx revline]} {
                spec::bad $file [dict get $rows $id line] "row '$id' changed after its revision ($ffile:[dict get $fx revline]): a fixed row is revised once"
            }
            spec::bad $file [dict get $rows $id line] "row '$id' changed after the table was fixed ($ffile:$fl); a revision is recorded with 'tclsh flow/spec_check.tcl -revise [file tail $file] $id'"
        }
        if {[dict exists $fx old]} {
            set why [spec::check_revision [dict get $rows $id] [dict get $fx old]]
            if {$why ne ""} { spec::bad $ffile [dict get $fx revline] "the revision of row '$id' is refused: $why" }
            dict set rows $id was [spec::span [lindex [dict get $fx old] 5] [lindex [dict get $fx old] 6] [lindex [dict get $fx old] 7]]
        }
    }

    set unfixed {}
    set notes $extra_notes
    foreach id $order {
        set r [dict get $rows $id]
        if {[dict get $r class] ne "binding" || [dict exists $listed $id]} continue
        lappend unfixed $id
        if {$mode eq "fix"} continue
        if {[dict get $r bmin] ne "" || [dict get $r bmax] ne ""} {
            spec::bad $file [dict get $r line] "row '$id' holds a brief figure and is not fixed (no fingerprint in $ffile): every brief row is fixed at the mark"
        }
        lappend notes "note: row $id: not fixed yet (no fingerprint in $ffile)"
    }
    dict set spec rows $rows
    dict set spec notes $notes
    dict set spec fixed [dict create file $ffile line $fixline listed $listed unfixed $unfixed]
    return $spec
}

# spec::read_meas FILE -> dict: block stage kind typical figs {{fig cond value line} ...}
proc spec::read_meas {file} {
    if {![file readable $file]} { puts stderr "error: $file: cannot read"; exit 2 }
    set m [dict create file $file figs {}]
    set f [open $file]
    set n 0
    while {[gets $f l] >= 0} {
        incr n
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        if {[catch {lindex $l 0} key]} { spec::bad $file $n "unreadable line" }
        switch -- $key {
            block - typical { dict set m $key [lindex $l 1] }
            engine {
                if {[lindex $l 1] ni {fallback cace magic}} { spec::bad $file $n "engine must be fallback, cace (with its version) or magic (a layout figure)" }
                dict set m engine [lrange $l 1 end]
            }
            kind {
                if {[lindex $l 1] ni {corners mc layout}} { spec::bad $file $n "kind must be corners, mc or layout" }
                dict set m kind [lindex $l 1]
            }
            stage {
                if {[lindex $l 1] ni {pre pex rcx layout}} { spec::bad $file $n "stage must be pre, pex, rcx or layout" }
                dict set m stage [lindex $l 1]
            }
            kit {
                if {[lindex $l 1] ni $kit::known} { spec::bad $file $n "unknown kit '[lindex $l 1]'" }
                dict set m kit [lindex $l 1]
            }
            netlist {
                # the netlist the figures were simulated on: PATH SHA256
                if {[llength $l] != 3 || ![regexp {^[0-9a-f]{64}$} [lindex $l 2]]} { spec::bad $file $n "expected 'netlist PATH SHA256'" }
                dict set m netlist [lrange $l 1 2]
                dict set m netline $n
            }
            fig {
                if {[llength $l] != 4} { spec::bad $file $n "expected 'fig NAME CONDITION VALUE'" }
                set v [lindex $l 3]
                if {![spec::finite $v]} {
                    spec::bad $file $n "figure [lindex $l 1] at [lindex $l 2] is not a finite number: '$v'"
                }
                dict lappend m figs [list {*}[lrange $l 1 3] $n]
            }
            default { spec::bad $file $n "unknown line '$key'" }
        }
    }
    close $f
    foreach k {block stage kind typical} {
        if {![dict exists $m $k]} { spec::bad $file 1 "missing '$k' line" }
    }
    if {![llength [dict get $m figs]]} { spec::bad $file 1 "no figure" }
    if {([dict get $m stage] eq "layout") != ([dict get $m kind] eq "layout")} {
        spec::bad $file [spec::line_of $file stage*] "stage [dict get $m stage] with kind [dict get $m kind]: a layout figure is stage layout, kind layout"
    }
    # the typical condition must be one of the conditions measured (corner runs)
    if {[dict get $m kind] eq "corners"} {
        set conds [lsort -unique [lmap fc [dict get $m figs] {lindex $fc 1}]]
        if {[dict get $m typical] ni $conds} {
            spec::bad $file [spec::line_of $file typical*] "typical condition '[dict get $m typical]' matches none measured ([join $conds {, }])"
        }
    }
    return $m
}
# spec::provenance M -- a post-layout figure names the extracted netlist it was simulated on
# ('netlist PATH SHA256'), and that netlist is the extraction step's output, with its
# parasitics, unchanged since (mr::extracted_check). The gate's, not the datasheet's: refused (2),
# or not judged (4) when the netlist is gone.
proc spec::provenance {m} {
    set file [dict get $m file]
    if {[dict get $m stage] in {pex rcx}} {
        if {![dict exists $m netlist]} {
            spec::bad $file 1 "a [dict get $m stage] figure names no netlist ('netlist PATH SHA256'): what was simulated is unknown"
        }
        lassign [dict get $m netlist] np nsha
        if {![file readable $np]} {
            puts stderr "error: $file:[dict get $m netline]: the netlist $np it was simulated on is gone: not judged"
            exit 4
        }
        set now [mr::sha256_file $np]
        if {$now ne $nsha} { spec::bad $file [dict get $m netline] "the netlist $np changed since it was simulated (sha256 $now, recorded $nsha)" }
        set why [mr::extracted_check [dict get $m stage] $np]
        if {$why ne ""} { spec::bad $file [dict get $m netline] "a [dict get $m stage] figure simulated on $np, which is not the extraction's output: $why" }
    }
}

proc spec::line_of {file pattern} {
    set n 0
    set f [open $file]
    while {[gets $f l] >= 0} { incr n; if {[string match $pattern $l]} { close $f; return $n } }
    close $f
    return 1
}

proc spec::margin {r v} {
    set lo [dict get $r min]; set hi [dict get $r max]
    set m Inf
    if {$hi ne "-"} { set m [expr {min($m, $hi - $v)}] }
    if {$lo ne "-"} { set m [expr {min($m, $v - $lo)}] }
    return $m
}

# spec::span LO HI UNIT -- a limit as printed: "59.5..80.5 %", ">= 10 ratio", "<= -35 dB"
proc spec::span {lo hi unit} {
    set s [expr {$lo ne "-" && $hi ne "-" ? "$lo..$hi" : ($lo ne "-" ? ">= $lo" : "<= $hi")}]
    return "$s $unit"
}
proc spec::limit {r} {
    set s [spec::span [dict get $r min] [dict get $r max] [dict get $r unit]]
    if {[dict exists $r nmin]} { append s " (n >= [dict get $r nmin])" }
    return $s
}
# spec::brief R -- the brief's figure as printed beside the limit: "brief >= 10 ratio",
# "brief <= -35 dB (revised)", or "-" for a row that is none of the brief's figures
proc spec::brief {r} {
    # a fixed row's revision: the limit it was fixed with, beside the new one
    set was [expr {[dict exists $r was] ? " (was [dict get $r was])" : ""}]
    if {![dict exists $r bmin] || ([dict get $r bmin] eq "" && [dict get $r bmax] eq "")} { return [expr {$was eq "" ? "-" : "-$was"}] }
    set s "brief [spec::span [dict get $r bmin] [dict get $r bmax] [dict get $r unit]]"
    if {[dict get $r mark] eq "revised"} { append s " (revised)" }
    return "$s$was"
}

# spec::evaluate SPEC MEASLIST -> list of results, each a dict:
#   id stage typ worst corner margin pass n ?samples?
proc spec::evaluate {spec measlist} {
    set out {}
    # report stages in flow order: pre-layout, extracted C, extracted R+C
    set measlist [lsort -command {apply {{a b} {
        set r {pre 0 pex 1 rcx 2 layout 3}
        expr {[dict get $r [dict get $a stage]] - [dict get $r [dict get $b stage]]}
    }}} $measlist]
    dict for {id r} [dict get $spec rows] {
        set where [dict get $r where]
        set kind [dict get {mc mc layout layout typ corners pvt corners} $where]
        foreach m $measlist {
            if {[dict get $m block] ne [dict get $r block] || [dict get $m kind] ne $kind} continue
            set typ ""; set worst ""; set corner ""; set wm Inf; set n 0
            set fig [dict get $r figure]
            # the kit the figures were measured on, and the conditions the table requires there
            set mkit [expr {[dict exists $m kit] ? [dict get $m kit] : [spec::block_kit [dict get $m block]]}]
            if {[catch {spec::required $spec $mkit $where [dict get $m stage]} need]} {
                spec::bad [dict get $m file] 1 "row '$id' cannot be judged on kit '$mkit': $need"
            }
            set have {}
            foreach fc [dict get $m figs] {
                lassign $fc f cond v line
                if {$f ne $fig} continue
                if {$cond eq [dict get $m typical]} { set typ $v }
                if {$where eq "typ" && $cond ne [dict get $m typical]} continue
                lappend have [expr {$kind eq "layout" || [catch {spec::cond_norm $cond} cn] ? $cond : $cn}]
                if {$where eq "mc" && $v < 0} {
                    spec::bad [dict get $m file] $line "Monte Carlo figure $f is negative ($v): abs(mean) + 3 sigma cannot be"
                }
                incr n
                set mg [spec::margin $r $v]
                if {$mg < $wm} { set wm $mg; set worst $v; set corner $cond }
            }
            if {$n == 0} continue
            set missing [lmap c $need {expr {$c in $have ? [continue] : $c}}]
            set res [dict create id $id stage [dict get $m stage] typ $typ worst $worst kit $mkit \
                corner $corner margin $wm pass [expr {$wm >= 0}] n $n why "" \
                covered [expr {![llength $missing]}] missing $missing file [dict get $m file]]
            if {$where eq "mc"} {
                dict set res typ $worst
                # the sample count of the figure at its worst condition: FIG.n, distinct samples
                set ns ""
                foreach fc [dict get $m figs] {
                    if {[lindex $fc 0] eq "$fig.n" && [lindex $fc 1] eq $corner} { set ns [lindex $fc 2] }
                }
                if {$ns eq ""} {
                    # without its sample count the figure is not judged: treated as unmeasured
                    continue
                }
                dict set res samples $ns
                if {$ns < [dict get $r nmin]} {
                    dict set res pass 0
                    dict set res why "[format %g $ns] samples < [dict get $r nmin]"
                }
            }
            lappend out $res
        }
    }
    return $out
}

proc spec::fmt {v} {
    if {$v eq ""} { return "-" }
    if {[string is double -strict $v]} { return [format %.4g $v] }
    return $v
}

# spec::scope SPEC BLOCK ROWS MEASLIST -> the binding rows that must be measured, each
# {id stages}: -rows given: those rows, any one stage; else the binding rows of BLOCK (or of
# every existing block), at pre, pex and rcx (typ, pvt) or pre (mc)
proc spec::scope {spec blk rows} {
    set out {}
    if {[llength $rows]} {
        foreach id $rows { lappend out [list $id any] }
        return $out
    }
    foreach id [dict get $spec order] {
        set r [dict get $spec rows $id]
        if {[dict get $r class] ne "binding"} continue
        set b [dict get $r block]
        if {$b ni [dict get $spec exist]} continue
        if {$blk ne "" && $b ne $blk} continue
        lappend out [list $id [dict get {mc pre layout layout typ {pre pex rcx} pvt {pre pex rcx}} [dict get $r where]]]
    }
    return $out
}

# spec::report SPEC RESULTS SCOPE -> {text unmet failed unjudged}
#   unmet: binding rows not met or not measured; failed: measured binding rows that miss;
#   unjudged: rows in SCOPE not measured at a stage they must be
proc spec::report {spec results scope} {
    set fmt "%-13s %-5s %-7s %10s %10s %-16s %-20s %10s %-5s %s"
    set lines {}
    lappend lines [format $fmt row stage class typical worst "worst corner" limit margin ok "brief"]
    set failed {}
    set unmet {}
    set unjudged {}
    set scoped [lmap s $scope {lindex $s 0}]
    foreach id [dict get $spec order] {
        set r [dict get $spec rows $id]
        set got {}
        set short {}
        foreach res $results {
            if {[dict get $res id] ne $id} continue
            set ok [expr {[dict get $res pass] ? "pass" : "FAIL"}]
            if {![dict get $res pass] && [dict get $r class] eq "binding"} { lappend failed $id }
            set margin [spec::fmt [dict get $res margin]]
            if {[dict get $res why] ne ""} { set margin [dict get $res why] }
            # a figure not measured over every condition the table requires is not judged
            if {[dict get $res covered]} { lappend got [dict get $res stage] } else {
                set miss [dict get $res missing]
                lappend short "[dict get $res stage]: [llength $miss] conditions missing ([join [lrange $miss 0 3] {, }][expr {[llength $miss] > 4 ? ", ..." : ""}])"
                if {[dict get $res pass]} { set ok "n/c" }
            }
            lappend lines [format $fmt $id [dict get $res stage] [dict get $r class] [spec::fmt [dict get $res typ]] \
                [spec::fmt [dict get $res worst]] [dict get $res corner] \
                "[spec::limit $r]" $margin $ok [spec::brief $r]]
        }
        if {![llength $got]} {
            lappend lines [format $fmt $id - [dict get $r class] - - - "[spec::limit $r]" - "n/m" [spec::brief $r]]
        }
        set k [lsearch -exact $scoped $id]
        if {$k >= 0} {
            set need [lindex $scope $k 1]
            if {$need eq "any"} {
                set missing [expr {[llength $got] ? {} : [list "any stage"]}]
            } else {
                set missing [lmap s $need {expr {$s in $got ? [continue] : $s}}]
            }
            if {[llength $missing]} { lappend unjudged "$id (not measured: [join $missing {, }][expr {[llength $short] ? "; not over the table's conditions: [join $short {; }]" : ""}])" }
        }
        if {[dict get $r class] ne "binding"} continue
        if {$id in $failed} { lappend unmet "$id: not met" } elseif {![llength $got]} {
            lappend unmet "$id: not measured yet ([dict get $r note])"
        }
    }
    return [list [join $lines \n] $unmet [lsort -unique $failed] $unjudged]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh flow/spec_check.tcl SPEC.tsv ?-block BLOCK? ?-rows ID,ID? ?-run DIR? ?MEAS ...?\n\
       tclsh flow/spec_check.tcl -table-only SPEC.tsv\n       tclsh flow/spec_check.tcl -fix SPEC.tsv\n\
       tclsh flow/spec_check.tcl -revise SPEC.tsv ROWID ?-from OLDTABLE?"
    if {[llength $argv] < 1} { puts stderr $usage; exit 2 }
    if {[lindex $argv 0] eq "-table-only"} {
        # the table alone, measured nothing: 0 when every check of the table holds
        if {[llength $argv] != 2} { puts stderr $usage; exit 2 }
        set spec [spec::parse [lindex $argv 1]]
        foreach l [dict get $spec notes] { puts $l }
        set rows [dict get $spec rows]
        set nb [llength [lmap id [dict get $spec order] {expr {[dict get $rows $id class] eq "binding" ? $id : [continue]}}]]
        set nbrief [llength [lmap id [dict get $spec order] {expr {[spec::brief [dict get $rows $id]] ne "-" ? $id : [continue]}}]]
        set fx [dict get $spec fixed]
        set fixed [expr {[dict size $fx] ? "[dict size [dict get $fx listed]] rows fixed in [dict get $fx file]" : "not fixed"}]
        puts "spec table: ok ([llength [dict get $spec order]] rows, $nb binding, $nbrief with a brief figure; $fixed)"
        exit 0
    }
    if {[lindex $argv 0] eq "-fix"} {
        # the fixed mark: append the fingerprint of every binding row not yet listed; an
        # existing line is never rewritten (a fixed row that changed is refused by parse)
        if {[llength $argv] != 2} { puts stderr $usage; exit 2 }
        set table [lindex $argv 1]
        set spec [spec::parse $table fix]
        set fx [dict get $spec fixed]
        set ffile [dict get $fx file]
        set add [dict get $fx unfixed]
        if {![llength $add]} {
            puts "spec -fix: nothing to add, every binding row is fixed in $ffile"
            exit 0
        }
        set text ""
        if {![file exists $ffile]} {
            append text "# fingerprints of the rows of [file tail $table] fixed at the mark: ID SHA256, the sha256 of the\n"
            append text "# row's 10 fields trimmed and joined by '|' with a final newline. Written by\n"
            append text "# 'tclsh flow/spec_check.tcl -fix [file tail $table]', appended to, never rewritten.\n"
        } elseif {[file size $ffile] > 0} {
            # an existing last line without its newline gets one, so the new line stands apart
            set h [open $ffile rb]; seek $h -1 end; set last [read $h 1]; close $h
            if {$last ne "\n"} { append text "\n" }
        }
        foreach id $add { append text "$id [dict get $spec rows $id sha]\n" }
        set h [open $ffile a]
        fconfigure $h -translation lf -encoding utf-8
        puts -nonewline $h $text
        close $h
        puts "spec -fix: added [llength $add] fingerprints to $ffile:"
        foreach id $add { puts "  $id [dict get $spec rows $id sha]" }
        exit 0
    }
    if {[lindex $argv 0] eq "-revise"} {
        # a fixed row's one revision: 'ID SHA256 rev OLDROW' appended, OLDROW the row as it was
        # fixed, read from the table's last commit (git) or from -from FILE
        if {[llength $argv] ni {3 5} || ([llength $argv] == 5 && [lindex $argv 3] ne "-from")} { puts stderr $usage; exit 2 }
        lassign $argv - table id - from
        set tabs [file normalize $table]
        if {$from eq ""} {
            set dir [file dirname $tabs]
            if {[catch {exec git -C $dir ls-files --full-name -- [file tail $tabs]} rel] || $rel eq ""
                || [catch {exec -keepnewline git -C $dir show HEAD:$rel} oldtext]} {
                puts stderr "error: $table: no committed version to take row '$id' from (git); give -from OLDTABLE"; exit 2
            }
        } else {
            if {[catch {mr::slurp $from} oldtext]} { puts stderr "error: $from: cannot read"; exit 2 }
        }
        set old ""
        foreach l [split $oldtext \n] {
            set p [lmap x [split $l |] {string trim $x}]
            if {[llength $p] == 10 && [lindex $p 0] eq $id} { set old [join $p |] }
        }
        if {$old eq ""} { puts stderr "error: no row '$id' in the table's committed version"; exit 2 }
        # the table as it is must parse but for this row's fingerprint: parse in fix mode after
        # writing nothing; the checks run again on the next parse with the revision recorded
        set ffline [spec::line_of $table @fixed*]
        if {![regexp -line {^@fixed\s+(\S+)\s*$} [mr::slurp $table] -> fx]} { puts stderr "error: $table: no '@fixed FILE' line"; exit 2 }
        set ffile [file join [file dirname $table] $fx]
        set listed [spec::read_fixed $ffile]
        if {![dict exists $listed $id]} { puts stderr "error: $ffile: row '$id' is not fixed: nothing to revise (-fix fixes it)"; exit 2 }
        if {[dict exists $listed $id revline]} { puts stderr "error: $ffile:[dict get $listed $id revline]: row '$id' is revised already: a limit changes once"; exit 2 }
        if {[lindex [spec::sha256 [list "$old\n"]] 0] ne [dict get $listed $id sha]} {
            puts stderr "error: row '$id' of the committed table is not the row fixed in $ffile:[dict get $listed $id line]"; exit 2
        }
        # the new row's fingerprint, from the table as it is now
        set new ""
        foreach l [split [mr::slurp $table] \n] {
            set p [lmap x [split $l |] {string trim $x}]
            if {[llength $p] == 10 && [lindex $p 0] eq $id} { set new "[join $p |]\n" }
        }
        if {$new eq ""} { puts stderr "error: $table: no row '$id'"; exit 2 }
        set h [open $ffile rb]; set all [read $h]; close $h
        set line "$id [lindex [spec::sha256 [list $new]] 0] rev $old\n"
        set h [open $ffile a]
        fconfigure $h -translation lf -encoding utf-8
        puts -nonewline $h [expr {$all ne "" && [string index $all end] ne "\n" ? "\n$line" : $line}]
        close $h
        # the whole table again, with the revision: a refused revision is taken back
        set rc [catch {exec [info nameofexecutable] [info script] -table-only $table 2>@1} msg]
        if {$rc} {
            set h [open $ffile wb]; puts -nonewline $h $all; close $h
            puts stderr "$msg\nspec -revise: refused, $ffile left as it was"
            exit 2
        }
        puts "spec -revise: row $id revised ([string trim $line])"
        exit 0
    }
    set spec [spec::parse [lindex $argv 0]]
    foreach l [dict get $spec notes] { puts $l }
    set blk ""; set rows {}; set files {}
    set spec::rundir ""
    set args [lrange $argv 1 end]
    while {[llength $args]} {
        set a [lindex $args 0]
        switch -- $a {
            -block { set blk [lindex $args 1]; set args [lrange $args 2 end]
                     if {$blk ni [dict get $spec exist]} { puts stderr "error: -block '$blk': no such block"; exit 2 } }
            -rows  { set rows [split [lindex $args 1] ,]; set args [lrange $args 2 end]
                     foreach id $rows { if {![dict exists $spec rows $id]} { puts stderr "error: -rows: no row '$id' in [lindex $argv 0]"; exit 2 } } }
            -run   { set spec::rundir [lindex $args 1]; set args [lrange $args 2 end]
                     if {![file isdirectory $spec::rundir]} { puts stderr "error: -run '$spec::rundir': no such run folder"; exit 2 } }
            default { lappend files $a; set args [lrange $args 1 end] }
        }
    }
    set ml {}
    foreach f $files {
        set m [spec::read_meas $f]
        spec::provenance $m
        if {[dict get $m block] ni [dict get $spec exist]} {
            spec::bad $f [spec::line_of $f block*] "unknown block '[dict get $m block]' (blocks: [join [dict get $spec exist] {, }])"
        }
        lappend ml $m
    }
    set scope [spec::scope $spec $blk $rows]
    set results [spec::evaluate $spec $ml]
    lassign [spec::report $spec $results $scope] text unmet failed unjudged
    if {[llength $rows]} { set failed [lmap id $failed {expr {$id in $rows ? $id : [continue]}}] }
    # a block signs off against fixed rows: a binding row of the block not fixed is not judged
    if {$blk ne "" && [dict size [dict get $spec fixed]]} {
        foreach id [dict get $spec fixed unfixed] {
            if {[dict get $spec rows $id block] eq $blk} { lappend unjudged "$id (not fixed: 'tclsh flow/spec_check.tcl -fix spec/spec.tsv' fixes it before the block signs off)" }
        }
    }
    puts $text
    puts ""
    set mitems {}
    if {[dict size [dict get $spec manifest]] && $blk eq "" && ![llength $rows]} {
        # the whole brief: the manifest's items not met, by release, with the evidence of the run
        set mitems [spec::manifest_unmet $spec $results [spec::evidence $spec::rundir]]
        set byrel {}
        foreach rel {1 2 3} { lappend byrel "release $rel: [llength [lmap it $mitems {expr {[dict get $it rel] == $rel ? 1 : [continue]}}]]" }
        puts "unmet list ([llength $mitems] of [llength [dict get $spec manifest items]] items of the brief; [join $byrel {, }]; table release [dict get $spec release]; evidence: [expr {$spec::rundir eq "" ? "none (no -run)" : $spec::rundir}]):"
        foreach rel {1 2 3} {
            set these [lmap it $mitems {expr {[dict get $it rel] == $rel ? $it : [continue]}}]
            if {![llength $these]} continue
            puts "  release $rel ([llength $these]):"
            foreach it $these { puts [format "    %-26s %-5s %-10s %s -- %s" [dict get $it id] [dict get $it kind] [dict get $it kit] [dict get $it what] [dict get $it why]] }
        }
    } else {
        puts "unmet list ([llength $unmet] binding rows, release [dict get $spec release]):"
        foreach u $unmet { puts "  $u" }
    }
    # the unmet list may hold only rows of blocks that do not exist yet
    set own {}
    foreach u $unmet {
        set id [lindex [split $u :] 0]
        if {[dict get $spec rows $id block] in [dict get $spec exist]} { lappend own $id }
    }
    if {[llength $failed]} {
        puts "spec check: FAIL (measured binding rows missed: [join $failed {, }])"
        exit 1
    }
    if {![llength $ml]} {
        puts "spec check: NOT JUDGED (nothing measured: no .meas file given)"
        exit 4
    }
    if {[llength $unjudged]} {
        puts "spec check: NOT JUDGED (binding rows not measured: [join $unjudged {; }])"
        exit 4
    }
    if {![llength $rows] && $blk eq "" && [llength $own]} {
        puts "spec check: NOT JUDGED (rows of existing blocks in the unmet list: [join $own {, }])"
        exit 4
    }
    if {![llength $rows] && $blk eq "" && [dict get $spec release] >= 1} {
        set due [lmap it $mitems {expr {[dict get $it rel] <= [dict get $spec release] ? [dict get $it id] : [continue]}}]
        if {[llength $unmet] || [llength $due]} {
            puts "spec check: FAIL (release [dict get $spec release] allows no unmet item: [llength $unmet] rows, [llength $due] items of the manifest)"
            exit 1
        }
    }
    set left [expr {[dict size [dict get $spec manifest]] && $blk eq "" && ![llength $rows] ? "; [llength $mitems] items of the brief unmet, table release [dict get $spec release]" : ""}]
    puts "spec check: pass ([expr {[llength $rows] ? "rows [join $rows {, }]" : ($blk ne "" ? "every binding row of $blk" : "every binding row of every block")}] measured and met$left)"
}
