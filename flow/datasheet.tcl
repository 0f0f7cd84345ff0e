#!/usr/bin/env tclsh
# datasheet.tcl -- write blocks/BLOCK/datasheet.md from a sign-off run folder.
#
#   tclsh flow/datasheet.tcl BLOCK RUNDIR ?OUT.md?
#
# Every figure comes from the run: the .meas and .rows files of the benches (RUNDIR/sim), the
# layout steps' .result files, signoff.result, agree.txt (CACE and the fallback side by side)
# and xcheck.txt (the independent cross-check). The pins, their ranges and the bias the user
# feeds come from block.tcl (block(pins), block(bias)). Nothing is typed in.
#
# The plots (PNG, flow/plot.tcl) go to a folder plots/ beside OUT.md, named by the markdown
# with a relative path: transfer.png, error_ratio.png, error_compliance.png,
# error_compliance_rcx.png.
#
# Fail closed: once RUNDIR/signoff.result is found, OUT.md and those plots are deleted first;
# an input the datasheet needs that is missing, unreadable or malformed (a .meas file of a
# run of block.tcl, a .rows file a plot needs, agree.txt with the CACE engine, xcheck.txt, the
# pins) stops it with exit 2, naming the file (and the line), and nothing is written. The
# output holds no date and no time: the same run folder gives the same bytes (the PNGs too).

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] spec_check.tcl]
source [file join [file dirname [info script]] plot.tcl]

if {[llength $argv] < 2 || [llength $argv] > 3} { mr::die 2 "usage: tclsh flow/datasheet.tcl BLOCK RUNDIR ?OUT.md?" }
lassign $argv blk run outmd
set config [mr::load_block $blk]
set bname $block(name)
if {$outmd eq ""} { set outmd [file join $block(dir) datasheet.md] }
set outmd [file normalize $outmd]
set run [file normalize $run]
set sres [file join $run signoff.result]
if {![file exists $sres]} { mr::die 2 "error: $sres not found: run 'make signoff' (flow/signoff.tcl) first" }

# ---- what this writes: nothing is touched until every input has been read and checked (bad
# input destroys nothing: the datasheet and plots already there stay as they were)
set pdir [file join [file dirname $outmd] plots]
set plotnames {transfer.png error_ratio.png error_compliance.png error_compliance_rcx.png}

interp alias {} slurp {} mr::slurp
proc f2 {v {fmt %.2f}} { if {$v eq "" || ![string is double -strict $v]} { return "-" }; return [format $fmt $v] }

# the sign-off's steps that did not pass: named beside a missing input (the likely reason)
set failed_steps {}
proc why_missing {} {
    global failed_steps
    if {![llength $failed_steps]} { return "" }
    return " (sign-off steps that did not pass: [join $failed_steps {, }])"
}
# bad FILE LINE MSG -- an input the datasheet needs is malformed: exit 2 naming file and line
proc bad {file line msg} { mr::die 2 "error: $file:$line: $msg" }
# need FILE WHAT -- FILE must exist and be readable (WHAT: what needs it); its text
proc need {file what} {
    if {![file exists $file]} { mr::die 2 "error: $file: missing, needed by the datasheet ($what)[why_missing]" }
    if {[catch {slurp $file} text]} { mr::die 2 "error: $file: unreadable ($text), needed by the datasheet ($what)" }
    return $text
}

# ---- signoff.result ------------------------------------------------------------------
set steps {}
set form ""
set total ""
set engine ""
set ln 0
foreach l [split [need $sres "the sign-off's steps"] \n] {
    incr ln
    if {[string index $l 0] eq "#" || [string trim $l] eq ""} continue
    if {[catch {lindex $l 0} key]} { bad $sres $ln "unreadable line" }
    switch -- $key {
        form {
            if {[catch {dict get $l form} form] || [catch {dict get $l total} total]} { bad $sres $ln "expected 'form F total T engine E'" }
            if {![dict exists $l engine] || [dict get $l engine] ni {cace fallback}} {
                bad $sres $ln "no 'engine cace' or 'engine fallback' (a sign-off older than the CACE flow?)"
            }
            set engine [dict get $l engine]
        }
        step {
            set s [lindex $l 1]
            if {[catch {dict get $s step}] || [catch {dict get $s status}]} { bad $sres $ln "a step without its name and status" }
            if {[dict get $s step] eq "datasheet"} continue
            lappend steps $s
            if {[dict get $s status] ne "pass"} { lappend failed_steps [dict get $s step] }
        }
        default { bad $sres $ln "unknown line '$key'" }
    }
}
if {$engine eq ""} { bad $sres 1 "no 'form ... engine ...' line" }
proc step_of {name} {
    global steps
    foreach s $steps { if {[dict get $s step] eq $name} { return $s } }
    return {}
}
# layres NAME -- the layout step's result file (a dict), {} when the step did not run; a step
# signoff.result records as passed must have left its file (else exit 2)
proc layres {name} {
    global run
    set f [file join $run layout $name.result]
    set s [step_of [expr {$name eq "build" ? "layout" : $name}]]
    if {![file exists $f]} {
        if {[dict size $s] && [dict get $s status] eq "pass"} { mr::die 2 "error: $f: missing, yet step [dict get $s step] passed (needed by the datasheet's layout table)" }
        return {}
    }
    set r [string trim [need $f "the layout table"]]
    if {[catch {dict size $r}] || ![dict exists $r status] || ![dict exists $r errors]} { bad $f 1 "not a result dict with status and errors" }
    return $r
}
# scrub TEXT -- a tool's report as the datasheet shows it: paths inside the run folder
# relative to it, no wall times or job counts (the datasheet holds no time)
proc scrub {text} {
    global run
    set text [string map [list $run/ "" $run "the run folder"] $text]
    regsub -all {, \d+ at a time, [0-9.]+ s\M} $text "" text
    return $text
}

