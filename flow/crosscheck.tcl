#!/usr/bin/env tclsh
# crosscheck.tcl -- recompute a block's reported figures with an independent bench of a
# different construction and compare them with the main bench's .meas files.
#
#   tclsh flow/crosscheck.tcl BLOCK -out DIR ?-form short|long? ?-reuse DIR2? ?-stage pre|pex|rcx -dut NETLIST? MEAS...
#
# -stage pex|rcx with -dut NETLIST: the post-layout figures (the .meas of that stage), the bench
# on the extracted netlist (its .subckt in place of the schematic's), the sweep path alone at
# the typical condition and the extreme corners (the post-layout benches run there; there is no
# post-layout Monte Carlo); written to DIR/xcheck-STAGE.txt and .meas, which record the netlist
# and its sha256. NETLIST must be what that extraction wrote (mr::extracted_check), and each
# .meas must say it holds the figures of these bytes ('netlist PATH SHA256'): else bad input.
#
# The block's section "independent cross-check" of blocks/BLOCK/block.tcl (array xcheck and
# proc xcheck_error) names the bench (xcheck(template), an xschem schematic netlisted as a
# top-level bench, the cell as its xschem subckt; its CACE{...} placeholders: corner
# temperature vdd seed samples ix1_start ix1_stop ix1_step datafile PDK_ROOT PDK and those of
# xcheck(fixed)), the swept grids (in units of xcheck(scale)), the conditions, the Monte Carlo
# seeds and samples per form, the roles of the block's figures (xcheck(figures): worst mc3s
# mean sigma ratio samples distinct -> figure name), and for each figure the comparison path
# and its tolerance with the reason. The bench writes, with wrdata, SAMPLES sweeps of 'SWEPT
# MEASURED' rows; xcheck_error SWEPT MEASURED gives the error of one point. Three paths:
#   sweep   one .dc sweep over a dense linear grid per condition; the role 'worst' (the
#           largest |error| over the grid, sign kept) at the same corner/temperature/supply
#   paired  the Monte Carlo with the SAME seeds and sample count as the main bench's run
#           xcheck(paired) (the same mismatch draws), through the .dc bench: per grid point
#           mean, sigma and |mean| + 3 sigma, the worst point's (roles mc3s mean sigma ratio
#           samples distinct) must agree to a numerical tolerance
#   stat    the Monte Carlo with seeds of its own (xcheck(stat,FORM)): the figures must agree
#           within k standard errors of the two estimates (main's N, the check's N, the
#           check's sigma)
# Tolerance of sweep/paired rows: |main - check| <= abs + rel * |check|.
#
# Writes DIR/xcheck.txt (the table: figure, condition, path, main, check, difference,
# tolerance, verdict; then each tolerance's reason) and DIR/xcheck.meas (machine-readable:
# 'check PATH FIG COND VALUE' for every recomputed figure, 'cmp FIG COND PATH MAIN CHECK DIFF
# TOL VERDICT' for every comparison, 'result pass|miss|notjudged'). -reuse DIR2 takes the
# recomputed figures from DIR2/xcheck.meas (same block, kit and form) instead of running the
# bench: the comparison alone (the tests' planted errors).
#
# Exit: 0 every figure agrees; 1 one disagrees; 2 bad input (usage, block file, a malformed
# .meas line: file and line named); 3 nokit; 4 not judged (a .meas missing, unreadable or
# empty, a figure it must check absent at its condition, a bench run that failed or wrote
# incomplete data, a -reuse file that does not hold what is needed).

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] kit.tcl]

proc usage {} {
    mr::die 2 "usage: tclsh flow/crosscheck.tcl BLOCK -out DIR ?-form short|long? ?-reuse DIR? ?-stage pre|pex|rcx -dut NETLIST? MEAS..."
}

