#!/usr/bin/env tclsh
# layout_flow.tcl -- layout steps for a block: build, DRC (Magic, KLayout), extraction,
# LVS, guard-ring check and fault planting.
#
#   tclsh flow/layout_flow.tcl build   BLOCK RUN
#   tclsh flow/layout_flow.tcl drc     BLOCK RUN
#   tclsh flow/layout_flow.tcl kdrc    BLOCK RUN
#   tclsh flow/layout_flow.tcl extract BLOCK RUN lvs|pex|rcx
#   tclsh flow/layout_flow.tcl lvs     BLOCK RUN
#   tclsh flow/layout_flow.tcl ring    BLOCK RUN
#   tclsh flow/layout_flow.tcl fault   BLOCK RUN ANCHOR        (-> RUN-fault-ANCHOR)
#
# BLOCK is a block name (blocks/BLOCK) or a path to a block folder (a copy with planted
# faults, a test case); MR_BLOCKPATH_OK marks this version. RUN is an absolute folder; every
# generated file goes there. Each step first deletes what it writes and what it reads back
# (reports, .ext files, netlists), so nothing stale is ever judged; it writes
# RUN/<step>.result (a Tcl dict: status pass|fail|error errors N time_s T detail {...}),
# prints one verdict line and exits
#     0 pass, 1 miss (the gate's verdict), 2 bad arguments or a missing input file (no
#     RUN/BLOCK.mag: run 'build' first), 3 nokit, 4 not judged (a tool crashed, a report is
#     missing or unreadable, the top cell is empty or missing: every step, build drc kdrc lvs
#     ring extract).
# Block-specific things live in BLOCKDIR/layout/BLOCK.tcl (Magic script, run with
# MR_RUN=RUN and MR_FLOW=this folder, for flow/magic_lib.tcl; MR_CASE passes through) which must write RUN/BLOCK.mag, RUN/BLOCK.gds and
# RUN/BLOCK.anchors.tcl. Schematic: BLOCKDIR/xschem/BLOCK.sch. Kit: block(kit), or $MR_KIT.
# 'build' also needs block(area) (the name of the area figure, one of block(figures)): a build
# that passes writes RUN/layout.meas (stage, kind and condition 'layout') with that figure in
# um^2, the area of Magic's cell box; 'ring' needs block(pins) (the ground and power pins).

set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
source [file join $flow_dir common.tcl]
source [file join $flow_dir kit.tcl]

proc usage {{msg ""}} {
    if {$msg ne ""} { puts stderr "layout_flow: $msg" }
    puts stderr "usage: tclsh flow/layout_flow.tcl build|drc|kdrc|lvs|ring BLOCK RUN\n       tclsh flow/layout_flow.tcl extract BLOCK RUN lvs|pex|rcx\n       tclsh flow/layout_flow.tcl fault BLOCK RUN ANCHOR"
    exit 2
}
proc bad {msg} { puts stderr "layout_flow: $msg"; exit 2 }
proc need {path what} {
    if {![file exists $path]} { bad "missing input: $path ($what)" }
}
interp alias {} slurp {} mr::slurp
interp alias {} spit {} mr::spit

# finish STEP STATUS ERRORS DETAIL -- write RUN/STEP.result, print verdict, exit
#   STATUS pass (exit 0), fail (exit 1: the gate says miss), error (exit 4: not judged)
proc finish {step status errors detail} {
    global run block t0
    set dt [format %.2f [expr {([clock milliseconds]-$t0)/1000.0}]]
    set res [dict create step $step block $block status $status errors $errors time_s $dt detail $detail]
    spit [file join $run $step.result] "$res\n"
    set short [expr {[string length $detail] > 200 ? "[string range $detail 0 196]..." : $detail}]
    set word [dict get {pass PASS fail FAIL error "NOT JUDGED"} $status]
    puts "$word $step $block: errors=$errors (${dt}s) $short"
    exit [dict get {pass 0 fail 1 error 4} $status]
}


# clean PATTERN... -- delete the files of RUN matching the glob patterns (never folders
# outside RUN, never anything else): each step's outputs and derived files before it runs
proc clean {args} {
    global run
    foreach p $args {
        foreach f [glob -nocomplain -directory $run $p] { file delete -force $f }
    }
}