# ---- the block's conditions -------------------------------------------------------------
foreach k {typical extremes pins bias} {
    if {![info exists block($k)]} { bad $config [mr::line_of $config "*block(*"] "block($k) is not set (the datasheet needs it)" }
}
proc condname {c} { return "[dict get $c corner]/[dict get $c temperature]/[dict get $c vdd]" }
set tcond [condname $block(typical)]
set xconds [lmap e $block(extremes) {condname $e}]
set showconds [list $tcond {*}$xconds]

# ---- the .meas files: every run of block.tcl --------------------------------------------
set spec [spec::parse [file join $mr::root spec spec.tsv]]
set needmeas {}
foreach r [lsort [array names runs]] {
    if {[dict exists $runs($r) sweep]} { lappend needmeas $r-pre.meas } else { lappend needmeas $r-pex.meas $r-rcx.meas }
}
set ml {}
foreach n $needmeas { need [file join $run sim $n] "the figures of run [lindex [split $n -] 0]" }
# (and the layout's area, layout/layout.meas, where the build wrote it)
foreach f [list {*}[lsort [glob -nocomplain [file join $run sim *.meas]]] {*}[glob -nocomplain [file join $run layout layout.meas]]] {
    set m [spec::read_meas $f]
    if {![dict exists $m engine]} { bad $f 1 "no 'engine ...' line: which engine measured these figures is unknown" }
    lappend ml $m
}
set results [spec::evaluate $spec $ml]

# ---- engine -----------------------------------------------------------------------------
proc engine_text {e} {
    global block form
    if {[lindex $e 0] eq "fallback"} { return "the fallback runner `flow/bench.tcl`" }
    set v [lindex $e 1]
    set pinned ""
    if {![catch {mr::cace_version} p] && $p ne $v} { set pinned " (the pinned version is $p)" }
    set sheet "blocks/$block(name)/cace/$block(kit).yaml"
    if {$form eq "short"} {
        return "CACE $v$pinned (short form: the CI datasheet `flow/cace_sheet.tcl` writes; long form: $sheet)"
    }
    return "CACE $v$pinned ($sheet)"
}
proc engines_of {stages} {
    global ml bname
    set by {}
    foreach m $ml {
        if {[dict get $m block] ne $bname || [dict get $m stage] ni $stages} continue
        dict lappend by [dict get $m engine] [file tail [dict get $m file]]
    }
    return $by
}
proc engine_line {stages label} {
    set by [engines_of $stages]
    if {[dict size $by] == 0} { return "$label: none measured." }
    if {[dict size $by] == 1} {
        return "$label ([join [lindex [dict values $by] 0] {, }]): [engine_text [lindex [dict keys $by] 0]]."
    }
    set parts {}
    dict for {e files} $by { lappend parts "[join $files {, }] from [engine_text $e]" }
    return "$label: **the files disagree on the engine**: [join $parts {; }]."
}