# ---- arguments ----------------------------------------------------------------
if {[llength $argv] < 1} usage
set blk [lindex $argv 0]
array set opt {-out "" -form short -reuse "" -stage pre -dut ""}
set measfiles {}
for {set i 1} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[info exists opt($a)]} {
        incr i
        if {$i >= [llength $argv] || [lindex $argv $i] eq ""} usage
        set opt($a) [lindex $argv $i]
    } elseif {[string index $a 0] eq "-"} {
        usage
    } else {
        lappend measfiles $a
    }
}
if {$opt(-out) eq ""} usage
if {$opt(-form) ni {short long}} { mr::die 2 "error: -form must be short or long, not '$opt(-form)'" }
if {[llength $measfiles] == 0} { mr::die 2 "error: no .meas file given (the main bench's figures to check)" }
set outdir [file normalize $opt(-out)]
mr::check_path $outdir "output folder"
set form $opt(-form)
set stage $opt(-stage)
if {$stage ni {pre pex rcx}} { mr::die 2 "error: -stage must be pre, pex or rcx, not '$stage'" }
if {($stage eq "pre") != ($opt(-dut) eq "")} { mr::die 2 "error: -dut NETLIST goes with -stage pex or rcx (and only there)" }
set dut ""
set dutsha ""
if {$opt(-dut) ne ""} {
    set dut [file normalize $opt(-dut)]
    mr::check_path $dut "-dut netlist"
    # only the netlist the extraction of this stage wrote, as it wrote it; else nothing runs
    set why [mr::extracted_check $stage $dut]
    if {$why ne ""} { mr::die 2 "error: -dut $opt(-dut) refused for -stage $stage: $why; nothing was run" }
    set dutsha [mr::sha256_file $dut]
}
# the files of a stage: xcheck.* pre-layout, xcheck-STAGE.* after
set sfx [expr {$stage eq "pre" ? "" : "-$stage"}]

