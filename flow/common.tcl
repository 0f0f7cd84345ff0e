# common.tcl -- helpers shared by the tclsh flow scripts (bench runner, spec checker,
# datasheet, faults, tests). Source it after setting nothing; it finds the repo root itself.

namespace eval mr {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# A Tcl error no step catches is a crash: not judged (exit 4), never tclsh's own exit 1, which
# reads as a gate's miss (a crashed check would count as catching a planted fault). The first
# time this file is sourced, the main script ($argv0) runs again from here inside a catch; in
# that run this file is sourced again and the script goes on as written.
if {![info exists mr::guarded] && [info exists ::argv0] && [file isfile $::argv0]
    && [file normalize $::argv0] ne [file normalize [info script]]} {
    set mr::guarded 1
    if {[catch {uplevel #0 [list source $::argv0]} msg opts]} {
        puts stderr [dict get $opts -errorinfo]
        puts stderr "NOT JUDGED: [file tail $::argv0] crashed (an uncaught Tcl error: exit 4, not judged)"
        exit 4
    }
    exit 0
}

# mr::die CODE MSG -- print MSG on stderr and exit with CODE (2 = bad input, 3 = nokit).
proc mr::die {code msg} {
    puts stderr $msg
    exit $code
}

# mr::check_path PATH WHAT -- stop (exit 2) before any run when PATH holds a character that
# a tool of the flow cannot take in a path (ngspice splits a .control line at blanks, Tcl
# and Magic read braces, quotes and $ as syntax). Upper case and dots are fine.
proc mr::check_path {path what} {
    if {![regexp {^[A-Za-z0-9._/+,=~@%:-]+$} $path]} {
        set bad [regsub -all {[A-Za-z0-9._/+,=~@%:-]} $path ""]
        set shown [string map {" " "<space>" "\t" "<tab>" "\n" "<newline>"} [string index $bad 0]]
        mr::die 2 "error: $what '$path' holds '$shown', which the tools cannot take in a path\n       (use letters, digits and . _ - / + , = ~ @ % :); nothing was run"
    }
    return $path
}
# the checkout itself must be usable
mr::check_path $mr::root "the checkout path"

# mr::jobs -- how many processes run at once: $MR_JOBS, else the number of cores.
proc mr::jobs {} {
    if {[info exists ::env(MR_JOBS)] && [string is integer -strict $::env(MR_JOBS)] && $::env(MR_JOBS) > 0} {
        return $::env(MR_JOBS)
    }
    if {![catch {exec nproc} n] && [string is integer -strict $n]} { return $n }
    return 2
}

# mr::blockdir BLOCK -- the folder of a block: BLOCK is a name (blocks/BLOCK) or a path to a
# block folder (a copy with planted faults, a test case); its last component is the name.
proc mr::blockdir {blk} {
    variable root
    if {[string first / $blk] >= 0} { return [file normalize $blk] }
    return [file join $root blocks $blk]
}

# mr::load_block BLOCK ?CONFIG? -- read BLOCKDIR/block.tcl (or CONFIG) into the arrays
# ::block ::bench ::runs ::faults ::match and the proc ::measure. An error inside the file
# is reported with the file and line; nothing is written.
proc mr::load_block {blk {config ""}} {
    set dir [mr::blockdir $blk]
    mr::check_path $dir "the block folder"
    if {$config eq ""} { set config [file join $dir block.tcl] }
    if {![file exists $config]} {
        mr::die 2 "error: $config: no such block configuration (block '[file tail $dir]')"
    }
    set ::block(dir) $dir
    set ::block(name) [file tail $dir]
    set ::block(config) [file normalize $config]
    if {[catch {uplevel #0 [list source $config]} msg opts]} {
        set line "?"
        if {![regexp {\(file "[^"]*" line (\d+)\)} [dict get $opts -errorinfo] -> line]} {
            regexp {line (\d+)\)} [dict get $opts -errorinfo] -> line
        }
        mr::die 2 "error: $config:$line: $msg"
    }
    foreach key {kit cell} {
        if {![info exists ::block($key)]} { mr::die 2 "error: $config: block($key) is not set" }
    }
    return $config
}

# mr::inventory FILE TOP -- the devices of .subckt TOP in a SPICE netlist, hierarchy
# flattened: a dict {model w l} -> count, counting m and nf (a device of nf fingers is nf
# devices of w/nf). Device lines are X or M calls of a kit model (sky130_fd_pr__*, sg13_*);
# calls of subcircuits defined in the file are followed. Throws when TOP is not in FILE.
proc mr::inventory {file top} {
    set f [open $file]; set text [read $f]; close $f
    set text [string map {"\n+" " "} $text]
    array set body {}
    set cur ""
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[string match -nocase ".subckt *" $l]} { set cur [string tolower [lindex $l 1]]; set body($cur) {}; continue }
        if {[string match -nocase ".ends*" $l]} { set cur ""; continue }
        if {$cur ne "" && [string match -nocase {[xm]*} $l]} { lappend body($cur) $l }
    }
    set top [string tolower $top]
    if {![info exists body($top)]} { return -code error "no .subckt $top in $file" }
    return [mr::inv_of $top body 1]
}
proc mr::inv_of {cell bodyvar mult} {
    upvar $bodyvar body
    set out [dict create]
    foreach l $body($cell) {
        set words {}; set par [dict create]
        foreach w [lrange $l 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $w -> k v]} { dict set par [string tolower $k] [string trim $v '"] } else { lappend words $w }
        }
        set model [string tolower [lindex $words end]]
        set m 1; set nf 1
        foreach k {m mult} { if {[dict exists $par $k] && [string is double -strict [dict get $par $k]]} { set m [dict get $par $k] } }
        if {[dict exists $par nf] && [string is double -strict [dict get $par nf]]} { set nf [dict get $par nf] }
        if {[info exists body($model)]} {
            dict for {k n} [mr::inv_of $model body [expr {$mult * $m}]] { dict incr out $k $n }
            continue
        }
        if {![regexp {^(sky130_fd_pr__|sg13_)} $model]} continue
        set w [expr {[dict exists $par w] ? [dict get $par w] : "-"}]
        set len [expr {[dict exists $par l] ? [dict get $par l] : "-"}]
        if {[string is double -strict $w]} { set w [format %g [expr {$w / double($nf)}]] }
        if {[string is double -strict $len]} { set len [format %g $len] }
        dict incr out [list $model $w $len] [expr {int(round($mult * $m * $nf))}]
    }
    return $out
}

# mr::inv_diff A B -- the differences of two inventories as text lines ("" when equal)
proc mr::inv_diff {a b {na layout} {nb schematic}} {
    set out {}
    foreach k [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        set x [expr {[dict exists $a $k] ? [dict get $a $k] : 0}]
        set y [expr {[dict exists $b $k] ? [dict get $b $k] : 0}]
        if {$x != $y} { lappend out "[join $k { }]: $na $x, $nb $y" }
    }
    return $out
}

# mr::line_of FILE PATTERN -- first line number of FILE matching the glob PATTERN (for messages).
proc mr::line_of {file pattern} {
    set n 0
    set f [open $file]
    while {[gets $f l] >= 0} {
        incr n
        if {[string match $pattern $l]} { close $f; return $n }
    }
    close $f
    return "?"
}

# mr::run LOG CMD... -- run CMD with its output into LOG; returns the exit code (never throws).
# A command that could not start at all returns 127 and says why at the end of LOG.
proc mr::run {log args} {
    if {[catch {exec {*}$args >& $log} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
        set f [open $log a]; puts $f "mr::run: $msg"; close $f
        return 127
    }
    return 0
}

# mr::slurp FILE / mr::spit FILE TEXT -- a whole file read / written
proc mr::slurp {path} { set f [open $path r]; set s [read $f]; close $f; return $s }
proc mr::spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

# mr::peek CONFIG -- the arrays a block file sets (block bench runs faults match ...), read in a
# child interpreter so that nothing of it runs here: a dict NAME -> {KEY VALUE ...}.
# Throws the file's own error.
proc mr::peek {config} {
    set i [interp create]
    if {[catch {$i eval [list source $config]} msg]} { interp delete $i; return -code error $msg }
    set out [dict create]
    foreach a [$i eval {info vars}] {
        if {[$i eval [list array exists $a]]} { dict set out $a [$i eval [list array get $a]] }
    }
    interp delete $i
    return $out
}
# mr::peek_value CONFIG ARRAY KEY ?DEFAULT? -- one element of such an array, or DEFAULT
proc mr::peek_value {config arr key {default ""}} {
    if {[catch {mr::peek $config} d] || ![dict exists $d $arr $key]} { return $default }
    return [dict get $d $arr $key]
}

# mr::pool CMDS ?MAX? -- run commands (each a Tcl list: argv; its output is read and
# dropped, so let it write its own log), MAX at a time; returns the exit codes in order.
proc mr::pool {cmds {max 0}} {
    if {$max <= 0} { set max [mr::jobs] }
    variable pool_rc
    variable pool_left
    array unset pool_rc
    set pending $cmds
    set idx 0
    set running 0
    set pool_left [llength $cmds]
    set n [llength $cmds]
    while {$pool_left > 0} {
        while {$running < $max && $idx < $n} {
            set cmd [lindex $cmds $idx]
            set ch [open "|$cmd 2>@1" r]
            fconfigure $ch -blocking 0
            fileevent $ch readable [list mr::pool_read $ch $idx]
            incr idx
            incr running
        }
        vwait mr::pool_left
        incr running -1
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out $pool_rc($i) }
    return $out
}

proc mr::pool_read {ch i} {
    variable pool_rc
    variable pool_left
    read $ch
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        if {[catch {close $ch} msg opts]} {
            set ec [dict get $opts -errorcode]
            if {[lindex $ec 0] eq "CHILDSTATUS"} { set pool_rc($i) [lindex $ec 2] } else { set pool_rc($i) 0 }
        } else {
            set pool_rc($i) 0
        }
        incr pool_left -1
    }
}

# mr::xschem_netlist SCH OUTDIR MODE -- netlist an xschem schematic headless.
# MODE lvs: .subckt with pins (set lvs_netlist 1); dut: .subckt with pins for simulation (what
# CACE netlists a DUT with); sim: a top-level bench netlist.
proc mr::xschem_netlist {sch outdir mode} {
    file mkdir $outdir
    set rc [kit::path xschemrc]
    switch -- $mode {
        lvs { set tcl {set lvs_netlist 1; set top_is_subckt 1} }
        dut { set tcl {set lvs_netlist 0; set top_is_subckt 1} }
        sim { set tcl {set lvs_netlist 0} }
        default { mr::die 2 "error: unknown netlist mode '$mode'" }
    }
    set dir [file dirname [file normalize $sch]]
    set cwd [pwd]
    cd $dir
    set status [catch {exec xschem -n -s -q -x --rcfile $rc -o $outdir --tcl $tcl [file tail $sch] 2>@1} out]
    cd $cwd
    set net [file join $outdir [file rootname [file tail $sch]].spice]
    if {$status || ![file exists $net] || [file size $net] == 0} {
        mr::die 4 "error: xschem could not netlist $sch (not judged):\n$out"
    }
    return $net
}

# mr::netgen -- the command of the netgen LVS tool: $MR_NETGEN, else netgen-lvs (Debian's
# name for it), else netgen
proc mr::netgen {} {
    if {[info exists ::env(MR_NETGEN)] && $::env(MR_NETGEN) ne ""} { return $::env(MR_NETGEN) }
    if {[auto_execok netgen-lvs] ne ""} { return netgen-lvs }
    return netgen
}

# ---- CACE (pinned in flow/cace-requirements.txt; flow/install-deps.sh installs it into the
# project's own folder .tools/cace-VERSION, a venv; $MR_CACE_HOME names another such folder)
proc mr::cace_version {} {
    variable root
    set req [file join $root flow cace-requirements.txt]
    if {![catch {mr::slurp $req} t] && [regexp -line {^cace==(\S+)\s*$} $t -> v]} { return $v }
    mr::die 2 "error: $req: no 'cace==VERSION' line (the pinned CACE)"
}
proc mr::cace_home {} {
    variable root
    if {[info exists ::env(MR_CACE_HOME)] && $::env(MR_CACE_HOME) ne ""} { return [file normalize $::env(MR_CACE_HOME)] }
    return [file join $root .tools cace-[mr::cace_version]]
}
# mr::cace_bin NAME -- a program of the CACE venv (cace, python); not installed: not judged (4)
proc mr::cace_bin {name} {
    set p [file join [mr::cace_home] bin $name]
    if {![file executable $p]} {
        mr::die 4 "error: CACE [mr::cace_version] is not installed ($p missing): run 'make deps' (flow/install-deps.sh installs it into [mr::cace_home])"
    }
    return $p
}
proc mr::cace_python {} { return [mr::cace_bin python] }
# mr::scratch -- a scratch folder of this process (removed at exit)
proc mr::scratch {} {
    variable scratch
    if {[info exists scratch]} { return $scratch }
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set scratch [file join $base mr-[pid]-[clock clicks]]
    file mkdir $scratch
    return $scratch
}

# mr::area_agree A K -- the layout script's area A (Magic's cell box) and K, KLayout's bounding
# box of the GDS, agree: within 2 % of A (measured apart by 0.48 % on sqrt_cell, by what Magic's
# box leaves out); a factor 2, a width or height taken for the area, a box of one layer are far
# past it. Returns "" when they agree, else why not.
proc mr::area_agree {a k} {
    set num {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $num $a] || ![regexp $num $k] || $a <= 0 || $k <= 0} {
        return "the areas '$a' and '$k' are not both numbers > 0"
    }
    if {abs($k - $a) > 0.02 * $a} {
        return "the area is [format %.1f $a] um^2 by the layout script (Magic) but [format %.1f $k] um^2 by KLayout's bounding box of the GDS ([format %+.2f [expr {100.0 * ($k - $a) / $a}]] %, more than 2 % apart)"
    }
    return ""
}

# mr::sha256_file FILE -- the sha256 (64 hex digits) of FILE's bytes, by sha256sum; throws when
# the file cannot be read or sha256sum says no digest
proc mr::sha256_file {file} {
    if {![file isfile $file] || ![file readable $file]} { return -code error "$file: no readable file" }
    if {[catch {exec sha256sum -- $file} out]} { return -code error "sha256sum $file: $out" }
    # sha256sum marks a file name it had to escape with a leading '\'
    if {![regexp {^\\?([0-9a-f]{64})\s} $out -> d]} { return -code error "sha256sum said '$out', not a digest" }
    return $d
}

# mr::extracted_check STAGE PATH -- "" when PATH is the netlist the extraction step of STAGE
# (pex or rcx: flow/layout_flow.tcl extract BLOCK RUN STAGE) wrote, as it wrote it: the file
# exists, and beside it RUN/extract_STAGE.result (the same folder) records this path, the
# sha256 of the file's bytes now and parasitics (caps > 0; res > 0 for rcx). Else a one-line
# reason. The step's own verdict is not asked (a planted fault's wrong layout still extracts).
proc mr::extracted_check {stage path} {
    if {$stage ni {pex rcx}} { return "stage '$stage' has no extraction (pex or rcx)" }
    set path [file normalize $path]
    if {![file isfile $path]} { return "no such file" }
    set rf [file join [file dirname $path] extract_$stage.result]
    if {![file exists $rf]} { return "no extraction record [file tail $rf] beside it: not written by the $stage extraction (flow/layout_flow.tcl extract BLOCK RUN $stage)" }
    if {[catch {string trim [mr::slurp $rf]} r] || [catch {dict get $r detail} d] || [catch {dict size $d}]} {
        return "$rf: unreadable (not a result dict with a detail)"
    }
    if {![dict exists $r step] || [dict get $r step] ne "extract_$stage"} { return "$rf: not the record of step extract_$stage" }
    foreach k {netlist sha256 caps res} {
        if {![dict exists $d $k]} { return "$rf records no '$k' (an extraction of an older flow: extract again)" }
    }
    if {[file normalize [dict get $d netlist]] ne $path} {
        return "not the netlist the $stage extraction wrote ($rf records [dict get $d netlist])"
    }
    if {[catch {mr::sha256_file $path} sha]} { return "cannot fingerprint it: $sha" }
    if {$sha ne [dict get $d sha256]} {
        return "changed since the $stage extraction wrote it (sha256 $sha, $rf records [dict get $d sha256])"
    }
    foreach {k what} {caps "parasitic capacitance" res "parasitic resistance"} {
        if {$k eq "res" && $stage ne "rcx"} continue
        set n [dict get $d $k]
        if {![string is integer -strict $n] || $n <= 0} { return "no $what in it ($k '$n' in $rf)" }
    }
    return ""
}