# ---- the .rows files (every point of a run) ---------------------------------------------
# read_rows FILE COLS WHAT -> list of {condition rowdict line}; every data line must hold the
# condition and the columns of line 2, each a number; COLS must be among them
proc read_rows {file cols what} {
    set text [need $file $what]
    set lines [split $text \n]
    if {[string index [lindex $lines 0] 0] ne "#"} { bad $file 1 "expected a '# ...' comment line" }
    set hdr [lindex $lines 1]
    if {[catch {lindex $hdr 0} k] || $k ne "columns" || [lindex $hdr 1] ne "condition"} {
        bad $file 2 "expected 'columns condition NAME ...'"
    }
    set names [lrange $hdr 2 end]
    foreach c $cols { if {$c ni $names} { bad $file 2 "no column '$c' (the datasheet's plots need it)" } }
    set out {}
    set n 2
    foreach l [lrange $lines 2 end] {
        incr n
        if {[string trim $l] eq ""} continue
        if {[catch {llength $l} nt] || $nt != [llength $names] + 1} {
            bad $file $n "[expr {[string is integer $nt] ? $nt : {unreadable}}] fields, expected [expr {[llength $names] + 1}] (condition $names)"
        }
        set r {}
        foreach k $names x [lrange $l 1 end] {
            if {[plot::Num $x] eq ""} { bad $file $n "column $k is '$x', not a finite number" }
            dict set r $k $x
        }
        lappend out [list [lindex $l 0] $r $n]
    }
    if {![llength $out]} { bad $file 3 "no data row" }
    return $out
}
# check_rows FILE ROWS MEAS -- the figures the block's measure proc computes from ROWS must be
# those of MEAS (the plots show the data the tables come from; a stale or mixed run is refused)
proc check_rows {file rows runname meas} {
    global ml
    set m {}
    foreach x $ml { if {[file tail [dict get $x file]] eq $meas} { set m $x } }
    if {$m eq ""} { mr::die 2 "error: [file join [file dirname [file dirname $file]] sim $meas]: missing (the figures of $file)" }
    set bycond {}
    set got {}
    foreach r $rows { dict lappend bycond [lindex $r 0] [lindex $r 1] }
    if {[catch {measure $runname $bycond} figs]} { bad $file 3 "the block's measure proc refuses these rows: $figs" }
    foreach fc $figs {
        lassign $fc fig cond v
        set want ""
        foreach g [dict get $m figs] { if {[lindex $g 0] eq $fig && [lindex $g 1] eq $cond} { set want [lindex $g 2]; set wl [lindex $g 3] } }
        if {$want eq ""} { bad [dict get $m file] 1 "no figure $fig at $cond, which $file gives ([format %.6g $v]): files of different runs?" }
        if {abs($v - $want) > 1e-9 * max(1.0, abs($want))} {
            bad [dict get $m file] $wl "$fig at $cond is $want, but $file gives [format %.10g $v]: files of different runs?"
        }
        dict set got $fig,$cond 1
    }
    foreach g [dict get $m figs] {
        if {![dict exists $got [lindex $g 0],[lindex $g 1]]} {
            bad [dict get $m file] [lindex $g 3] "figure [lindex $g 0] at [lindex $g 1]: $file holds no point it could come from: files of different runs?"
        }
    }
}
# err_pct ROW -- the Iz error of a point, %: what the block's measure proc computes (Iz = iz +
# iz_lo, against iz_ideal)
proc err_pct {r} { return [expr {100.0 * (([dict get $r iz] + [dict get $r iz_lo]) / [dict get $r iz_ideal] - 1.0)}] }
# pick ROWS FILE COND VZ -> that condition's points at V(iz) = VZ, sorted by ratio; none: exit 2
proc pick {rows file cond vz} {
    set out {}
    set seen {}
    foreach r $rows {
        lassign $r c d n
        if {$c ne $cond || abs([dict get $d vz] - $vz) > 1e-9} continue
        set key [expr {double([dict get $d ratio])}]
        if {[dict exists $seen $key]} { bad $file $n "a second point at $cond, V(iz) = $vz, Ix1/Ix2 = [dict get $d ratio] (first at line [dict get $seen $key])" }
        dict set seen $key $n
        lappend out [list $key $d]
    }
    if {[llength $out] < 2} { bad $file 3 "[llength $out] points at $cond, V(iz) = $vz V: the plots need the curve (typical and extreme conditions: [join $::showconds {, }])" }
    return [lmap p [lsort -real -index 0 $out] {lindex $p 1}]
}
proc limits_of {fig where} {
    global spec bname
    dict for {id r} [dict get $spec rows] {
        if {[dict get $r block] eq $bname && [dict get $r figure] eq $fig && [dict get $r where] eq $where} {
            return [list $id [lmap k {min max} {expr {[dict get $r $k] eq "-" ? [continue] : [dict get $r $k]}}]]
        }
    }
    mr::die 2 "error: [file join $mr::root spec spec.tsv]: no '$where' row of figure $fig for block $bname (the plots draw its limits)"
}

# ---- pins --------------------------------------------------------------------------------
# si_exp REF -- the power of 1000 that suits REF; si_num V E -- V in units of 10^E, 4 digits;
# range_text {MIN MAX UNIT} -- "1.25 .. 20 uA", "5 uA (a point)"
proc si_exp {ref} {
    set a [expr {abs($ref)}]
    if {$a == 0} { return 0 }
    set e [expr {int(floor(log10($a) / 3.0)) * 3}]
    return [expr {max(-15, min(12, $e))}]
}
proc si_num {v e} {
    set s [format %.4g [expr {$v / pow(10, $e)}]]
    if {[string match *e* $s]} { set s [format %g [expr {$v / pow(10, $e)}]] }
    return $s
}
proc si_prefix {e} { return [dict get {-15 f -12 p -9 n -6 u -3 m 0 "" 3 k 6 M 9 G 12 T} $e] }
proc range_text {rg file line what} {
    if {[catch {llength $rg} n] || $n != 3} { bad $file $line "$what: expected {min max unit}, not '$rg'" }
    lassign $rg lo hi unit
    foreach x [list $lo $hi] { if {[plot::Num $x] eq ""} { bad $file $line "$what: '$x' is not a number" } }
    if {$lo > $hi} { bad $file $line "$what: min $lo is above max $hi" }
    set e [si_exp [expr {max(abs($lo), abs($hi))}]]
    set u [si_prefix $e]$unit
    if {$lo == $hi} { return "[si_num $lo $e] $u (a point)" }
    return "[si_num $lo $e] .. [si_num $hi $e] $u"
}
proc pin_line {config pin} {
    set n 0
    foreach l [split [slurp $config] \n] {
        incr n
        if {[regexp "^\\s*[regsub -all {\W} $pin {\\&}]\\s+\\\{" $l]} { return $n }
    }
    return [mr::line_of $config "*block(pins)*"]
}
proc pins_table {} {
    global block config
    set pl [mr::line_of $config "*block(pins)*"]
    if {[catch {dict size $block(pins)} np] || $np == 0} { bad $config $pl "block(pins) is not a dict of pin -> {dir .. type .. what ..}" }
    set t [list "| pin | direction | type | what | current | compliance (voltage) |" "|---|---|---|---|---|---|"]
    dict for {pin p} $block(pins) {
        set ln [pin_line $config $pin]
        if {[catch {dict size $p}]} { bad $config $ln "pin $pin: not a dict" }
        dict for {k v} $p { if {$k ni {dir type what current compliance}} { bad $config $ln "pin $pin: unknown key '$k' (dir type what current compliance)" } }
        foreach k {dir type what} { if {![dict exists $p $k] || [dict get $p $k] eq ""} { bad $config $ln "pin $pin: no '$k'" } }
        if {[dict get $p dir] ni {input output inout}} { bad $config $ln "pin $pin: dir must be input, output or inout, not '[dict get $p dir]'" }
        set cur "-"; set cmp "-"
        if {[dict exists $p current]} {
            if {[lindex [dict get $p current] 2] ne "A"} { bad $config $ln "pin $pin: a current's unit is A, not '[lindex [dict get $p current] 2]'" }
            set cur [range_text [dict get $p current] $config $ln "pin $pin current"]
        }
        if {[dict exists $p compliance]} {
            if {[lindex [dict get $p compliance] 2] ne "V"} { bad $config $ln "pin $pin: a compliance's unit is V, not '[lindex [dict get $p compliance] 2]'" }
            set cmp [range_text [dict get $p compliance] $config $ln "pin $pin compliance"]
        }
        set what [string map {| \\|} [dict get $p what]]
        lappend t "| $pin | [dict get $p dir] | [dict get $p type] | $what | $cur | $cmp |"
    }
    return $t
}
if {[string trim $block(bias)] eq ""} { bad $config [mr::line_of $config "*block(bias)*"] "block(bias) is empty" }
set pintab [pins_table]

