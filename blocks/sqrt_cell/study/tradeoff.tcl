#!/usr/bin/env tclsh
# tradeoff.tcl -- the square-root cell's sizing trade-off (issue 16): mismatch against the
# bandwidth of the input ix1, for the drawn cell and for the same cell with every core and
# replica unit (nfet_g5v0d10v5 W = 2.5, L = 20) replaced by two such units in series (a unit
# of L = 40 um: the models stop at L = 20.2 um, so a series stack is the only longer device).
#
#   tclsh blocks/sqrt_cell/study/tradeoff.tcl ?-out DIR? ?-check FILE? ?-from TABLE? ?-plant DEG,RATIO? ?-reuse 1?
#
# For each variant, from the schematic's own netlist (xschem, the flow's netlister):
#   mc    |mean| + 3 sigma of the Iz error at the worst grid point of the cell's range
#         (Ix1 = 0.39 uA; Ix2 = 1.48, 2.0, 2.69 uA; V(iz) = 1.5 V), tt_mm 27 C 3.3 V, the bias
#         (Ix1+Ix2)/4 fed as the bench feeds it; seeds 1..8 x 25 samples (the long form's draws),
#         distinct samples counted (a repeated sample is not judged)
#   f3db  the small-signal -3 dB frequency of Iz for a current into ix1 at Ix1 = 0.39 and 2 uA
#         (Ix2 = 2 uA), tt 27 C 3.3 V, and its phase at 200 kHz (the plan's top frequency)
#   tran  the same two figures again by another construction: a transient with a sine of 1 % of
#         Ix1 into ix1 (the .ac's small-signal model not used), the output's fundamental
#         projected in Tcl over the last 5 of 12 periods (linearized, 400 points a period):
#         its phase at 200 kHz, and its gain at the .ac's f3dB against its gain at 10 kHz, which
#         must be 1/sqrt(2). Agreement: phase within 0.5 deg (a sign swap is 2x the phase, 8 deg
#         and more), gain ratio 0.7071 within 0.01 (a factor 2 in f3dB puts it at 0.45 or 0.89).
#         Outside either: exit 1, the table says DISAGREE.
# Writes DIR/tradeoff.txt (the table blocks/sqrt_cell/NOTES.md and the table's sqrt.err_mc
# revision quote); -check FILE compares it with FILE byte for byte (exit 1 on a difference);
# -from TABLE compares TABLE instead of running (the tests' planted differences); -plant DEG,RATIO
# adds DEG to every transient phase and RATIO to every transient gain ratio (the tests hold the
# agreement just past and just inside its tolerances); -reuse 1 takes the simulations already in
# -out DIR instead of running them (missing or short data: not judged).
# Exit codes as every step: 0, 1 a difference, 2 bad input, 3 nokit, 4 not judged.

source [file join [file dirname [file normalize [info script]]] .. .. .. flow common.tcl]
source [file join $mr::root flow kit.tcl]

array set opt [list -out [file join $mr::root build study] -check "" -from "" -plant 0,0 -reuse 0]
foreach {k v} $argv {
    if {![info exists opt($k)] || $v eq ""} { mr::die 2 "usage: tclsh blocks/sqrt_cell/study/tradeoff.tcl ?-out DIR? ?-check FILE? ?-from TABLE?" }
    set opt($k) $v
}
if {[llength [split $opt(-plant) ,]] != 2 || ![string is double -strict [lindex [split $opt(-plant) ,] 0]] || ![string is double -strict [lindex [split $opt(-plant) ,] 1]]} {
    mr::die 2 "error: -plant $opt(-plant): not DEG,RATIO (two numbers)"
}
lassign [split $opt(-plant) ,] plant_deg plant_ratio
if {$opt(-reuse) ni {0 1}} { mr::die 2 "error: -reuse $opt(-reuse): 0 or 1" }
foreach k {-check -from} {
    if {$opt($k) ne "" && ![file isfile $opt($k)]} { mr::die 2 "error: $k $opt($k): no such file" }
}
if {$opt(-from) ne ""} {
    if {$opt(-check) eq ""} { mr::die 2 "error: -from goes with -check" }
    if {[mr::slurp $opt(-from)] ne [mr::slurp $opt(-check)]} { puts "tradeoff: $opt(-from) differs from $opt(-check)"; exit 1 }
    puts "tradeoff: agrees with $opt(-check)"
    exit 0
}
set out [file normalize $opt(-out)]
mr::check_path $out "output folder"
kit::require sky130A
set lib [kit::path spicelib]
set spiceinit [kit::path spiceinit]
if {!$opt(-reuse)} { file delete -force $out }
file mkdir $out

