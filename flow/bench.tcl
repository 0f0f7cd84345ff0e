#!/usr/bin/env tclsh
# bench.tcl -- run one of a block's bench runs (CACE-style templates filled by us).
#
#   tclsh flow/bench.tcl BLOCK RUN RUNDIR ?-form short|long? ?-stage pre|pex|rcx?
#                        ?-dut NETLIST? ?-xschem DIR? ?-config FILE?
#
# The fallback runner: the same xschem templates as CACE (blocks/BLOCK/cace/KIT.yaml), run
# without it. RUN is a key of runs() in blocks/BLOCK/block.tcl. The bench schematic is
# netlisted by xschem, every CACE{name} is filled from the block's values and the condition,
# one ngspice process runs per corner (the temperatures and supplies loop inside it, so the
# models load once a corner; one thread each, $MR_JOBS processes at a time, each in its own
# folder with the kit's ngspice init file), and the block's measure proc turns the data files
# into figures: RUNDIR/RUN-STAGE.meas.
# -dut (with -stage pex|rcx, and only there) replaces the schematic subckt of the cell by the
# netlist of that extraction, refused unless it is what the extraction wrote (mr::extracted_check);
# the .meas records the kit and the netlist simulated with its sha256 ('kit', 'netlist' lines);
# -xschem takes the schematics from another folder (planted faults work on copies).
# Exit: 0 every row of every data file read (the runner judges no limit: flow/spec_check.tcl
# does); 2 bad input; 3 nokit; 4 not judged (a netlist that cannot be written, an ngspice run
# that wrote no data, a data file malformed or short: never 1, which is a gate's miss).

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] kit.tcl]

proc usage {} {
    mr::die 2 "usage: tclsh flow/bench.tcl BLOCK RUN RUNDIR ?-form short|long? ?-stage pre|pex|rcx? ?-dut NETLIST? ?-xschem DIR? ?-config FILE?"
}
if {[llength $argv] < 3} usage
lassign $argv blk run rundir
array set opt {-form short -stage pre -dut "" -xschem "" -config ""}
foreach {k v} [lrange $argv 3 end] {
    if {![info exists opt($k)] || $v eq ""} usage
    set opt($k) $v
}
if {$opt(-form) ni {short long}} { mr::die 2 "error: -form must be short or long, not '$opt(-form)'" }
if {$opt(-stage) ni {pre pex rcx}} { mr::die 2 "error: -stage must be pre, pex or rcx, not '$opt(-stage)'" }
# the cell's netlist: before layout the schematic's (netlisted here); after it only the netlist
# the extraction of that stage wrote, as it wrote it (mr::extracted_check), else nothing runs
if {$opt(-stage) eq "pre"} {
    if {$opt(-dut) ne ""} { mr::die 2 "error: -dut $opt(-dut) with -stage pre: the pre-layout cell is the schematic (netlisted here); -dut goes with -stage pex or rcx; nothing was run" }
} elseif {$opt(-dut) eq ""} {
    mr::die 2 "error: -stage $opt(-stage) needs -dut NETLIST, the netlist of the $opt(-stage) extraction (flow/layout_flow.tcl extract BLOCK RUN $opt(-stage)); nothing was run"
} else {
    set why [mr::extracted_check $opt(-stage) $opt(-dut)]
    if {$why ne ""} { mr::die 2 "error: -dut $opt(-dut) refused for -stage $opt(-stage): $why; nothing was run" }
}

# every path a tool is handed must be one it can take (capitals and dots are fine)
set rundir [file normalize $rundir]
mr::check_path $rundir "run folder"
if {$opt(-dut) ne ""} { mr::check_path [file normalize $opt(-dut)] "-dut netlist" }