# ---- plots -----------------------------------------------------------------------------
# each condition a colour family; the V(iz) of a curve its shade (dark 1.4, mid 1.5, light 2.4)
set shades {{#0b2e8a #1f4fd0 #7f9ff0} {#8a0f0f #d62020 #f08a8a} {#0d500d #1a8a1a #78c878}
            {#6a3a00 #e07800 #f0b870} {#4a1070 #8030b0 #c090e0}}
proc cond_label {c {mark 1}} {
    global tcond
    lassign [split $c /] k t v
    return "$k $t C $v V[expr {$mark && $c eq $tcond ? { (typ)} : {}}]"
}
set plots {}
# the plots to draw, {FILE OPTIONS SERIES} each: drawn at the end, once every input is read
set pngs {}
set pinchecked {}
set plotcols {ratio ix1 ix2 iz iz_lo iz_ideal vz}
set canplot [expr {[info exists runs(pvt)] && [info exists runs(cmp)] && [info exists runs(post)]}]
if {$canplot} {
    set bn [dict get $runs(pvt) bench]
    foreach c $plotcols { if {$c ni $bench($bn,columns)} { set canplot 0 } }
}
if {$canplot} {
    set fpvt [file join $run sim pvt-pre.rows]
    set fcmp [file join $run sim cmp-pre.rows]
    set frcx [file join $run sim post-rcx.rows]
    set rpvt [read_rows $fpvt $plotcols "the transfer and error plots"]
    set rcmp [read_rows $fcmp $plotcols "the error plot over the output compliance"]
    set rrcx [read_rows $frcx $plotcols "the post-layout error plots"]
    check_rows $fpvt $rpvt pvt pvt-pre.meas
    check_rows $fcmp $rcmp cmp cmp-pre.meas
    check_rows $frcx $rrcx post post-rcx.meas
    set rowengine {}
    foreach f [list $fpvt $fcmp $frcx] {
        set h [lindex [split [slurp $f] \n] 0]
        if {![regexp {engine (cace \S+|fallback)} $h -> e]} { bad $f 1 "no 'engine cace VERSION' or 'engine fallback' in the comment line" }
        dict set rowengine [file tail $f] [expr {$e eq "fallback" ? "fallback runner" : "CACE [lindex $e 1]"}]
    }
    # an input pin named like a column of the rows (ix1, ix2: the current the bench feeds it):
    # its declared current range must be the span of that column over the pre-layout points
    # (the ranges are those the benches cover). An output's column is no pin current (iz is Iz,
    # the pin also sinks the bias): not checked.
    dict for {pin p} $block(pins) {
        if {$pin ni $plotcols || ![dict exists $p current] || [dict get $p dir] ne "input"} continue
        lappend pinchecked $pin
        set xs [lsort -real [lmap r [concat $rpvt $rcmp] {dict get [lindex $r 1] $pin}]]
        lassign [dict get $p current] lo hi
        if {abs([lindex $xs 0] - $lo) > 1e-3 * abs($lo) || abs([lindex $xs end] - $hi) > 1e-3 * abs($hi)} {
            bad $config [pin_line $config $pin] "pin $pin: current [range_text [dict get $p current] $config 0 $pin], but the benches' points span\
[range_text [list [lindex $xs 0] [lindex $xs end] A] $config 0 $pin] (pvt-pre.rows, cmp-pre.rows)"
        }
    }
    set vnom [dict get $bench($bn,fixed) viz]
    set vends [dict get $runs(cmp) values viz]
    set ix2s [lsort -unique -real [lmap r $rpvt {expr {[dict get [lindex $r 1] ix2] * 1e6}}]]
    set ix2txt [expr {[llength $ix2s] == 1 ? "Ix2 = [si_num [lindex $ix2s 0] 0] uA" : "Ix2 = [si_num [lindex $ix2s 0] 0] .. [si_num [lindex $ix2s end] 0] uA"}]

    # (a) transfer at V(iz) nominal: Iz against Ix1, the ideal as a thin black line
    set ser {}
    set i 0
    foreach c $showconds {
        set pts [pick $rpvt $fpvt $c $vnom]
        lappend ser [dict create name [cond_label $c] x [lmap d $pts {expr {[dict get $d ix1] * 1e6}}] \
            y [lmap d $pts {expr {([dict get $d iz] + [dict get $d iz_lo]) * 1e6}}] style points marker [lindex {square cross square} [expr {$i % 3}]] \
            color [lindex $shades [expr {$i % 5}] 1]]
        if {$c eq $tcond} { set ideal $pts }
        incr i
    }
    lappend ser [dict create name "ideal 1/2 sqrt(Ix1 Ix2)" x [lmap d $ideal {expr {[dict get $d ix1] * 1e6}}] \
        y [lmap d $ideal {expr {[dict get $d iz_ideal] * 1e6}}] style line lw 1 color black]
    lappend pngs [file join $pdir transfer.png] [dict create title "$block(cell): Iz against Ix1, $ix2txt, V(iz) = $vnom V (pre-layout)" \
        xlabel "Ix1 (uA)" ylabel "Iz (uA)" legend br] $ser

    # (b) error against Ix1/Ix2 at V(iz) nominal, pre-layout and extracted R+C
    lassign [limits_of sqrt.err pvt] pvtid pvtlim
    set ser {}
    set i 0
    foreach c $showconds {
        set pre [pick $rpvt $fpvt $c $vnom]
        set post [pick $rrcx $frcx $c $vnom]
        lappend ser [dict create name "[cond_label $c] pre" x [lmap d $pre {dict get $d ratio}] y [lmap d $pre {err_pct $d}] \
            style both lw 2 marker square color [lindex $shades [expr {$i % 5}] 1]]
        lappend ser [dict create name "[cond_label $c] rcx" x [lmap d $post {dict get $d ratio}] y [lmap d $post {err_pct $d}] \
            style both lw 1 marker cross color [lindex $shades [expr {$i % 5}] 0]]
        incr i
    }
    lappend pngs [file join $pdir error_ratio.png] [dict create title "Iz error, V(iz) = $vnom V: pre-layout and R+C; dashed: $pvtid" \
        xlabel "Ix1/Ix2" ylabel "error Iz / (1/2 sqrt(Ix1 Ix2)) - 1 (%)" xlog 1 hlines $pvtlim legend auto] $ser

    # (c) and (d) error over the output compliance: V(iz) at both ends and nominal
    lassign [limits_of sqrt.err_cmp pvt] cmpid cmplim
    set vall [lsort -real -unique [list $vnom {*}$vends]]
    foreach {png stage} {error_compliance.png pre error_compliance_rcx.png rcx} {
        set ser {}
        set i 0
        foreach c $showconds {
            foreach vz $vall {
                if {$stage eq "pre"} {
                    set pts [expr {$vz == $vnom ? [pick $rpvt $fpvt $c $vz] : [pick $rcmp $fcmp $c $vz]}]
                } else {
                    set pts [pick $rrcx $frcx $c $vz]
                }
                set j [lsearch -exact -real $vall $vz]
                set sty [expr {$vz == $vnom ? {style both lw 2 marker square} : ($j == 0 ? {style line lw 1} : {style both lw 1 marker cross})}]
                lappend ser [dict create name "[cond_label $c], $vz V" x [lmap d $pts {dict get $d ratio}] y [lmap d $pts {err_pct $d}] \
                    color [lindex $shades [expr {$i % 5}] [expr {min($j, 2)}]] {*}$sty]
            }
            incr i
        }
        set what [expr {$stage eq "pre" ? "pre-layout" : "extracted R+C"}]
        lappend pngs [file join $pdir $png] [dict create title "Iz error over V(iz) = [join $vall {, }] V, $what; dashed: $cmpid" \
            xlabel "Ix1/Ix2" ylabel "error (%)" xlog 1 hlines $cmplim legend auto] $ser
    }
    set plots [list $ix2txt $vnom $vends $vall $pvtid $pvtlim $cmpid $cmplim $rowengine]
}

# ---- the datasheet ------------------------------------------------------------------------
set md {}
lappend md "# $block(cell) datasheet" ""
lappend md "$block(title), kit $block(kit). Generated by `flow/signoff.tcl` (form $form); every\
figure below is measured by that run. The file is rewritten byte for byte the same when no\
figure changed (no dates or step times here: those stay in the run folder)."
lappend md ""
lappend md "**Engine.** [engine_line pre {Pre-layout figures}] [engine_line {pex rcx} {Post-layout figures}]"
if {$engine eq "cace"} {
    lappend md "The sign-off's engine was CACE: every pre-layout figure was also measured by the fallback runner and the two set side by side (below)."
} else {
    lappend md "The sign-off's engine was the fallback runner: CACE was not run."
}
set pre_by [engines_of pre]
if {[dict size $pre_by] == 1 && [lindex [dict keys $pre_by] 0 0] ne $engine} {
    if {$form eq "short" && $engine eq "cace"} {
        lappend md "**Note:** the short form's CACE set covers typical and the extremes only, short of the table's conditions: the pre-layout figures judged come from [engine_text [lindex [dict keys $pre_by] 0]] over the full sweep, CACE's held to them by step agree[why_missing]."
    } else {
        lappend md "**Note:** the sign-off ran with engine $engine, but the pre-layout figures come from [engine_text [lindex [dict keys $pre_by] 0]][why_missing]."
    }
}
lappend md ""
if {[file exists [file join $block(dir) NOTES.md]]} {
    lappend md {Design notes and hand analysis: [NOTES.md](NOTES.md).} ""
}

# --- pins and bias -------------------------------------------------------------------------
lappend md "## Pins" ""
lappend md {*}$pintab ""
lappend md "The ranges are those the benches cover, as block.tcl declares them[expr {[llength $pinchecked] ? " ([join $pinchecked {, }]: checked against the span of the benches' points)" : ""}];\
the specification rows below hold over them." ""
lappend md "### Bias the user feeds" "" $block(bias) ""

# --- spec rows --------------------------------------------------------------
lappend md "## Specification rows" ""
lappend md "| row | stage | typical | worst | worst corner | limit | margin | verdict |"
lappend md "|---|---|---|---|---|---|---|---|"
foreach id [dict get $spec order] {
    set r [dict get $spec rows $id]
    if {[dict get $r block] ne $bname} continue
    set any 0
    foreach res $results {
        if {[dict get $res id] ne $id} continue
        set any 1
        lappend md "| $id | [dict get $res stage] | [f2 [dict get $res typ]] | [f2 [dict get $res worst]] |\
[dict get $res corner] | [spec::limit $r] | [f2 [dict get $res margin]] |\
[expr {[dict get $res pass] ? {pass} : {**FAIL**}}] |"
    }
    if {!$any} { lappend md "| $id | - | - | - | - | [spec::limit $r] | - | not measured |" }
}
lappend md ""

# --- plots ------------------------------------------------------------------------------------
if {[llength $plots]} {
    lassign $plots ix2txt vnom vends vall pvtid pvtlim cmpid cmplim rowengine
    set rel [file tail $pdir]
    lappend md "## Transfer and error over the input range" ""
    lappend md "At the typical condition ([cond_label $tcond 0]) and the extreme corners ([join [lmap c $xconds {cond_label $c}] {, }]);\
$ix2txt. Error = Iz / (1/2 sqrt(Ix1 Ix2)) - 1, Iz the current the cell sinks beyond the bias.\
Points: pvt-pre.rows ([dict get $rowengine pvt-pre.rows]), cmp-pre.rows ([dict get $rowengine cmp-pre.rows]),\
post-rcx.rows ([dict get $rowengine post-rcx.rows]); each curve's worst point is the figure of the tables."
    lappend md ""
    lappend md "!\[Iz against Ix1\]($rel/transfer.png) !\[error against Ix1/Ix2, pre- and post-layout\]($rel/error_ratio.png)"
    lappend md ""
    lappend md "Left: the transfer at V(iz) = $vnom V, with the ideal 1/2 sqrt(Ix1 Ix2). Right: the error at V(iz) = $vnom V,\
pre-layout (thick) and extracted R+C (thin, crosses); dashed: the limits of $pvtid ([join $pvtlim { .. }] %)."
    lappend md ""
    lappend md "!\[error over the output compliance, pre-layout\]($rel/error_compliance.png) !\[error over the output compliance, extracted R+C\]($rel/error_compliance_rcx.png)"
    lappend md ""
    lappend md "The error over the output compliance, V(iz) = [join $vall {, }] V (one colour a condition, darker\
at lower V(iz)), pre-layout (left) and extracted R+C (right); dashed: the limits of $cmpid ([join $cmplim { .. }] %)."
    lappend md ""
}

if {![llength $plots]} {
    lappend md "## Transfer and error over the input range" ""
    lappend md "No plots: block.tcl has no runs pvt, cmp and post over a bench with the columns [join $plotcols {, }]." ""
}

# --- per-corner tables -------------------------------------------------------
proc figs_of {stage kind fig} {
    global ml bname
    set out {}
    foreach m $ml {
        if {[dict get $m block] ne $bname || [dict get $m stage] ne $stage || [dict get $m kind] ne $kind} continue
        foreach fc [dict get $m figs] { if {[lindex $fc 0] eq $fig} { lappend out [lindex $fc 1] [lindex $fc 2] } }
    }
    return $out
}
# cond_table FIGS TITLE -- the pre-layout figures FIGS at every condition: a matrix corner x
# (temperature, supply) when the conditions fill it, else a list; a cell holds FIGS' values
# separated by " / "
proc cond_table {figs title note} {
    global md
    set conds {}
    foreach fig $figs {
        foreach {c v} [figs_of pre corners $fig] { if {$c ni $conds} { lappend conds $c }; set val($c,$fig) $v }
    }
    if {![llength $conds]} return
    lappend md "## $title" ""
    if {$note ne ""} { lappend md $note "" }
    set temps {}; set vdds {}; set corners {}
    foreach c $conds {
        lassign [split $c /] k t s
        if {$k ni $corners} { lappend corners $k }
        if {$t ni $temps} { lappend temps $t }
        if {$s ni $vdds} { lappend vdds $s }
    }
    set temps [lsort -real $temps]; set vdds [lsort -real $vdds]
    if {[llength $corners] * [llength $temps] * [llength $vdds] != [llength $conds]} {
        # not a full grid (e.g. the short form with CACE: typical and extremes): a list
        lappend md "| condition | [join $figs { | }] |" "|---|[string repeat ---| [llength $figs]]"
        foreach c $conds { lappend md "| $c | [join [lmap fig $figs {f2 [expr {[info exists val($c,$fig)] ? $val($c,$fig) : {}}]}] { | }] |" }
        lappend md ""
        return
    }
    if {[llength $figs] > 1} { lappend md "Each cell: [join $figs { / }]." "" }
    set hdr "| corner |"; set sep "|---|"
    foreach t $temps { foreach s $vdds { append hdr " $t C $s V |"; append sep "---|" } }
    lappend md $hdr $sep
    foreach k $corners {
        set row "| $k |"
        foreach t $temps {
            foreach s $vdds {
                append row " [join [lmap fig $figs {f2 [expr {[info exists val($k/$t/$s,$fig)] ? $val($k/$t/$s,$fig) : {}}]}] { / }] |"
            }
        }
        lappend md $row
    }
    lappend md ""
}
cond_table {sqrt.err sqrt.err_cmp} "Worst Iz error over the Ix1/Ix2 grid at every condition, pre-layout (%)" \
    "sqrt.err: at V(iz) = 1.5 V; sqrt.err_cmp: at the ends of the output compliance, V(iz) = 1.4 and 2.4 V."

set post {}
set pfigs {sqrt.err sqrt.err_cmp}
foreach st {pre pex rcx} {
    foreach fig $pfigs {
        foreach {c v} [figs_of $st corners $fig] {
            if {$st eq "pre" && $c ni $showconds} continue
            set pv($c,$st,$fig) $v
            lappend post $c
        }
    }
}
if {[llength $post]} {
    lappend md "## Pre- and post-layout at the typical and extreme corners (worst Iz error, %)" ""
    lappend md "| condition | sqrt.err pre-layout | pex | rcx | sqrt.err_cmp pre-layout | pex | rcx |" "|---|---|---|---|---|---|---|"
    foreach c [lsort -unique $post] {
        set row "| $c |"
        foreach fig $pfigs {
            foreach st {pre pex rcx} { append row " [f2 [expr {[info exists pv($c,$st,$fig)] ? $pv($c,$st,$fig) : {}}]] |" }
        }
        lappend md $row
    }
    lappend md ""
}
set mc {}
foreach m $ml {
    if {[dict get $m block] eq $bname && [dict get $m kind] eq "mc"} {
        foreach fc [dict get $m figs] { dict set mc [lindex $fc 0] [lindex $fc 2]; dict set mc cond [lindex $fc 1] }
    }
}
if {[dict size $mc]} {
    foreach k {sqrt.mc_samples sqrt.err_mc3s.n sqrt.mc_ratio sqrt.mc_mean sqrt.mc_sigma sqrt.err_mc3s} {
        if {![dict exists $mc $k]} { mr::die 2 "error: [file join $run sim mc-pre.meas]: no figure $k (the Monte Carlo table needs it)" }
    }
    lappend md "## Mismatch Monte Carlo ([dict get $mc cond], fixed seeds)" ""
    lappend md "| samples | distinct samples | worst grid point Ix1/Ix2 | mean (%) | sigma (%) | abs(mean) + 3 sigma (%) |" "|---|---|---|---|---|---|"
    lappend md "| [f2 [dict get $mc sqrt.mc_samples] %.0f] | [f2 [dict get $mc sqrt.err_mc3s.n] %.0f] | [dict get $mc sqrt.mc_ratio] | [f2 [dict get $mc sqrt.mc_mean]] |\
[f2 [dict get $mc sqrt.mc_sigma]] | [f2 [dict get $mc sqrt.err_mc3s]] |" ""
}

# --- CACE and the fallback ------------------------------------------------------------------
proc step_verdict {name} {
    set s [step_of $name]
    if {![dict size $s]} { return "not recorded in signoff.result" }
    if {[dict get $s status] eq "pass"} { return "pass" }
    set c [expr {[dict exists $s code] ? " (exit [dict get $s code])" : ""}]
    return "**FAIL**$c"
}
lappend md "## CACE and the fallback" ""
if {$engine eq "cace"} {
    set af [file join $run agree.txt]
    set at [string trim [need $af "CACE and the fallback side by side"]]
    set al [split $at \n]
    set summary [string trim [lindex $al end]]
    set tab [lsearch -all -inline -glob $al |*]
    if {![llength $tab] || ![regexp {figures side by side} $summary]} {
        bad $af [llength $al] "expected the table and a last line 'N figures side by side; ...'"
    }
    lappend md "Every pre-layout figure measured by CACE and by the fallback runner `flow/bench.tcl` at the same\
condition (`flow/cace_compare.tcl`; step agree: [step_verdict agree]): [scrub $summary]."
    lappend md "" "<details><summary>the [expr {[llength $tab] - 2}] figures side by side</summary>" "" {*}[lmap l $tab {scrub $l}] "" "</details>" ""
} else {
    lappend md "CACE was not run: the sign-off's engine was the fallback runner `flow/bench.tcl` (CACE not installed,\
or MR_ENGINE=fallback), so there is nothing to set side by side." ""
}

# --- cross-check -----------------------------------------------------------------------------
# xsection FILE STEP WHAT -- the report of one cross-check step (flow/crosscheck.tcl)
proc xsection {xf step what} {
    global md sres
    set xt [string trimright [scrub [need $xf "the independent cross-check ($what)"]]]
    if {[string trim $xt] eq ""} { bad $xf 1 "empty" }
    set xs [step_of $step]
    if {![dict size $xs]} { bad $sres 1 "no $step step (the cross-check, $what)" }
    lappend md "### $what" ""
    lappend md "Step $step: [step_verdict $step]."
    if {[dict get $xs status] ne "pass"} {
        lappend md "**The cross-check did not pass**: its figures are not confirmed by the independent bench. What it said:"
    }
    lappend md ""
    set xl [split $xt \n]
    set hi [lsearch -regexp $xl {^\s*figure\s+condition}]
    if {$hi < 0} {
        # no table (e.g. NOT JUDGED): the file as it is
        lappend md "```" {*}$xl "```" ""
        return
    }
    set vl [lsearch -inline -regexp $xl {^verdict:}]
    if {$vl ne ""} { lappend md "Verdict: [string trim [string range $vl 8 end]]." "" }
    set end [lsearch -start $hi -exact $xl ""]
    if {$end < 0} { set end [llength $xl] }
    lappend md "```" {*}[lrange $xl $hi [expr {$end - 1}]] "```" ""
    set rest [lrange $xl $end end]
    while {[llength $rest] && [string trim [lindex $rest 0]] eq ""} { set rest [lrange $rest 1 end] }
    if {[llength $rest]} {
        lappend md "<details><summary>tolerances and their reasons</summary>" "" "```" {*}$rest "```" "" "</details>" ""
    }
}
lappend md "## Cross-check" ""
lappend md "Every figure recomputed by a bench of another construction (`flow/crosscheck.tcl`): the\
pre-layout figures, and the post-layout ones on the same extracted netlists." ""
xsection [file join $run xcheck.txt] xcheck "pre-layout"
foreach st {pex rcx} {
    set what "after extraction, [expr {$st eq "pex" ? "C" : "R+C"}] ($st)"
    # a sign-off that ran the step must have its report; one that did not run it says so
    if {[dict size [step_of xcheck_$st]] || [file exists [file join $run xcheck-$st.txt]]} {
        xsection [file join $run xcheck-$st.txt] xcheck_$st $what
    } else {
        lappend md "### $what" "" "Not run in this sign-off (no step xcheck_$st)." ""
    }
}

# --- layout -----------------------------------------------------------------
lappend md "## Layout and sign-off" ""
set b [layres build]
set area ""
if {[dict exists $b detail area_um2]} { set area [dict get $b detail area_um2] }
lappend md "| item | result |" "|---|---|"
set karea ""
if {[dict exists $b detail area_klayout_um2]} { set karea [dict get $b detail area_klayout_um2] }
lappend md "| cell area | [f2 $area %.0f] um^2 ([f2 [expr {$area eq {} ? {} : $area / 1e6}] %.4f] mm^2)[expr {$karea eq {} ? {} : "; again from the GDS (KLayout's bounding box): [f2 $karea %.0f] um^2, [f2 [expr {100.0 * ($karea - $area) / $area}] %+.2f] % (the build step stops beyond 2 %)"}] |"
foreach {name label} {drc "Magic DRC, drc(full)" kdrc "KLayout sky130A_mr.drc (feol, beol, offgrid)" \
                      lvs "LVS, netgen with sky130A_setup.tcl" ring "guard-ring check (every NMOS gate inside a closed p-tap ring, every PMOS gate inside a closed n-tap ring, each ring contacted and tied to its supply pin)" \
                      match "matching check (common centroid, unit counts, orientation, end dummies)"} {
    set r [layres $name]
    if {![dict size $r]} {
        set s [step_of $name]
        lappend md "| $label | [expr {[dict size $s] ? "**[dict get $s status]**, no result file" : "not run"}] |"
        continue
    }
    set extra ""
    if {$name eq "lvs" && [dict exists $r detail verdict]} { set extra " ([dict get $r detail verdict])" }
    lappend md "| $label | [dict get $r status], [dict get $r errors] errors$extra |"
}
lappend md ""
lappend md "## Sign-off steps" ""
lappend md "| step | verdict |" "|---|---|"
foreach s $steps { lappend md "| [dict get $s step] | [expr {[dict get $s status] eq {pass} ? {pass} : {**FAIL**}}] |" }
lappend md ""

# ---- write: the plots and the markdown into new files, then each renamed into place (an error
# leaves the files already there as they were)
if {[llength $pngs]} { file mkdir $pdir }
set fresh {}
foreach {png o ser} $pngs {
    if {[catch {plot::png $png.new $o $ser} err]} {
        file delete -force {*}[lmap x $fresh {string cat $x .new}] $png.new
        mr::die 2 "error: $png: $err"
    }
    lappend fresh $png
}
if {[catch {
    set f [open $outmd.new w]
    puts $f [join $md \n]
    close $f
} err]} {
    file delete -force {*}[lmap x $fresh {string cat $x .new}] $outmd.new
    mr::die 2 "error: $outmd: cannot write: $err"
}
foreach x [list {*}$fresh $outmd] { file rename -force $x.new $x }
puts "wrote $outmd[expr {[llength $plots] ? " and [llength $plotnames] plots in $pdir" : ""}]"