# run a Magic Tcl script (text) in RUN; one Magic session per call. Returns the exit code;
# a missing or empty top cell prints MR_ERROR into the log (see magic_error).
proc magic_run {name script} {
    global run
    set tcl [file join $run $name.magic.tcl]
    # preamble: work in RUN; mr_load refuses a missing or empty cell (Magic would
    # otherwise create an empty one and report "no errors")
    set pre [string map [list @R $run] {
        cd {@R}
        proc mr_load {c} {
            if {![file exists $c.mag]} { puts stderr "MR_ERROR: no $c.mag in [pwd]"; quit -noprompt }
            # an empty cell has no paint (rect) and no subcell (use) in its .mag
            set fh [open $c.mag]; set txt [read $fh]; close $fh
            if {![regexp -line {^(rect|use) } $txt]} { puts stderr "MR_ERROR: cell $c is empty (no shapes, no subcells)"; quit -noprompt }
            load $c
            select top cell
            # read every subcell now: a lazy read during 'writeall' rounds magscale-2
            # subcells to the lambda grid (magic 8.3.629)
            expand
            lassign [box values] x1 y1 x2 y2
            if {$x1 == $x2 || $y1 == $y2} { puts stderr "MR_ERROR: cell $c is empty"; quit -noprompt }
        }
    }]
    file delete -force [file join $run $name.magic.log]
    spit $tcl "$pre\n$script\nquit -noprompt\n"
    set rc [mr::run [file join $run $name.magic.log] env MR_RUN=$run \
                magic -dnull -noconsole -rcfile [kit::path magicrc] $tcl]
    return $rc
}
# the MR_ERROR line of a Magic session's log, or ""
proc magic_error {name} {
    global run
    set log [file join $run $name.magic.log]
    if {![file exists $log]} { return "no log $log" }
    if {[regexp -line {MR_ERROR: (.*)$} [slurp $log] -> e]} { return $e }
    return ""
}

# the schematic LVS netlist (xschem) -> RUN/xschem/BLOCK.spice; returns path
proc sch_netlist {} {
    global blockdir block run
    set sch [file join $blockdir xschem $block.sch]
    need $sch "schematic"
    set out [file join $run xschem]
    file delete -force $out
    file mkdir $out
    set here [pwd]
    cd [file dirname $sch]
    set rc [mr::run [file join $run xschem.log] xschem -n -s -q -x --rcfile [kit::path xschemrc] \
                -o $out --tcl {set lvs_netlist 1} [file tail $sch]]
    cd $here
    set net [file join $out $block.spice]
    if {$rc != 0 || ![file exists $net] || [file size $net] == 0} {
        finish [step_name] error 1 "xschem netlisting failed (rc $rc), see [file join $run xschem.log]"
    }
    return $net
}
# the schematic's device inventory {model w l} -> count
proc sch_inventory {} {
    global block
    set net [sch_netlist]
    if {[catch {mr::inventory $net $block} inv]} { finish [step_name] error 1 "schematic netlist: $inv" }
    if {![dict size $inv]} { finish [step_name] error 1 "the schematic netlist $net has no device" }
    return $inv
}
# pins of .subckt BLOCK in a SPICE file (joins + continuations)
proc subckt_pins {file cell} {
    set lines [split [string map {"\n+" " "} [slurp $file]] \n]
    foreach l $lines {
        if {[string match -nocase ".subckt *" $l] && [string equal -nocase [lindex $l 1] $cell]} {
            return [lrange $l 2 end]
        }
    }
    return -code error "no .subckt $cell in $file"
}