set config [mr::load_block $blk $opt(-config)]
set kitname [kit::select $block(kit)]
kit::require $kitname
if {![info exists runs($run)]} {
    mr::die 2 "error: $config: no run '$run' (runs: [join [lsort [array names runs]] {, }])"
}
set R $runs($run)
set bname [dict get $R bench]
set xdir [expr {$opt(-xschem) ne "" ? [file normalize $opt(-xschem)] : [file join $block(dir) xschem]}]
set template [file join $xdir [file tail $bench($bname,template)]]
if {![file exists $template]} { mr::die 2 "error: $config: bench template $template not found" }

# ---- conditions ------------------------------------------------------------
proc cartesian {sweep} {
    set out [list {}]
    foreach {k vals} $sweep {
        set next {}
        foreach c $out { foreach v $vals { lappend next [dict merge $c [dict create $k $v]] } }
        set out $next
    }
    return $out
}
set conds {}
if {[dict exists $R sweep]} {
    set conds [cartesian [dict get $R sweep]]
} elseif {[dict exists $R conditions]} {
    foreach which [dict get $R conditions] {
        switch -- $which {
            typical  { lappend conds $block(typical) }
            extremes { foreach c $block(extremes) { lappend conds $c } }
            default  { mr::die 2 "error: $config:[mr::line_of $config *$which*]: unknown condition set '$which'" }
        }
    }
} else {
    mr::die 2 "error: $config:[mr::line_of $config "*runs($run)*"]: run '$run' has neither sweep nor conditions"
}

# every corner must be a section of the kit's model library
set libfile [kit::path spicelib]
set sections {}
set f [open $libfile]
while {[gets $f l] >= 0} { if {[regexp {^\.lib\s+(\S+)\s*$} $l -> s]} { lappend sections $s } }
close $f
foreach c $conds {
    set corner [dict get $c corner]
    if {$corner ni $sections} {
        mr::die 2 "error: $config:[mr::line_of $config "*$corner*"]: unknown corner '$corner' (kit $kitname has: [join $sections { }])"
    }
    foreach k {temperature vdd} {
        if {![string is double -strict [dict get $c $k]]} {
            mr::die 2 "error: $config:[mr::line_of $config "*[dict get $c $k]*"]: $k '[dict get $c $k]' is not a number"
        }
    }
}

# values: fixed, then the form's grid, then the run's form-specific values, then the run's own
set values [dict merge $bench($bname,fixed) $bench($bname,$opt(-form))]
if {[dict exists $R $opt(-form)]} { set values [dict merge $values [dict get $R $opt(-form)]] }
if {[dict exists $R values]} { set values [dict merge $values [dict get $R values]] }
set chunks {0}
if {[dict exists $values chunks]} { set chunks [dict get $values chunks] }