# ---- the two variants of the cell's netlist ----------------------------------------
set net [mr::xschem_netlist [file join $mr::root blocks sqrt_cell xschem sqrt_cell.sch] [file join $out net] dut]
set drawn [mr::slurp $net]
# stack: each unit line of the loop and the replicas (L=20 W=2.5) becomes two in series
# (continuation lines '+ ...' joined first)
set drawn [string map [list "\n+" " "] $drawn]
set stack ""
set nstack 0
foreach l [split $drawn \n] {
    if {[regexp {^(XM(A|X|Y|Z|X2|Z2))\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $l -> name - d g s b rest]} {
        append stack "${name}a $d $g ${name}_mid $b $rest\n${name}b ${name}_mid $g $s $b $rest\n"
        incr nstack
    } else {
        append stack "$l\n"
    }
}
if {$nstack != 6} { mr::die 4 "not judged: expected the 6 unit devices MA MX MY MZ MX2 MZ2 in $net, found $nstack" }
mr::spit [file join $out drawn.spice] $drawn
mr::spit [file join $out stack.spice] $stack

# ---- decks ---------------------------------------------------------------------------
set seeds {1 2 3 4 5 6 7 8}
set per 25
set ix2s {1.48e-6 2e-6 2.69e-6}
set cmds {}
set jobs {}
proc deck {name body} {
    global out spiceinit cmds jobs
    set d [file join $out $name]
    file mkdir $d
    file copy -force $spiceinit [file join $d .spiceinit]
    mr::spit [file join $d run.spice] $body
    lappend cmds [list env -C $d ngspice -b -o [file join $d run.log] [file join $d run.spice]]
    lappend jobs [file join $d out.data]
}
foreach v {drawn stack} {
    foreach s $seeds {
        deck mc_${v}_$s "* $v: Monte Carlo, seed $s
.include [file join $out $v.spice]
.lib $lib tt_mm
X1 ix1 ix2 iz vdd 0 sqrt_cell
VDD vdd 0 3.3
I1 vdd ix1 0.39u
I2 vdd ix2 2u
IB vdd iz 1u
VIZ iz 0 1.5
.control
set num_threads=1
setseed $s
repeat $per
  reset
  foreach i2 $ix2s
    alter I2 dc = \$i2
    let ab = (0.39e-6 + \$i2) / 4
    alter IB dc = ab
    op
    let err = 100 * (-i(VIZ) / (0.5 * sqrt(0.39e-6 * \$i2)) - 1)
    echo \"\$i2 \$&err\" >> out.data
    destroy all
  end
end
.endc
.end
"
    }
    deck ac_$v "* $v: small-signal bandwidth ix1 -> iz
.include [file join $out $v.spice]
.lib $lib tt
X1 ix1 ix2 iz vdd 0 sqrt_cell
VDD vdd 0 3.3
I1 vdd ix1 dc 0.39u ac 1
I2 vdd ix2 2u
IB vdd iz 1u
VIZ iz 0 1.5
.control
set num_threads=1
foreach i1 0.39e-6 2e-6
  alter I1 dc = \$i1
  let ab = (\$i1 + 2e-6) / 4
  alter IB dc = ab
  ac dec 100 1k 100meg
  let g = mag(i(VIZ))
  let g0 = g\[0\]
  meas ac f3 when g=0.7071*g0

  let ph200 = 180 / pi * cph(-i(VIZ))
  meas ac p200 find ph200 at=200e3
  echo \"\$i1 \$&f3 \$&p200\" >> out.data
  destroy all
end
.endc
.end
"
}
if {!$opt(-reuse)} { mr::pool $cmds }

# ---- the transient check of the bandwidth figures (needs the .ac's f3dB) ----------------
proc rows_early {file n what} {
    if {![file exists $file]} { mr::die 4 "not judged: $file missing ($what wrote no data)" }
    set rs [split [string trim [mr::slurp $file]] \n]
    if {[llength $rs] != $n} { mr::die 4 "not judged: $file: [llength $rs] rows, expected $n" }
    foreach r $rs { foreach x $r { if {![string is double -strict $x]} { mr::die 4 "not judged: $file: '$x' is not a number" } } }
    return $rs
}
set cmds {}
set tjobs {}
foreach v {drawn stack} {
    foreach r [rows_early [file join $out ac_$v out.data] 2 "ac $v"] {
        lassign $r i1 f3 p200
        foreach {tag f} [list lo 1e4 p200 2e5 f3 $f3] {
            set T [expr {1.0 / $f}]
            set name tran_${v}_[format %g $i1]_$tag
            deck $name "* $v: transient check at Ix1 = $i1, f = $f
.include [file join $out $v.spice]
.lib $lib tt
X1 ix1 ix2 iz vdd 0 sqrt_cell
VDD vdd 0 3.3
I1 vdd ix1 sin($i1 [expr {0.01 * $i1}] $f)
I2 vdd ix2 2u
IB vdd iz [expr {($i1 + 2e-6) / 4}]
VIZ iz 0 1.5
.control
set num_threads=1
set wr_singlescale
tran [expr {$T / 400}] [expr {12 * $T}] 0 [expr {$T / 400}]
linearize
let y = -i(VIZ)
wrdata out.data y
.endc
.end
"
            lappend tjobs [list $v $i1 $tag $f [file join $out $name out.data]]
        }
    }
}
if {!$opt(-reuse)} { mr::pool $cmds }
# the fundamental of one run: {gain phase_deg} against the input sine (amplitude 1 % of Ix1)
proc fundamental {file f i1} {
    if {![file exists $file]} { mr::die 4 "not judged: $file missing (a transient wrote no data)" }
    set T [expr {1.0 / $f}]
    set t0 [expr {7 * $T}]
    set ts {}; set ys {}
    foreach l [split [string trim [mr::slurp $file]] \n] {
        if {[llength $l] != 2 || ![string is double -strict [lindex $l 0]] || ![string is double -strict [lindex $l 1]]} { mr::die 4 "not judged: $file: '$l'" }
        if {[lindex $l 0] >= $t0 - 1e-3 * $T} { lappend ts [lindex $l 0]; lappend ys [lindex $l 1] }
    }
    if {[llength $ts] < 1000} { mr::die 4 "not judged: $file: [llength $ts] points in the last 5 periods" }
    # trapezoid over the uniform (linearized) grid, DC removed by the projection itself
    set n [llength $ts]
    set m [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set a 0.0; set b 0.0
    set w [expr {2 * acos(-1) * $f}]
    for {set k 0} {$k < $n - 1} {incr k} {
        set tk [lindex $ts $k]; set tn [lindex $ts [expr {$k + 1}]]
        set yk [expr {[lindex $ys $k] - $m}]; set yn [expr {[lindex $ys [expr {$k + 1}]] - $m}]
        set dt [expr {$tn - $tk}]
        set a [expr {$a + 0.5 * $dt * ($yk * sin($w * $tk) + $yn * sin($w * $tn))}]
        set b [expr {$b + 0.5 * $dt * ($yk * cos($w * $tk) + $yn * cos($w * $tn))}]
    }
    set span [expr {[lindex $ts end] - [lindex $ts 0]}]
    set a [expr {2 * $a / $span}]; set b [expr {2 * $b / $span}]
    return [list [expr {hypot($a, $b) / (0.01 * $i1)}] [expr {atan2($b, $a) * 180 / acos(-1)}]]
}
array set tr {}
foreach j $tjobs {
    lassign $j v i1 tag f file
    set tr($v,[format %g $i1],$tag) [fundamental $file $f $i1]
}

# ---- read ----------------------------------------------------------------------------
proc rows {file n what} {
    if {![file exists $file]} { mr::die 4 "not judged: $file missing ($what wrote no data)" }
    set rs {}
    foreach l [split [string trim [mr::slurp $file]] \n] {
        if {[llength $l] < 2} { mr::die 4 "not judged: $file: '$l'" }
        foreach x $l { if {![string is double -strict $x]} { mr::die 4 "not judged: $file: '$x' is not a number" } }
        lappend rs $l
    }
    if {[llength $rs] != $n} { mr::die 4 "not judged: $file: [llength $rs] rows, expected $n" }
    return $rs
}
set table {}
set tcheck {}
foreach v {drawn stack} {
    array unset acc
    foreach s $seeds {
        foreach r [rows [file join $out mc_${v}_$s out.data] [expr {$per * [llength $ix2s]}] "mc $v seed $s"] {
            lappend acc([lindex $r 0]) [lindex $r 1]
        }
    }
    set worst ""
    foreach i2 $ix2s {
        set xs $acc($i2)
        set n [llength $xs]
        if {[llength [lsort -unique $xs]] != $n} { mr::die 4 "not judged: $v at Ix2 = $i2: [llength [lsort -unique $xs]] distinct of $n samples" }
        set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
        set q 0.0
        foreach x $xs { set q [expr {$q + ($x - $m) ** 2}] }
        set sg [expr {sqrt($q / ($n - 1))}]
        set w [expr {abs($m) + 3 * $sg}]
        if {$worst eq "" || $w > [lindex $worst 0]} { set worst [list $w $m $sg $i2 $n] }
    }
    set ac [rows [file join $out ac_$v out.data] 2 "ac $v"]
    lappend table [list $v {*}$worst {*}[lrange [lindex $ac 0] 1 2] {*}[lrange [lindex $ac 1] 1 2]]
    foreach r $ac {
        lassign $r i1 f3 p200
        set k [format %g $i1]
        set tp [expr {[lindex $tr($v,$k,p200) 1] + $plant_deg}]
        set tg [expr {[lindex $tr($v,$k,f3) 0] / [lindex $tr($v,$k,lo) 0] + $plant_ratio}]
        set ok [expr {abs($tp - $p200) <= 0.5 && abs($tg - sqrt(0.5)) <= 0.01}]
        lappend tcheck [list $v $i1 $p200 $tp $f3 $tg $ok]
    }
}
set t "sqrt_cell sizing trade-off (blocks/sqrt_cell/study/tradeoff.tcl; sky130A, ngspice; netlist: the schematic's, W = 2.5 L = 20 units)\n"
append t "drawn: the cell as drawn (MA MX MY MZ 2 units, MX2 MZ2 1 unit); stack: every such unit two in series (L 40 um)\n"
append t "Monte Carlo: tt_mm 27 C 3.3 V, Ix1 = 0.39 uA, Ix2 = 1.48 / 2 / 2.69 uA, V(iz) = 1.5 V, seeds [join $seeds {, }] x $per samples (distinct counted)\n"
append t "bandwidth: tt 27 C 3.3 V, Ix2 = 2 uA, small-signal current into ix1, Iz's -3 dB frequency and phase at 200 kHz\n\n"
append t [format "%-6s %10s %9s %9s %9s %4s %12s %12s %12s %12s\n" variant "mc3s/%" mean/% sigma/% "Ix2/uA" n "f3dB/MHz" "ph200/deg" "f3dB/MHz" "ph200/deg"]
append t [format "%-6s %10s %9s %9s %9s %4s %25s %25s\n" "" "" "" "" "(worst)" "" "at Ix1 = 0.39 uA" "at Ix1 = 2 uA"]
foreach r $table {
    lassign $r v w m sg i2 n f1 p1 f2 p2
    append t [format "%-6s %10.2f %9.2f %9.2f %9.2f %4d %12.3f %12.1f %12.3f %12.1f\n" $v $w $m $sg [expr {$i2 * 1e6}] $n [expr {$f1 / 1e6}] $p1 [expr {$f2 / 1e6}] $p2]
}
append t "\nthe bandwidth again by a transient (a 1 % sine into ix1, the fundamental projected): phase at 200 kHz\n"
append t "within 0.5 deg of the .ac's, gain at the .ac's f3dB over gain at 10 kHz within 0.01 of 0.7071\n"
append t [format "%-6s %9s %14s %14s %10s %18s  %s\n" variant "Ix1/uA" "ac ph200/deg" "tran ph200/deg" "f3dB/MHz" "tran gain ratio" verdict]
set nbad 0
foreach r $tcheck {
    lassign $r v i1 p200 tp f3 tg ok
    if {!$ok} { incr nbad }
    append t [format "%-6s %9.2f %14.2f %14.2f %10.3f %18.4f  %s\n" $v [expr {$i1 * 1e6}] $p200 $tp [expr {$f3 / 1e6}] $tg [expr {$ok ? "agree" : "DISAGREE"}]]
}
set f [file join $out tradeoff.txt]
mr::spit $f $t
puts -nonewline $t
if {$nbad} { puts "tradeoff: the transient check DISAGREES with the .ac on $nbad of [llength $tcheck] points"; exit 1 }
if {$opt(-check) ne ""} {
    if {[mr::slurp $opt(-check)] ne $t} { puts "tradeoff: $f differs from $opt(-check)"; exit 1 }
    puts "tradeoff: agrees with $opt(-check)"
}
exit 0