# ---------------------------------------------------------------- arguments
if {[llength $argv] < 3} { usage }
lassign $argv cmd blockarg run
set extra [lrange $argv 3 end]
if {$cmd ni {build drc kdrc extract lvs ring fault}} { usage "unknown step '$cmd'" }
set blockdir [mr::blockdir $blockarg]
set block [file tail $blockdir]
if {![regexp {^[A-Za-z0-9_]+$} $block]} { usage "bad BLOCK name '$block'" }
if {[file pathtype $run] ne "absolute"} { usage "RUN must be an absolute path: '$run'" }
mr::check_path $run "the run folder"
mr::check_path $blockdir "the block folder"
set mode ""
if {$cmd eq "extract"} {
    if {[llength $extra] != 1 || [lindex $extra 0] ni {lvs pex rcx}} { usage "extract needs MODE lvs|pex|rcx" }
    set mode [lindex $extra 0]
} elseif {$cmd eq "fault"} {
    if {[llength $extra] != 1 || ![regexp {^[a-z0-9_]+$} [lindex $extra 0]]} { usage "fault needs an ANCHOR name" }
    set mode [lindex $extra 0]
} elseif {[llength $extra] != 0} { usage "too many arguments" }
if {![file isdirectory $blockdir]} { bad "missing input: $blockdir (no such block)" }

# the block's kit (set block(kit) in BLOCKDIR/block.tcl), or $MR_KIT
set bkit [mr::peek_value [file join $blockdir block.tcl] block kit sky130A]
set kitname [kit::select $bkit]
kit::require $kitname
proc step_name {} {
    global cmd mode
    return [expr {$mode eq "" || $cmd eq "fault" ? $cmd : "${cmd}_$mode"}]
}
# one thread per tool
set env(OMP_NUM_THREADS) 1
set t0 [clock milliseconds]
set mag [file join $run $block.mag]
set gds [file join $run $block.gds]

# gds_top -- KLayout's view of the top cell of RUN/BLOCK.gds: {found 0|1 shapes N bbox {..}};
# not judged (4) when it cannot be read and when the top cell is empty or missing
proc gds_top {step} {
    global run gds block flow_dir
    set out [file join $run gds_top.txt]
    file delete -force $out
    set rc [mr::run [file join $run gds_top.log] klayout -b -r [file join $flow_dir gds_top.py] \
                -rd gds=$gds -rd top=$block -rd out=$out]
    if {![file exists $out] || [catch {dict get [string trim [slurp $out]] shapes} n]} {
        finish $step error 1 "KLayout could not read $gds (rc $rc); see $run/gds_top.log"
    }
    set d [string trim [slurp $out]]
    if {![dict get $d found]} { finish $step error 1 "no top cell $block in $gds" }
    if {$n == 0} { finish $step error 1 "top cell $block in $gds is empty (no shapes)" }
    return $d
}