# the data files carry no header (CACE reads every token as a number): the block names the columns
if {![info exists bench($bname,columns)] || [llength $bench($bname,columns)] == 0} {
    mr::die 2 "error: $config:[mr::line_of $config "*bench($bname,*"]: bench($bname,columns) is not set (the names of the data file's columns)"
}
set columns $bench($bname,columns)
if {![info exists bench($bname,inner)]} {
    mr::die 2 "error: $config:[mr::line_of $config "*bench($bname,*"]: bench($bname,inner) is not set (the values looped inside a process)"
}
set inner $bench($bname,inner)

# ---- netlist the bench ------------------------------------------------------
# As CACE does: the template and a copy of the cell's symbol marked primitive go to one folder,
# xschem netlists the bench there (the cell is then one instance line, no subckt), and the
# cell comes in by .include CACE{DUT_path}: the schematic's netlist (.subckt, as CACE netlists
# its DUT) or, after layout, the extracted one (-dut).
set simdir [file join $rundir $run-$opt(-stage)]
file delete -force $simdir
set bdir [file join $simdir bench]
file mkdir $bdir
set cell $block(cell)
set sym [file join $xdir $cell.sym]
if {![file exists $sym]} { mr::die 2 "error: $config: the cell's symbol $sym not found" }
file copy $template [file join $bdir [file tail $template]]
mr::spit [file join $bdir $cell.sym] [string map {type=subcircuit type=primitive} [mr::slurp $sym]]
set net [mr::xschem_netlist [file join $bdir [file tail $template]] $bdir sim]
set deck [mr::slurp $net]
if {[regexp "\n\\.subckt $cell\[ \n\]" $deck]} {
    mr::die 4 "error: $net: the bench netlist holds the cell's subckt (the primitive symbol was not used)"
}
if {$opt(-dut) ne ""} {
    set dut [file normalize $opt(-dut)]
} else {
    set sch [file join $xdir $cell.sch]
    if {![file exists $sch]} { mr::die 2 "error: $config: the cell's schematic $sch not found" }
    set dut [mr::xschem_netlist $sch [file join $simdir dut] dut]
}
if {![regexp -nocase "(^|\n)\\.subckt\\s+$cell\\s" [mr::slurp $dut]]} {
    mr::die [expr {$opt(-dut) ne "" ? 2 : 4}] "error: $dut: no .subckt $cell (the cell's netlist)"
}
# what is simulated, by its bytes: recorded in the .meas ('netlist PATH SHA256')
if {[catch {mr::sha256_file $dut} dutsha]} { mr::die 4 "error: $dutsha" }
set spiceinit [kit::path spiceinit]

# ---- one ngspice process per corner (x chunk) ----------------------------------
# The temperatures and supplies of a corner loop inside its process (the template's foreach
# loops): the models load once a corner. A corner whose conditions are not a full
# temperature x supply product is split by temperature (each then a product of one).
proc condname {c} { return "[dict get $c corner]/[dict get $c temperature]/[dict get $c vdd]" }
proc uniq {l} { set o {}; foreach x $l { if {$x ni $o} { lappend o $x } }; return $o }
set groups {}
foreach corner [uniq [lmap c $conds {dict get $c corner}]] {
    set cc [lmap c $conds {expr {[dict get $c corner] eq $corner ? $c : [continue]}}]
    set temps [uniq [lmap c $cc {dict get $c temperature}]]
    set vdds [uniq [lmap c $cc {dict get $c vdd}]]
    if {[llength [uniq $cc]] == [llength $temps] * [llength $vdds]} {
        lappend groups [list $corner $temps $vdds]
    } else {
        foreach t $temps {
            lappend groups [list $corner [list $t] [uniq [lmap c $cc {expr {[dict get $c temperature] eq $t ? [dict get $c vdd] : [continue]}}]]]
        }
    }
}
set cmds {}
set jobs {}
set n 0
set fname [file rootname [file tail $template]]
foreach g $groups {
    lassign $g corner temps vdds
    foreach seed $chunks {
        incr n
        set pdir [file join $simdir p$n]
        file mkdir $pdir
        file copy $spiceinit [file join $pdir .spiceinit]
        set v [dict merge $values [dict create corner $corner temperature $temps vdd $vdds]]
        if {$seed != 0} { dict set v seed $seed }
        dict set v PDK_ROOT $env(PDK_ROOT)
        dict set v PDK $kitname
        dict set v DUT_path $dut
        dict set v simpath $pdir
        dict set v filename $fname
        dict set v N $n
        set d $deck
        dict for {k val} $v { set d [string map [list "CACE\{$k\}" $val] $d] }
        if {[regexp {CACE\{([^\}]*)\}} $d -> missing]} {
            mr::die 2 "error: $template: placeholder CACE{$missing} has no value in $config"
        }
        set file [file join $pdir ${fname}_$n.spice]
        mr::spit $file $d
        set per [dict get $v mc_runs]
        foreach k $inner { set per [expr {$per * [llength [dict get $v $k]]}] }
        lappend jobs [list $n $corner $temps $vdds [file join $pdir ${fname}_$n.data] $per]
        # the process runs in its own folder, where ngspice reads the kit's init file (.spiceinit)
        lappend cmds [list env -C $pdir ngspice -b -o [file join $pdir ${fname}_$n.log] $file]
    }
}
set t0 [clock milliseconds]
set rcs [mr::pool $cmds]
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
if {[catch {mr::sha256_file $dut} sha] || $sha ne $dutsha} { mr::die 4 "error: $dut changed while it was simulated (not judged)" }
puts "bench $blk/$run ($opt(-stage), $opt(-form)): [llength $conds] conditions in [llength $cmds] ngspice processes, [mr::jobs] at a time, ${dt} s"

# ---- read data, measure -----------------------------------------------------
# Fail closed: every line of a data file must hold exactly the block's columns, each a
# finite number; its temperature and supply (columns tc, vd) must be of its process; every
# condition must get exactly the expected number of rows from each process.
foreach k {tc vd} {
    if {$k ni $columns} { mr::die 2 "error: $config: bench($bname,columns) has no column '$k' (the temperature and supply of a row)" }
}
set numre {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set results {}
array set byc {}
array set cnt {}
foreach j $jobs rc $rcs {
    lassign $j n corner temps vdds data per
    set log [file rootname $data].log
    if {![file exists $data]} { mr::die 4 "error: run $n ($corner) wrote no data (exit $rc); see $log" }
    set f [open $data]; set ln 0
    while {[gets $f l] >= 0} {
        incr ln
        if {[catch {llength $l} nt] || $nt != [llength $columns]} {
            close $f
            mr::die 4 "error: $data:$ln: [expr {[string is integer $nt] ? $nt : "unreadable"}] fields, expected [llength $columns] ($columns): '$l'"
        }
        set r {}
        foreach k $columns x $l {
            if {![regexp $numre $x]} {
                close $f
                mr::die 4 "error: $data:$ln: column $k is '$x', not a number"
            }
            dict set r $k $x
        }
        if {[dict get $r tc] ni $temps || [dict get $r vd] ni $vdds} {
            close $f
            mr::die 4 "error: $data:$ln: temperature [dict get $r tc] / supply [dict get $r vd] is not of this run ($temps / $vdds)"
        }
        set cname $corner/[dict get $r tc]/[dict get $r vd]
        lappend byc($cname) $r
        incr cnt($n,$cname)
    }
    close $f
    foreach t $temps { foreach vd $vdds {
        set got [expr {[info exists cnt($n,$corner/$t/$vd)] ? $cnt($n,$corner/$t/$vd) : 0}]
        if {$got != $per} {
            mr::die 4 "error: $data: $got rows, expected $per for $corner/$t/$vd (run $n); see $log"
        }
    } }
}
foreach c $conds {
    set cname [condname $c]
    if {![info exists byc($cname)]} { mr::die 4 "error: no rows for condition $cname" }
    lappend results $cname $byc($cname)
}
set figs [measure $run $results]

set kind [dict get $R kind]
set meas [file join $rundir $run-$opt(-stage).meas]
set fo [open $meas w]
puts $fo "# block $block(name) run $run stage $opt(-stage) form $opt(-form) processes [llength $cmds]"
puts $fo "engine fallback"
puts $fo "kit $kitname"
puts $fo "netlist $dut $dutsha"
puts $fo "block $block(name)"
puts $fo "stage $opt(-stage)"
puts $fo "kind $kind"
puts $fo "typical [condname $block(typical)]"
foreach fig $figs { puts $fo "fig $fig" }
close $fo
puts "wrote $meas"
# every row, a line each (the condition, then the columns): the datasheet's plots and the
# CACE-versus-fallback comparison read these
set fo [open [file join $rundir $run-$opt(-stage).rows] w]
puts $fo "# engine fallback block $block(name) run $run stage $opt(-stage) form $opt(-form)"
puts $fo "columns condition $columns"
foreach {cname rows} $results { foreach r $rows { puts $fo "$cname [dict values $r]" } }
close $fo