# ---- the block's cross-check configuration ------------------------------------------
set config [mr::load_block $blk]
proc cfgerr {pattern msg} {
    global config
    mr::die 2 "error: $config:[mr::line_of $config $pattern]: $msg"
}
set numre {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
proc isnum {x} { global numre; return [regexp $numre $x] }

if {![array exists xcheck]} {
    mr::die 2 "error: $config: no cross-check configuration (array xcheck: section '# ---- independent cross-check (flow/crosscheck.tcl)')"
}
foreach key [list template fixed scale grid conditions,$form mc figures tol] {
    if {![info exists xcheck($key)]} { cfgerr "*xcheck(*" "xcheck($key) is not set" }
}
set template [file join $block(dir) $xcheck(template)]
if {![file exists $template]} { cfgerr "*xcheck(template)*" "cross-check bench $template not found" }
foreach {k v} $xcheck(fixed) {
    if {![isnum $v]} { cfgerr "*xcheck(fixed)*" "xcheck(fixed): $k '$v' is not a number" }
}
# the grids are in units of xcheck(scale) (the swept value / scale is the reported grid point)
set scale $xcheck(scale)
if {![isnum $scale] || $scale <= 0} { cfgerr "*xcheck(scale)*" "xcheck(scale) '$scale' is not a number > 0" }
# the roles of the block's figures: which figure name each recomputed quantity is
set roles {worst worst_cmp mc3s mean sigma ratio samples distinct}
if {[catch {dict size $xcheck(figures)}]} { cfgerr "*xcheck(figures)*" "xcheck(figures) is not a list of ROLE FIGURE" }
dict for {r f} $xcheck(figures) {
    if {$r ni $roles} { cfgerr "*xcheck(figures)*" "xcheck(figures): unknown role '$r' (roles: [join $roles {, }])" }
    if {$f ni $block(figures)} { cfgerr "*xcheck(figures)*" "xcheck(figures): '$f' is not a figure of the block (block(figures))" }
}
proc fig_of {role} {
    global xcheck
    if {![dict exists $xcheck(figures) $role]} { cfgerr "*xcheck(figures)*" "xcheck(figures) has no role '$role'" }
    return [dict get $xcheck(figures) $role]
}
proc role_of {fig} {
    global xcheck
    dict for {r f} $xcheck(figures) { if {$f eq $fig} { return $r } }
    return ""
}
# the error of one point, in the block's section: xcheck_error SWEPT MEASURED -> error
if {[info procs ::xcheck_error] eq ""} { cfgerr "*xcheck(*" "no proc xcheck_error (the error of one point of the sweep: xcheck_error SWEPT MEASURED)" }

# a grid {START STOP STEP} in units of the scale: the swept values of the .dc sweep
proc grid_of {key} {
    global xcheck scale
    if {[llength $xcheck($key)] != 3} { cfgerr "*xcheck($key)*" "xcheck($key) must be {START STOP STEP} (in units of xcheck(scale))" }
    lassign $xcheck($key) a b s
    foreach x [list $a $b $s] { if {![isnum $x]} { cfgerr "*xcheck($key)*" "xcheck($key): '$x' is not a number" } }
    if {!($s > 0 && $b > $a)} { cfgerr "*xcheck($key)*" "xcheck($key): need START < STOP and STEP > 0" }
    set n [expr {round(($b - $a) / $s)}]
    if {abs($a + $n * $s - $b) > 1e-9 * $b} { cfgerr "*xcheck($key)*" "xcheck($key): STOP is not START + a whole number of STEPs (the end point must be on the grid)" }
    set pts {}
    for {set i 0} {$i <= $n} {incr i} { lappend pts [expr {($a + $i * $s) * $scale}] }
    return [dict create start [expr {$a * $scale}] stop [expr {$b * $scale}] step [expr {$s * $scale}] points $pts]
}
set G(sweep) [grid_of grid]
# the iz voltages each sweep role is taken at (xcheck(sweepviz): ROLE {VIZ ...}; default: the
# role 'worst' at the fixed viz): one sweep a condition and a voltage, the role's figure the
# worst over its voltages
if {[info exists xcheck(sweepviz)]} { set sweepviz $xcheck(sweepviz) } else { set sweepviz [list worst [dict get $xcheck(fixed) viz]] }
if {[catch {dict size $sweepviz}]} { cfgerr "*xcheck(sweepviz)*" "xcheck(sweepviz) is not a list of ROLE {VIZ ...}" }
dict for {r vs} $sweepviz {
    if {$r ni {worst worst_cmp}} { cfgerr "*xcheck(sweepviz)*" "xcheck(sweepviz): role '$r' is no sweep role (worst, worst_cmp)" }
    foreach x $vs { if {![isnum $x]} { cfgerr "*xcheck(sweepviz)*" "xcheck(sweepviz): '$x' is not a number" } }
}
set vizall [lsort -unique -real [concat {*}[dict values $sweepviz]]]

# conditions: {corner temperature vdd}
proc condkey {corner t v} { return "$corner/[format %g $t]/[format %g $v]" }
set sweepconds {}
# after layout: the conditions the post-layout benches run at
set cl $xcheck(conditions,$form)
if {$stage ne "pre"} {
    set cl [lmap c [concat [list $block(typical)] $block(extremes)] {list [dict get $c corner] [dict get $c temperature] [dict get $c vdd]}]
}
foreach c $cl {
    if {[llength $c] != 3 || ![isnum [lindex $c 1]] || ![isnum [lindex $c 2]]} {
        cfgerr "*xcheck(conditions,$form)*" "xcheck(conditions,$form): '$c' is not {corner temperature vdd}"
    }
    lappend sweepconds $c
}
# the typical condition and the extreme corners of the block must be among them
foreach c [concat [list $block(typical)] $block(extremes)] {
    if {[catch {condkey [dict get $c corner] [dict get $c temperature] [dict get $c vdd]} k]} {
        cfgerr "*block(typical)*" "block(typical) / block(extremes): '$c' is not {corner C temperature T vdd V}"
    }
    if {$k ni [lmap x $sweepconds {condkey {*}$x}]} {
        cfgerr "*xcheck(conditions,$form)*" "xcheck(conditions,$form) lacks $k (the typical condition and both extreme corners are cross-checked)"
    }
}
foreach k {corner temperature vdd} {
    if {![dict exists $xcheck(mc) $k]} { cfgerr "*xcheck(mc)*" "xcheck(mc) has no '$k'" }
}
set mccond [list [dict get $xcheck(mc) corner] [dict get $xcheck(mc) temperature] [dict get $xcheck(mc) vdd]]
set mckey [condkey {*}$mccond]

# tolerances: {FIG PATH PARAMS REASON}
set tols {}
set paths {}
foreach t $xcheck(tol) {
    # after layout the sweep alone (no post-layout Monte Carlo)
    if {$stage ne "pre" && [lindex $t 1] ne "sweep"} continue
    if {[llength $t] != 4} { cfgerr "*[lindex $t 0]*" "xcheck(tol): '$t' is not {FIGURE PATH PARAMS REASON}" }
    lassign $t fig path par why
    if {$fig ni $block(figures)} { cfgerr "*$fig*" "xcheck(tol): '$fig' is not a figure of the block (block(figures))" }
    set role [role_of $fig]
    switch -- $path {
        sweep {
            set need {abs rel}
            if {$role ni {worst worst_cmp}} { cfgerr "*$fig*$path*" "xcheck(tol): the sweep recomputes the roles 'worst' and 'worst_cmp' only, not '$fig'" }
        }
        paired {
            set need {abs rel}
            if {$role ni {mc3s mean sigma ratio distinct}} { cfgerr "*$fig*$path*" "xcheck(tol): the Monte Carlo recomputes the roles mc3s mean sigma ratio distinct, not '$fig'" }
        }
        stat {
            set need {k}
            if {$role ni {mc3s mean sigma}} {
                cfgerr "*$fig*stat*" "xcheck(tol): no standard error is known for '$fig' (stat: the roles mc3s, mean, sigma)"
            }
        }
        default { cfgerr "*$fig*$path*" "xcheck(tol): unknown path '$path' (sweep, paired, stat)" }
    }
    if {[llength $par] % 2} { cfgerr "*$fig*$path*" "xcheck(tol): '$par' is not a list of NAME VALUE" }
    foreach k $need {
        if {![dict exists $par $k] || ![isnum [dict get $par $k]] || [dict get $par $k] < 0} {
            cfgerr "*$fig*$path*" "xcheck(tol) $fig $path: '$k' must be a number >= 0"
        }
    }
    if {[string trim $why] eq ""} { cfgerr "*$fig*$path*" "xcheck(tol) $fig $path: no reason given" }
    lappend tols $t
    if {$path ni $paths} { lappend paths $path }
}
if {"paired" in $paths} {
    if {![info exists xcheck(paired)] || ![info exists runs($xcheck(paired))]} {
        cfgerr "*xcheck(paired)*" "xcheck(paired) must name the main bench's Monte Carlo run (a key of runs())"
    }
    set PR $runs($xcheck(paired))
    set pv {}
    if {[info exists bench([dict get $PR bench],fixed)]} { set pv [dict merge $pv $bench([dict get $PR bench],fixed)] }
    if {[dict exists $PR $form]} { set pv [dict merge $pv [dict get $PR $form]] }
    if {![dict exists $pv chunks] || ![dict exists $pv mc_runs]} {
        cfgerr "*runs($xcheck(paired))*" "run '$xcheck(paired)' has no chunks/mc_runs for form $form (the seeds the paired check must reuse)"
    }
    set paired(seeds) [dict get $pv chunks]
    set paired(samples) [dict get $pv mc_runs]
    set G(paired) $G(sweep)
}
if {"stat" in $paths} {
    if {![info exists xcheck(stat,$form)]} { cfgerr "*xcheck(stat*" "xcheck(stat,$form) is not set" }
    foreach k {seeds samples} {
        if {![dict exists $xcheck(stat,$form) $k]} { cfgerr "*xcheck(stat,$form)*" "xcheck(stat,$form) has no '$k'" }
    }
    set stat(seeds) [dict get $xcheck(stat,$form) seeds]
    set stat(samples) [dict get $xcheck(stat,$form) samples]
    if {"paired" in $paths} {
        foreach s $stat(seeds) {
            if {$s in $paired(seeds)} { cfgerr "*xcheck(stat,$form)*" "xcheck(stat,$form): seed $s is also the main bench's: stat needs draws of its own" }
        }
    }
    if {![info exists xcheck(mcgrid)]} { cfgerr "*xcheck(*" "xcheck(mcgrid) is not set" }
    set G(stat) [grid_of mcgrid]
}

# ---- the kit ---------------------------------------------------------------------
set kitname [kit::select $block(kit)]
kit::require $kitname
set libfile [kit::path spicelib]
set spiceinit [kit::path spiceinit]
set sections {}
foreach l [split [mr::slurp $libfile] \n] { if {[regexp {^\.lib\s+(\S+)\s*$} $l -> s]} { lappend sections $s } }
foreach c [concat $sweepconds [list $mccond]] {
    if {[lindex $c 0] ni $sections} { cfgerr "*[lindex $c 0]*" "unknown corner '[lindex $c 0]' (kit $kitname has: [join $sections { }])" }
}

# what the recomputed figures depend on: a -reuse file must have been made with the same
set setup [list [file tail $template] $xcheck(fixed) $scale $xcheck(grid) $sweepconds $mccond [info body ::xcheck_error] $sweepviz $stage $dut $dutsha]
if {"paired" in $paths} { lappend setup paired $paired(seeds) $paired(samples) }
if {"stat" in $paths} { lappend setup stat $stat(seeds) $stat(samples) $xcheck(mcgrid) }
set setup [string map {\n " "} $setup]

# ---- outputs: delete first what this step writes ---------------------------------------
set txt [file join $outdir xcheck$sfx.txt]
set mout [file join $outdir xcheck$sfx.meas]
set reuse_text ""
if {$opt(-reuse) ne ""} {
    # read before deleting: -reuse may name -out itself
    set rf [file join [file normalize $opt(-reuse)] xcheck$sfx.meas]
    if {[catch {mr::slurp $rf} reuse_text]} { set reuse_text "" ; set reuse_err "cannot read $rf" }
}
file mkdir $outdir
file delete -force $txt $mout

# notjudged MSG -- write the verdict files and exit 4
proc notjudged {msg} {
    global txt mout block form dut dutsha
    set nl [expr {$dut eq "" ? "" : "netlist $dut $dutsha\n"}]
    mr::spit $txt "cross-check of $block(name) ($form form): NOT JUDGED\n$nl$msg\n"
    mr::spit $mout "block $block(name)\nform $form\n${nl}result notjudged\n"
    mr::die 4 "not judged: $msg"
}

# ---- the main bench's figures ----------------------------------------------------------
# main(FIG,CONDKEY) = value; a figure given twice with two values is bad input
array set main {}
array set mainfrom {}
set engines {}
foreach mf $measfiles {
    set mf [file normalize $mf]
    if {![file exists $mf]} { notjudged "$mf: no such .meas file" }
    if {[catch {mr::slurp $mf} text]} { notjudged "$mf: unreadable ($text)" }
    set ln 0; set nfig 0
    foreach l [split $text \n] {
        incr ln
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {[catch {llength $l} nw]} { mr::die 2 "error: $mf:$ln: unreadable line '$l'" }
        set w0 [lindex $l 0]
        switch -- $w0 {
            block { if {[lindex $l 1] ne $block(name)} { mr::die 2 "error: $mf:$ln: figures of block '[lindex $l 1]', not '$block(name)'" } }
            stage { if {[lindex $l 1] ne $stage} { mr::die 2 "error: $mf:$ln: stage '[lindex $l 1]': this cross-check recomputes the figures of stage $stage" } }
            engine { lappend engines [lindex $l 1] }
            netlist { set netof($mf) [list $ln {*}[lrange $l 1 2]] }
            fig {
                if {$nw != 4} { mr::die 2 "error: $mf:$ln: a figure line is 'fig NAME CONDITION VALUE', got '$l'" }
                lassign $l - name cond val
                if {![isnum $val]} { mr::die 2 "error: $mf:$ln: $name at $cond is '$val', not a number" }
                set parts [split $cond /]
                if {[llength $parts] != 3 || ![isnum [lindex $parts 1]] || ![isnum [lindex $parts 2]]} {
                    mr::die 2 "error: $mf:$ln: condition '$cond' is not corner/temperature/vdd"
                }
                set key "$name,[condkey {*}$parts]"
                if {[info exists main($key)] && $main($key) != $val} {
                    mr::die 2 "error: $mf:$ln: $name at $cond is $val, but $mainfrom($key) gave $main($key)"
                }
                set main($key) $val
                set mainfrom($key) "$mf:$ln"
                incr nfig
            }
            default {}
        }
    }
    if {$nfig == 0} { notjudged "$mf: empty (no 'fig' line)" }
    # after layout: the figures must be of the netlist this cross-check runs, by its bytes
    if {$dut ne ""} {
        if {![info exists netof($mf)]} { mr::die 2 "error: $mf: no 'netlist PATH SHA256' line: the post-layout figures of which netlist?" }
        lassign $netof($mf) ln npath nsha
        if {$nsha ne $dutsha} { mr::die 2 "error: $mf:$ln: figures of the netlist $npath (sha256 $nsha), but this cross-check runs $dut (sha256 $dutsha)" }
    }
}

# the rows to judge: {FIG CONDKEY PATH PARAMS REASON}
set rows {}
foreach t $tols {
    lassign $t fig path par why
    if {$path eq "sweep"} {
        foreach c $sweepconds { lappend rows [list $fig [condkey {*}$c] $path $par $why] }
    } else {
        lappend rows [list $fig $mckey $path $par $why]
    }
}
set missing {}
foreach r $rows {
    lassign $r fig ck
    if {![info exists main($fig,$ck)]} { lappend missing "$fig at $ck" }
}
# the stat tolerance rests on the main's sample count; paired needs it to equal its own
if {"stat" in $paths || "paired" in $paths} {
    set NF [fig_of samples]
    fig_of sigma
    if {![info exists main($NF,$mckey)]} { lappend missing "$NF at $mckey (the main's sample count)" }
}
if {[llength $missing]} {
    notjudged "figures absent from [join $measfiles {, }]:\n  [join [lsort -unique $missing] "\n  "]"
}
if {"paired" in $paths} {
    set nexp [expr {[llength $paired(seeds)] * $paired(samples)}]
    if {$main($NF,$mckey) != $nexp} {
        notjudged "the main's Monte Carlo has $main($NF,$mckey) samples ($mainfrom($NF,$mckey)); run '$xcheck(paired)' -form $form draws $nexp (seeds $paired(seeds) x $paired(samples)): give the .meas of the same form, or the paired draws cannot be matched"
    }
    # both engines draw with setseed = the chunk number: the fallback's processes, and CACE's runs
    # (its datasheet enumerates the chunks as 'seed', which flow/cace_sheet.tcl -check holds)
    foreach e $engines {
        if {$e ni {fallback cace}} { notjudged "the main's figures come from engine '$e': the paired check repeats the draws of flow/bench.tcl or CACE (setseed = chunk number) only" }
    }
}

# ---- recompute: run the bench, or take an earlier run's recomputed figures ------------------
array set check {}
set runinfo ""
if {$opt(-reuse) ne ""} {
    if {$reuse_text eq ""} { notjudged "-reuse: [expr {[info exists reuse_err] ? $reuse_err : "$rf is empty"}]" }
    set hdr [dict create]
    foreach l [split $reuse_text \n] {
        if {[catch {llength $l}]} continue
        switch -- [lindex $l 0] {
            block - form - kit { dict set hdr [lindex $l 0] [lindex $l 1] }
            setup { dict set hdr setup [string range $l 6 end] }
            check {
                if {[llength $l] == 5 && [isnum [lindex $l 4]]} { set check([lindex $l 1],[lindex $l 2],[lindex $l 3]) [lindex $l 4] }
            }
        }
    }
    foreach {k want} [list block $block(name) form $form kit $kitname setup $setup] {
        if {![dict exists $hdr $k] || [dict get $hdr $k] ne $want} {
            notjudged "-reuse $rf: $k is '[expr {[dict exists $hdr $k] ? [dict get $hdr $k] : {}}]', not '$want'"
        }
    }
    set runinfo "recomputed figures reused from $rf"
} else {
    set rdir [file join $outdir xcheck-run$sfx]
    file delete -force $rdir
    file mkdir [file join $rdir bench]
    # a netlist that cannot be written is a bench that did not run: not judged (mr::die of
    # mr::xschem_netlist turned into an error for this one call)
    rename mr::die mr::die_saved
    proc mr::die {code msg} { return -code error $msg }
    set nrc [catch {mr::xschem_netlist $template [file join $rdir bench] sim} net]
    rename mr::die {}
    rename mr::die_saved mr::die
    if {$nrc} { notjudged "the cross-check bench did not netlist: $net" }
    set deck [mr::slurp $net]
    if {![regexp -nocase "\n\\.subckt\\s+$block(cell)\\s" $deck]} {
        notjudged "$net: the cell's subckt $block(cell) is not in the bench netlist"
    }
    if {$dut ne ""} {
        # after layout: the extracted netlist in place of the schematic's subckt
        if {![file exists $dut] || [catch {mr::slurp $dut} dtext] || ![regexp -nocase "(^|\n)\\.subckt\\s+$block(cell)\\s" $dtext]} {
            notjudged "$dut: no extracted netlist with a .subckt $block(cell)"
        }
        if {![regsub -nocase "\n\\.subckt $block(cell) .*?\n\\.ends\[^\n\]*\n" $deck "\n.include $dut\n" deck]} {
            notjudged "$net: the schematic's subckt $block(cell) could not be replaced by $dut"
        }
    }
    # one process per sweep condition, per paired seed, per stat seed
    set jobs {}
    set cmds {}
    set n 0
    proc job {path corner temp vdd seed samples {viz ""}} {
        global rdir deck G xcheck env kitname n jobs cmds template config
        incr n
        set pdir [file join $rdir p$n]
        file mkdir $pdir
        file copy $::spiceinit [file join $pdir .spiceinit]
        set g $G($path)
        set v [dict merge $xcheck(fixed) [dict create corner $corner temperature $temp vdd $vdd seed $seed \
            samples $samples ix1_start [dict get $g start] ix1_stop [dict get $g stop] \
            ix1_step [dict get $g step] datafile xcheck.data PDK_ROOT $env(PDK_ROOT) PDK $kitname]]
        if {$viz ne ""} { dict set v viz $viz }
        set d $deck
        dict for {k val} $v { set d [string map [list "CACE\{$k\}" $val] $d] }
        if {[regexp {CACE\{([^\}]*)\}} $d -> miss]} { mr::die 2 "error: $template: placeholder CACE{$miss} has no value (xcheck in $config)" }
        mr::spit [file join $pdir xcheck.spice] $d
        lappend jobs [list $path [condkey $corner $temp $vdd] $seed $samples [file join $pdir xcheck.data] [file join $pdir xcheck.log] $viz]
        lappend cmds [list env -C $pdir ngspice -b -o [file join $pdir xcheck.log] [file join $pdir xcheck.spice]]
    }
    if {"sweep" in $paths} { foreach c $sweepconds { foreach vz $vizall { job sweep {*}$c 1 1 $vz } } }
    if {"paired" in $paths} { foreach s $paired(seeds) { job paired {*}$mccond $s $paired(samples) } }
    if {"stat" in $paths} { foreach s $stat(seeds) { job stat {*}$mccond $s $stat(samples) } }
    set t0 [clock milliseconds]
    set rcs [mr::pool $cmds]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    # (the report holds no time and no job count: the datasheet quotes it, byte for byte the same)
    set runinfo "[llength $cmds] ngspice processes"
    puts "crosscheck $block(name) ($form): $runinfo, [mr::jobs] at a time, $dt s"

    # read the data: exactly SAMPLES sweeps of the grid, each row 'Ix1 Iout', Ix1 on the grid
    array set errs {}
    foreach j $jobs rc $rcs {
        lassign $j path ck seed samples data log viz
        set pts [dict get $G($path) points]
        set np [llength $pts]
        if {![file exists $data]} { notjudged "run $path $ck seed $seed wrote no data (exit $rc); see $log" }
        if {[catch {mr::slurp $data} text]} { notjudged "$data: unreadable" }
        set ln 0; set k 0
        foreach l [split [string trim $text] \n] {
            incr ln
            if {[catch {llength $l} nt] || $nt != 2 || ![isnum [lindex $l 0]] || ![isnum [lindex $l 1]]} {
                notjudged "$data:$ln: not two numbers (Ix1 Iout): '$l'; see $log"
            }
            lassign $l ix1 iout
            set p [expr {$k % $np}]
            set want [lindex $pts $p]
            if {abs($ix1 - $want) > 1e-6 * $want} { notjudged "$data:$ln: Ix1 = $ix1, expected $want (grid point $p); see $log" }
            if {[catch {xcheck_error $want $iout} e] || ![isnum $e]} {
                notjudged "$data:$ln: xcheck_error $want $iout gives '$e', not a number"
            }
            lappend errs($path[expr {$viz ne "" ? "@$viz" : ""}],$ck,$p) $e
            incr k
        }
        if {$k != $samples * $np} { notjudged "$data: $k rows, expected $samples sweeps x $np points = [expr {$samples * $np}]; see $log" }
    }
    # sweep: the worst signed error over the grid (and over the role's iz voltages)
    if {"sweep" in $paths} {
        foreach c $sweepconds {
            set ck [condkey {*}$c]
            dict for {role vs} $sweepviz {
                if {![dict exists $xcheck(figures) $role]} continue
                set worst 0.0
                foreach vz $vs {
                    for {set p 0} {$p < [llength [dict get $G(sweep) points]]} {incr p} {
                        set e [lindex $errs(sweep@$vz,$ck,$p) 0]
                        if {abs($e) > abs($worst)} { set worst $e }
                    }
                }
                set check(sweep,[fig_of $role],$ck) $worst
            }
        }
    }
    # Monte Carlo: per grid point mean, sigma (n-1), |mean| + 3 sigma; the worst point (written
    # here on purpose, not taken from the block's measure proc: a check shares no code with
    # what it checks)
    foreach path {paired stat} {
        if {$path ni $paths} continue
        set best {}
        for {set p 0} {$p < [llength [dict get $G($path) points]]} {incr p} {
            set xs $errs($path,$mckey,$p)
            set nn [llength $xs]
            set m [expr {[tcl::mathop::+ {*}$xs] / double($nn)}]
            set v 0.0
            foreach x $xs { set v [expr {$v + ($x - $m) ** 2}] }
            set s [expr {$nn > 1 ? sqrt($v / ($nn - 1)) : 0.0}]
            set w [expr {abs($m) + 3.0 * $s}]
            if {$best eq "" || $w > [lindex $best 0]} {
                set best [list $w $m $s $nn [llength [lsort -unique $xs]] [expr {[lindex [dict get $G($path) points] $p] / $scale}]]
            }
        }
        lassign $best w m s nn nd ratio
        foreach {role val} [list mc3s $w mean $m sigma $s samples $nn distinct $nd ratio $ratio] {
            if {[dict exists $xcheck(figures) $role]} { set check($path,[fig_of $role],$mckey) $val }
        }
    }
}