# extract_netlist MODE STEP -- Magic extraction (own session, .ext files deleted first) into
# RUN/BLOCK.MODE.spice with the top .subckt renamed BLOCK and its pins in schematic order.
# Its devices (model, W, L, count) must be the schematic's. pex/rcx are also simulated once
# in ngspice when the block defines block(smoke). INVENTORY 0: the devices are not compared
# (LVS leaves that to netgen, whose verdict it reports). Returns a detail dict (devices caps
# res ?smoke? netlist sha256 pins: the sha256 of the netlist's bytes as finally written, its
# parasitic C and R elements); on a miss it finishes STEP, once the netlist is written with
# the same keys after 'problem' (mr::extracted_check reads them: the post-layout benches).
proc extract_netlist {mode step {inventory 1}} {
    global run block mag blockdir
    need $mag "layout; run 'build' first"
    switch $mode {
        lvs {
            set out [file join $run $block.lvs.spice]
            set body {
                mr_load @B
                select top cell
                extract all
                ext2spice lvs
                ext2spice -o @O
            }
        }
        pex {
            set out [file join $run $block.pex.spice]
            set body {
                mr_load @B
                select top cell
                extract all
                ext2spice format ngspice
                ext2spice cthresh 0
                ext2spice subcircuit top on
                ext2spice -o @O
            }
        }
        rcx {
            set out [file join $run $block.rcx.spice]
            set body {
                mr_load @B
                flatten @B_rcx
                load @B_rcx
                select top cell
                extract do resistance
                extract all
                extresist tolerance 10
                extresist all
                ext2spice format ngspice
                ext2spice cthresh 0
                ext2spice extresist on
                ext2spice subcircuit top on
                ext2spice -o @O
            }
        }
    }
    # stale extraction files would be read back: delete them all first
    clean *.ext *.res.ext *.sim *.nodes $block.$mode.spice ${block}_rcx.mag
    set rc [magic_run extract_$mode [string map [list @B $block @O $out] $body]]
    set merr [magic_error extract_$mode]
    if {$merr ne ""} { finish $step error 1 "layout not extractable: $merr" }
    if {![file exists $out] || [file size $out] == 0} {
        finish $step error 1 "Magic wrote no netlist $out (rc $rc); see $run/extract_$mode.magic.log"
    }
    # device count and pin order: the .subckt line must read like the schematic's
    set text [slurp $out]
    set sinv [sch_inventory]
    set sch [file join $run xschem $block.spice]
    set want [subckt_pins $sch $block]
    set cellname [expr {$mode eq "rcx" ? "${block}_rcx" : $block}]
    if {[catch {subckt_pins $out $cellname} got]} { finish $step error 1 "$got" }
    if {[lsort $got] ne [lsort $want]} {
        finish $step fail 1 "extracted pins {$got} differ from schematic pins {$want}"
    }
    # rewrite the .subckt (and .ends) of the top cell: name BLOCK, schematic pin order
    set out_lines {}
    set skip 0
    foreach l [split $text \n] {
        if {$skip && [string match "+*" $l]} { continue }
        set skip 0
        if {[string match -nocase ".subckt *" $l] && [string equal -nocase [lindex $l 1] $cellname]} {
            lappend out_lines ".subckt $block $want"
            set skip 1
            continue
        }
        if {[string match -nocase ".ends $cellname*" $l]} { set l ".ends $block" }
        lappend out_lines $l
    }
    spit $out [join $out_lines \n]
    # what was written, as written: its sha256 and its parasitic C and R elements, recorded in
    # the step's result even when it then misses (mr::extracted_check reads them: the benches
    # after layout simulate this file only as long as it is these bytes)
    if {[catch {mr::sha256_file $out} sha]} { finish $step error 1 "extracted netlist: $sha" }
    set ncap 0; set nres 0; set in 0
    foreach l [split [slurp $out] \n] {
        if {[string match -nocase ".subckt $block *" $l]} { set in 1; continue }
        if {$in && [string match -nocase ".ends*" $l]} { break }
        if {!$in} continue
        switch -glob -- [string toupper [string index $l 0]] { C { incr ncap } R { incr nres } }
    }
    # the extracted devices must be the schematic's, device by device class
    if {[catch {mr::inventory $out $block} linv]} { finish $step error 1 [list problem "extracted netlist: $linv" caps $ncap res $nres netlist $out sha256 $sha] }
    set diff [mr::inv_diff $linv $sinv]
    set ndev [tcl::mathop::+ 0 {*}[dict values $linv]]
    # (the short figures first: the printed detail is cut at 200 characters, the paths last)
    set detail [list devices $ndev caps $ncap res $nres netlist $out sha256 $sha pins $want]
    if {$inventory && [llength $diff]} { finish $step fail [llength $diff] [list problem "extracted devices differ from the schematic: [join $diff {; }]" {*}$detail] }
    if {$mode ne "lvs"} {
        if {$ncap == 0} { finish $step fail 1 [list problem "no parasitic capacitance extracted ($out)" {*}$detail] }
        if {$mode eq "rcx" && $nres == 0} { finish $step fail 1 [list problem "no parasitic resistance extracted ($out)" {*}$detail] }
        # simulatability: the block's smoke deck (block(smoke)) on the netlist, one ngspice run
        set smoke [block_value smoke]
        if {$smoke ne ""} {
            set deck [file join $run sim_$mode.spice]
            clean sim_$mode.log
            lassign $smoke body expr
            spit $deck [string map [list @L [kit::path spicelib] @N $out @B $block @E $expr] \
                "* extracted-netlist smoke test\n.lib @L tt\n.include @N\n$body\n.control\nop\nprint @E\n.endc\n.end\n"]
            set rc [mr::run [file join $run sim_$mode.log] ngspice -b $deck]
            set slog [slurp [file join $run sim_$mode.log]]
            if {![regexp {= (\S+)} [lindex [regexp -all -inline -line {^\S+ = \S+$} $slog] end] -> val]
                || ![string is double -strict $val]} {
                finish $step error 1 [list problem "ngspice could not simulate $out (rc $rc); see $run/sim_$mode.log" {*}$detail]
            }
            set detail [linsert $detail 6 smoke $val]
        }
    }
    return $detail
}
# block_value KEY -- block(KEY) of BLOCKDIR/block.tcl, or ""
proc block_value {key} {
    global blockdir
    return [mr::peek_value [file join $blockdir block.tcl] block $key]
}