# ---- compare ---------------------------------------------------------------------
# squared standard error of a stat figure (by its role) from sigma s and N samples (normal
# samples: the mean s^2/N, the sample sigma s^2/(2(N-1)), |mean| + 3 sigma both, independent)
proc se2 {fig s n} {
    switch -- [role_of $fig] {
        mc3s  { return [expr {$s * $s * (1.0 / $n + 9.0 / (2.0 * ($n - 1)))}] }
        mean  { return [expr {$s * $s / $n}] }
        sigma { return [expr {$s * $s / (2.0 * ($n - 1))}] }
    }
}
set table {}
set nmiss 0
set lacking {}
foreach r $rows {
    lassign $r fig ck path par why
    if {![info exists check($path,$fig,$ck)]} { lappend lacking "$path $fig $ck"; continue }
    set mv $main($fig,$ck)
    set cv $check($path,$fig,$ck)
    set diff [expr {$mv - $cv}]
    if {$path eq "stat"} {
        foreach need [list [fig_of sigma] [fig_of samples]] {
            if {![info exists check(stat,$need,$ck)]} { lappend lacking "stat $need $ck" }
        }
        if {[llength $lacking]} continue
        set s $check(stat,[fig_of sigma],$ck)
        set nc $check(stat,[fig_of samples],$ck)
        set nm $main([fig_of samples],$ck)
        if {$nm < 2 || $nc < 2} { lappend lacking "stat $fig $ck: fewer than 2 samples (main $nm, check $nc)"; continue }
        set tol [expr {[dict get $par k] * sqrt([se2 $fig $s $nm] + [se2 $fig $s $nc])}]
    } else {
        set tol [expr {[dict get $par abs] + [dict get $par rel] * abs($cv)}]
    }
    set ok [expr {abs($diff) <= $tol}]
    if {!$ok} { incr nmiss }
    lappend table [list $fig $ck $path $mv $cv $diff $tol [expr {$ok ? "agree" : "DISAGREE"}] $why]
}
# (the paired draws are the main's own: its sample count was required to be theirs above)
if {[llength $lacking]} { notjudged "recomputed figures missing ($runinfo):\n  [join $lacking "\n  "]" }