switch $cmd {
build {
    # --- build: the layout script, then its devices against the schematic's; on a pass the
    # cell's area (Magic's cell box) as the figure block(area) names, RUN/layout.meas
    set script [file join $blockdir layout $block.tcl]
    need $script "layout script"
    set cfg [file join $blockdir block.tcl]
    set areafig [block_value area]
    if {$areafig eq ""} { bad "$cfg: block(area) is not set (the name of the block's area figure, written to RUN/layout.meas)" }
    if {$areafig ni [block_value figures]} { bad "$cfg: block(area) '$areafig' is not one of block(figures)" }
    file mkdir $run
    clean *.mag *.ext *.gds *.spice *.result *.txt *.lyrdb *.report *.magic.tcl *.log *.anchors.tcl *.sim *.nodes layout.meas
    file delete -force [file join $run xschem]
    set rc [mr::run [file join $run build.log] env MR_RUN=$run MR_FLOW=$flow_dir \
                magic -dnull -noconsole -rcfile [kit::path magicrc] $script]
    set miss {}
    foreach f [list $mag $gds [file join $run $block.anchors.tcl]] {
        if {![file exists $f]} { lappend miss [file tail $f] }
    }
    set log [slurp [file join $run build.log]]
    if {[llength $miss]} {
        finish build error [llength $miss] "magic rc $rc; not written: $miss; see $run/build.log"
    }
    set area ""
    if {![regexp {size ([0-9.]+) x ([0-9.]+) um = ([0-9.]+) um\^2} $log -> w h area]} {
        finish build error 1 "the layout script printed no 'size W x H um = A um^2' line; see $run/build.log"
    }
    if {$area <= 0} { finish build error 1 "the layout is empty (area $area um^2)" }
    # the area again, another way: KLayout's bounding box of every shape of the GDS against
    # the layout script's (Magic's cell box), within 2 % (mr::area_agree): not judged beyond it
    set g [gds_top build]
    lassign [dict get $g bbox] x1 y1 x2 y2
    set karea [expr {($x2 - $x1) * ($y2 - $y1)}]
    set why [mr::area_agree $area $karea]
    if {$why ne ""} { finish build error 1 "$why ($gds)" }
    set d [extract_netlist lvs build]
    # the area as a figure (the project's .meas format, flow/spec_check.tcl), only for a build
    # that passed its own checks
    set lm [file join $run layout.meas]
    spit $lm "# block $block layout area (layout_flow build)\nengine magic\nkit $kitname\nblock $block\nstage layout\nkind layout\ntypical layout\nfig $areafig layout $area\n"
    # (the short figures first: the printed detail is cut at 200 characters, the paths last)
    finish build pass 0 [list devices [dict get $d devices] area_um2 $area area_klayout_um2 [format %.1f $karea] magic_rc $rc mag $mag gds $gds meas $lm]
}
drc {
    # --- Magic DRC
    need $mag "layout; run 'build' first"
    set out [file join $run drc.magic.txt]
    clean drc.magic.txt drc.result
    set rc [magic_run drc [string map [list @B $block @O $out] {
        mr_load @B
        select top cell
        drc on
        drc style drc(full)
        drc check
        drc catchup
        set n [drc list count total]
        set f [open @O w]
        puts $f "count $n"
        foreach {why boxes} [drc listall why] { puts $f [list $why [llength $boxes] [lrange $boxes 0 4]] }
        puts $f "end"
        close $f
    }]]
    set merr [magic_error drc]
    if {$merr ne ""} { finish drc error 1 "no layout to check: $merr" }
    if {![file exists $out]} { finish drc error 1 "magic DRC produced no $out (rc $rc); see $run/drc.magic.log" }
    set lines [split [string trim [slurp $out]] \n]
    set n [lindex [lindex $lines 0] 1]
    if {[lindex [lindex $lines 0] 0] ne "count" || ![string is integer -strict $n] || [lindex $lines end] ne "end"} {
        finish drc error 1 "unreadable Magic DRC report $out"
    }
    set why {}
    set tot 0
    foreach l [lrange $lines 1 end-1] {
        if {[catch {llength $l} k] || $k != 3 || ![string is integer -strict [lindex $l 1]]} {
            finish drc error 1 "unreadable line in $out: $l"
        }
        lappend why [lindex $l 0] [lindex $l 1]; incr tot [lindex $l 1]
    }
    set n [expr {max($n,$tot)}]
    finish drc [expr {$n == 0 ? "pass" : "fail"}] $n [list style drc(full) rules $why report $out]
}
kdrc {
    # --- KLayout DRC
    need $gds "GDS; run 'build' first"
    set rep [file join $run $block.kdrc.lyrdb]
    clean $block.kdrc.lyrdb kdrc.result kdrc.log
    gds_top kdrc
    set rc [mr::run [file join $run kdrc.log] klayout -b -r [kit::path klayout_drc] \
                -rd input=$gds -rd top_cell=$block -rd report=$rep \
                -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1]
    if {![file exists $rep]} { finish kdrc error 1 "klayout rc $rc, no report $rep; see $run/kdrc.log" }
    set xml [slurp $rep]
    if {![regexp {</report-database>\s*$} $xml] || ![regexp "<top-cell>$block</top-cell>" $xml]} {
        finish kdrc error 1 "unreadable or truncated KLayout report $rep (rc $rc)"
    }
    # count <item> elements per category in the lyrdb XML
    set items [regexp -all -inline {<item>.*?</item>} $xml]
    set n [llength $items]
    array set per {}
    foreach it $items {
        if {![regexp {<category>'?([^<']*)'?</category>} $it -> c]} {
            finish kdrc error 1 "an item without a category in $rep"
        }
        if {![info exists per($c)]} { set per($c) 0 }
        incr per($c)
    }
    finish kdrc [expr {$n == 0 ? "pass" : "fail"}] $n [list deck sky130A_mr.drc rules [array get per] report $rep]
}
extract {
    # --- extraction
    clean extract_$mode.result
    finish [step_name] pass 0 [extract_netlist $mode [step_name]]
}
lvs {
    # --- LVS: always a fresh extraction, then netgen; the report is parsed
    clean lvs.result $block.lvs.report lvs.log
    need $mag "layout; run 'build' first"
    set xd [extract_netlist lvs lvs 0]
    set lay [file join $run $block.lvs.spice]
    set sch [file join $run xschem $block.spice]
    set rep [file join $run $block.lvs.report]
    set rc [mr::run [file join $run lvs.log] [mr::netgen] -batch lvs "$lay $block" "$sch $block" \
                [kit::path netgen] $rep]
    if {![file exists $rep] || [file size $rep] == 0} { finish lvs error 1 "netgen wrote no report (rc $rc); see $run/lvs.log" }
    set r [slurp $rep]
    set verdict [lindex [regexp -all -inline -line {^Final result:.*$} $r] end]
    if {$verdict eq ""} { finish lvs error 1 "no 'Final result' line in $rep (rc $rc): not judged" }
    set match [regexp {^Final result: Circuits match uniquely\.} $verdict]
    # netgen prints the same final line for a pin-only mismatch and a real one: the last
    # topology line of the report ("Netlists match uniquely" / "do not match") tells them apart
    set topo [lindex [regexp -all -inline -line {^(Netlists match uniquely|Netlists do not match|Circuits match uniquely)\.?.*$} $r] end]
    set topo_ok [regexp {match uniquely} $topo]
    set props [regexp {Property errors were found} $r]
    # the top cell's pin comparison is the last "Subcircuit pins:" section of the report
    set lastpins [string range $r [string last "Subcircuit pins:" $r] end]
    set pinsok [expr {[string last "Subcircuit pins:" $r] >= 0 && [regexp "Cell pin lists are equivalent" $lastpins]}]
    set pinbad [regexp -nocase {pin list(s)? .*mismatch|Mismatch in pin|pins? .* (do not|does not) match|altered to match} $r]
    set errs {}
    if {!$match && !($topo_ok && [regexp {failed pin matching} $verdict])} { lappend errs "circuits do not match uniquely" }
    if {$props} { lappend errs "property errors" }
    if {$pinbad || !$pinsok || [regexp {failed pin matching} $verdict]} { lappend errs "pin mismatch" }
    finish lvs [expr {[llength $errs] == 0 ? "pass" : "fail"}] [llength $errs] \
        [list verdict $verdict problems $errs report $rep netlist $lay sha256 [dict get $xd sha256]]
}
ring {
    # --- guard rings: every gate inside a closed tap ring of the right type (p-tap outside the
    # well around NMOS, n-tap in the well around PMOS), each such ring contacted (licon) and
    # tied through metal to the block's supply pin (p-tap: a pin of type ground, n-tap: a pin
    # of type power, block(pins)), and as many gates as the schematic has transistors
    need $gds "GDS; run 'build' first"
    set cfg [file join $blockdir block.tcl]
    set pins [block_value pins]
    if {[catch {dict size $pins} np] || $np == 0} { bad "$cfg: block(pins) is not set (the ring check needs the ground and power pins)" }
    set want [dict create ptap {} ntap {}]
    dict for {p pd} $pins {
        if {[catch {dict get $pd type} ty]} { bad "$cfg: block(pins): pin '$p' has no type" }
        switch -- $ty { ground { dict lappend want ptap $p } power { dict lappend want ntap $p } }
    }
    set out [file join $run ring.txt]
    clean ring.txt ring.result ring.log
    set rc [mr::run [file join $run ring.log] klayout -b -r [file join $flow_dir ring_check.py] \
                -rd gds=$gds -rd top=$block -rd out=$out]
    if {![file exists $out]} {
        if {[file exists [file join $run ring.log]] && [regexp {ring_check: no cell} [slurp [file join $run ring.log]]]} {
            finish ring error 1 "no top cell $block in $gds"
        }
        finish ring error 1 "ring check wrote nothing (rc $rc); see $run/ring.log"
    }
    set d [string trim [slurp $out]]
    if {[catch {list [dict get $d unguarded] [dict get $d nmos] [dict get $d pmos] [dict get $d wrong_type] [dict get $d rings] [dict get $d labels]} got]
        || ![string is integer -strict [lindex $got 0]] || ![string is integer -strict [lindex $got 3]]
        || [catch {foreach r [lindex $got 4] { dict get $r type; dict get $r gates; dict get $r contacts; dict get $r labels }}]} {
        finish ring error 1 "unreadable ring report $out"
    }
    lassign $got n nn np nwrong rings
    if {![dict exists $d shapes] || [dict get $d shapes] == 0} { finish ring error 1 "top cell $block in $gds is empty (no shapes)" }
    set en 0; set ep 0
    dict for {k c} [sch_inventory] {
        lassign $k model
        if {[regexp {nfet|nmos} $model]} { incr en $c } elseif {[regexp {pfet|pmos} $model]} { incr ep $c }
    }
    # a kind of gate to guard needs its supply pin declared
    foreach {tp ng ty} [list ptap $en ground ntap $ep power] {
        if {$ng > 0 && ![llength [dict get $want $tp]]} { bad "$cfg: block(pins) declares no pin of type $ty (the $tp rings must be tied to it)" }
    }
    set errs $n
    set why {}
    if {$nn != $en} { incr errs; lappend why "$nn NMOS gates in the layout, $en in the schematic" }
    if {$np != $ep} { incr errs; lappend why "$np PMOS gates in the layout, $ep in the schematic" }
    # the gates outside every closed ring of the right type: in one of the other type, or in none
    if {[catch {
        array set nbad {}
        foreach b [dict get $d bad] {
            lassign $b kind x y w
            set k "$kind,$w"
            set nbad($k) [expr {[info exists nbad($k)] ? $nbad($k) + 1 : 1}]
        }
    }]} { finish ring error 1 "unreadable ring report $out (bad)" }
    foreach {kind tp} {nmos ptap pmos ntap} {
        set K [string toupper $kind]
        if {[info exists nbad($kind,wrong_type)]} { lappend why "$nbad($kind,wrong_type) $K gates in a ring of the wrong tap type (no closed $tp ring)" }
        if {[info exists nbad($kind,none)]} { lappend why "$nbad($kind,none) $K gates unguarded (no closed $tp ring)" }
    }
    # every guarding ring: contacted, its net carrying the supply pin's label and no other pin's
    set uncont 0; set untied 0
    foreach r $rings {
        set tp [dict get $r type]
        set dev [string toupper [dict get $r guards]]
        set pw [dict get $want $tp]
        set on [dict get $r labels]
        set other [lmap l $on { expr {[dict exists $pins $l] && $l ni $pw ? $l : [continue]} }]
        if {[dict get $r contacts] == 0} {
            incr errs; incr uncont
            lappend why "$tp ring around $dev not contacted"
        } elseif {![llength [lmap l $on { expr {$l in $pw ? $l : [continue]} }]]} {
            incr errs; incr untied
            lappend why "$tp ring around $dev not tied to [join $pw /] ([expr {[llength $on] ? "its net: [join $on /]" : "floating: no pin on its net"}])"
        } elseif {[llength $other]} {
            incr errs; incr untied
            lappend why "$tp ring around $dev tied to [join $other /] as well as [join $pw /]"
        }
    }
    foreach {tp ty} {ptap ground ntap power} {
        foreach p [dict get $want $tp] {
            if {$p ni [dict get $d labels]} { lappend why "no label of the $ty pin $p in the layout" }
        }
    }
    # the problems first (each once: several rings may say the same): the printed verdict line
    # is cut at 200 characters
    set once {}
    foreach w $why { if {$w ni $once} { lappend once $w } }
    set why $once
    finish ring [expr {$errs == 0 ? "pass" : "fail"}] $errs [dict merge \
        [list problems $why unguarded $n nmos $nn pmos $np wrong_type $nwrong uncontacted $uncont untied $untied] $d \
        [list expected_nmos $en expected_pmos $ep ground [dict get $want ptap] power [dict get $want ntap]]]
}
fault {
    # --- fault planting: apply anchor(NAME) of RUN/BLOCK.anchors.tcl to a copy of the layout
    #   {paint LAYER X1 Y1 X2 Y2}   {erase LAYERS X1 Y1 X2 Y2}   (microns)
    #   {magic SCRIPT}              (Magic commands, run after the cell is loaded)
    need $mag "layout; run 'build' first"
    set anch [file join $run $block.anchors.tcl]
    need $anch "fault anchors (written by the layout script)"
    source $anch
    if {![info exists anchor($mode)]} { bad "missing input: anchor($mode) in $anch" }
    set src $run
    set run "${src}-fault-$mode"
    file delete -force $run
    file mkdir $run
    foreach f [glob -directory $src *.mag] { file copy $f $run }
    file copy $anch $run
    set a $anchor($mode)
    switch -- [lindex $a 0] {
        paint { set op "units microns\nbox values [lrange $a 2 5]\npaint [lindex $a 1]" }
        erase { set op "units microns\nbox values [lrange $a 2 5]\nerase [lindex $a 1]" }
        magic { set op [lindex $a 1] }
        default { bad "anchor($mode) in $anch: unknown operation '[lindex $a 0]'" }
    }
    set rc [magic_run fault [string map [list @B $block @OP $op] {
        mr_load @B
        snap internal
        @OP
        mr_load @B
        writeall force
        gds write @B.gds
        puts stderr "MR_PLANTED"
    }]]
    set merr [magic_error fault]
    if {$merr ne "" || ![regexp {MR_PLANTED} [slurp [file join $run fault.magic.log]]]
        || ![file exists [file join $run $block.gds]]} {
        finish fault error 1 "the plant did not complete (rc $rc $merr); see $run/fault.magic.log"
    }
    finish fault pass 0 [list anchor $mode op [lindex $a 0] run $run]
}
}