# ---- write ---------------------------------------------------------------------------
set result [expr {$nmiss ? "miss" : "pass"}]
set o "cross-check of $block(name) ($form form, kit $kitname[expr {$stage eq "pre" ? "" : ", stage $stage: the extracted netlist [file tail $dut]"}]): bench [file tail $template], $runinfo\n"
append o "main figures: [join $measfiles {, }]\n"
if {$dut ne ""} { append o "netlist: $dut sha256 $dutsha\n" }
append o "verdict: [expr {$nmiss ? "$nmiss of [llength $table] DISAGREE" : "all [llength $table] agree"}]\n\n"
set fmt "%-16s %-14s %-6s %14s %14s %12s %10s  %s\n"
append o [format $fmt figure condition path main check difference tolerance verdict]
foreach t $table {
    lassign $t fig ck path mv cv diff tol verdict
    append o [format $fmt $fig $ck $path [format %.6g $mv] [format %.6g $cv] [format %.3g $diff] [format %.3g $tol] $verdict]
}
append o "\ntolerances (sweep, paired: |main - check| <= abs + rel * |check|; stat: k standard errors of the two estimates):\n"
foreach t $tols {
    lassign $t fig path par why
    append o "  $fig $path $par: $why\n"
}
if {"paired" in $paths} { append o "  paired seeds: $paired(seeds) x $paired(samples) (run '$xcheck(paired)', form $form)\n" }
if {"stat" in $paths} { append o "  stat seeds: $stat(seeds) x $stat(samples), grid $xcheck(mcgrid) x Ix2\n" }
mr::spit $txt $o

set m "# cross-check of $block(name): check PATH FIG COND VALUE (recomputed); cmp FIG COND PATH MAIN CHECK DIFF TOL VERDICT\n"
append m "block $block(name)\nform $form\nkit $kitname\n[expr {$dut eq "" ? "" : "netlist $dut $dutsha\n"}]setup $setup\n"
foreach k [lsort [array names check]] {
    lassign [split $k ,] path fig ck
    append m "check $path $fig $ck $check($k)\n"
}
foreach t $table {
    lassign $t fig ck path mv cv diff tol verdict
    append m "cmp $fig $ck $path $mv $cv $diff $tol [expr {$verdict eq "agree" ? "agree" : "disagree"}]\n"
}
append m "result $result\n"
mr::spit $mout $m
puts -nonewline $o
puts "wrote $txt"
exit [expr {$nmiss ? 1 : 0}]
