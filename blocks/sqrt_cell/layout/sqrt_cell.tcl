# sqrt_cell.tcl -- Magic layout script for the translinear square-root cell (sky130A).
#
#   MR_RUN=/abs/run/folder MR_FLOW=/abs/checkout/flow magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc blocks/sqrt_cell/layout/sqrt_cell.tcl
#
# Writes into $MR_RUN: sqrt_cell.mag (+ generated device cells), sqrt_cell.gds and
# sqrt_cell.anchors.tcl (fault anchors for CI).  Nothing is written into the source tree.
#
# Floorplan (all devices rotated so that the gate runs vertically, W horizontal):
#
#      +---------------- n-tap ring (nwell) ----------------+
#      |  vdd track                                         |
#      |  [ M5 ]   [ M6 ]          (PMOS W=20 L=10)          |
#      |  dz, dx tracks                                     |
#      +----------------------------------------------------+
#   +------------------------------ p-tap ring -----------------------------------+
#   | links | top channel: vss ix1 ix2 iz dz dx (metal2)                           |
#   | (m1)  | row 1:  D  A  X  Z2 Y  Z  D      MT                                  |
#   |       | middle channel: p q vss over a p-tap strip (merged with the ring)   |
#   |       | row 2:  D  Z  Y  X2 X  A  D  MR                                      |
#   |       | bottom channel: vss ix1 ix2 iz dz dx                                 |
#   +-----------------------------------------------------------------------------+
#
# A, X, Y, Z are common-centroid about the centre of the 2x7 array (column 3).
# Core units (A X Y Z X2 Z2 and the dummies D): nfet_g5v0d10v5 W=2.5 L=20, one cell; MT W=20
# L=10, MR W=3 L=10 (the schematic's sizes: devices not the schematic's fail the build).
# Coordinates in this script are Magic internal units (snap internal: 1 unit = 0.005 um).

# the shared helpers (R, RING, STRIP, mr_layout_start): flow/magic_lib.tcl, found by MR_FLOW
if {[catch {source [file join $::env(MR_FLOW) magic_lib.tcl]}]} { puts stderr "MR_FLOW (the flow folder holding magic_lib.tcl) is not set"; quit -noprompt }
set run [mr_layout_start]
set top sqrt_cell

# ---------------------------------------------------------------- helpers
# via1 (0.26 um) centred on x y
proc V1 {x y} { R via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}] }
# via stack metal2 -> metal1 -> li on a tap ring centred on x y
proc STACK {x y} {
    R metal1 [expr {$x-50}] [expr {$y-50}] [expr {$x+50}] [expr {$y+50}]
    R viali  [expr {$x-17}] [expr {$y-17}] [expr {$x+17}] [expr {$y+17}]
    V1 $x $y
}

# ---------------------------------------------------------------- devices
# Device cells from the kit generator: nf=1, no built-in guard ring, gate contact on one
# side (topc 1 botc 0), full metal on source/drain.
proc DEV {type w l} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__${type}_g5v0d10v5 \
                w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1]
}
# Geometry of such a cell in its own coordinates (internal units; measured from the
# generator, magic 8.3.629): gate x = +-100L; diffusion y = [-100W-off, 100W-off];
# S/D metal1 strips x = +-[100L+6, 100L+52]; gate metal1 strip y = [100W+g, 100W+g+46],
# with off/g = 31/1 (nfet) and 36/5 (pfet), the same at every W (checked at W = 2.5, 3, 5).
# Placed with orientation "90v" (x,y)->(X+y, Y+x): outer strip on top, inner strip at the
# bottom, gate strip on the right.  "90" (x,y)->(X+y, Y-x): outer strip at the bottom.
array set OFF {nfet 31 pfet 36}
array set GOF {nfet 1 pfet 5}

# u: the core unit (every core device and dummy is units of it); mt, mr: MT and MR; mp: M5, M6
set celln(u)  [DEV nfet 2.5 20]
set celln(mt) [DEV nfet 20 10]
set celln(mr) [DEV nfet 3 10]
set celln(mp) [DEV pfet 20 10]
array set dimW {u 2.5 mt 20 mr 3 mp 20}
array set dimL {u 20 mt 10 mr 10 mp 10}
array set dimT {u nfet mt nfet mr nfet mp pfet}

load $top
snap internal
units internal

set placed {}
# PLACE name kind X Y orient outer_net_track_y inner_track_y gate_track_y
#   track y values: where the metal1 stub of that terminal ends (a via1 is dropped there)
proc PLACE {name kind X Y orient yout yin ygate} {
    global celln dimW dimL dimT OFF GOF placed
    # half-width and half-length in internal units (integers: W = 2.5 um is 250)
    set W [expr {int(round(100*$dimW($kind)))}]; set L [expr {int(round(100*$dimL($kind)))}]
    set t $dimT($kind)
    box values $X $Y $X $Y
    set inst [getcell $celln($kind) $orient child 0 0 parent $X $Y]
    identify $name
    lappend placed [list $name $celln($kind) $orient $X $Y]
    set xc [expr {$X - $OFF($t)}]         ;# centre of the S/D strips
    set gx1 [expr {$X + $W + $GOF($t)}]    ;# left edge of the gate strip
    set sgn [expr {$orient eq "90v" ? 1 : -1}]
    # outer strip stub (outer = +y for 90v, -y for 90)
    set e [expr {$Y + $sgn*($L+6)}]
    R metal1 [expr {$xc-50}] [expr {min($e,$yout-50)}] [expr {$xc+50}] [expr {max($e,$yout+50)}]
    V1 $xc $yout
    # inner strip stub
    set e [expr {$Y - $sgn*($L+6)}]
    R metal1 [expr {$xc-50}] [expr {min($e,$yin-50)}] [expr {$xc+50}] [expr {max($e,$yin+50)}]
    V1 $xc $yin
    # gate stub: widen the gate strip to 0.5 um outward and run it to the gate track
    set e [expr {$Y + $sgn*($L-100)}]
    R metal1 $gx1 [expr {min($e,$ygate-50)}] [expr {$gx1+100}] [expr {max($e,$ygate+50)}]
    V1 [expr {$gx1+50}] $ygate
    return [list $xc [expr {$gx1+50}]]
}

# ---------------------------------------------------------------- floorplan numbers
# core column pitch (4.5 um): a unit is 3.07 um wide (W 2.5 + the S/D contacts), the gap
# between neighbours 1.43 um (the gate stub of one and the S/D stub of the next, 2.34 um apart)
set P 900
set Y1 0                   ;# row 1 origin (rotated unit centre)
set Y2 -4704               ;# row 2 origin
set TP 150                 ;# metal2 track pitch (0.5 um wide, 0.25 um space)
set trk {vss ix1 ix2 iz dz dx}
# top channel track k at 2202+150k, bottom channel at Y2-2202-150k
foreach n $trk k {0 1 2 3 4 5} {
    set T($n) [expr {$Y1 + 2202 + $TP*$k}]
    set B($n) [expr {$Y2 - 2202 - $TP*$k}]
}
# middle channel
array set M [list p [expr {$Y1-2202}] q [expr {$Y1-2352}] vss [expr {$Y1-2502}]]
# links (metal1, vertical) left of the array
array set LX {ix1 -800 ix2 -950 iz -1100 dz -1250 dx -1400}
# p-tap ring (outer box) and strip
set RW 100
# (right side: its inner edge 1.02 um right of MT's gate stub, as before the resize)
set ringN [list -1750 -7956 10455 3252]

# PMOS region
set Yp 5454
array set PT [list dz 4052 dx 4202 vdd 6706]
set ringP [list -1750 3752 7505 7006]
set nwellP [list -1850 3652 7605 7106]

# ---------------------------------------------------------------- core array
set row1 {D A X Z2 Y Z D}
set row2 {D Z Y X2 X A D}
# nets per role: outer(drain) gate inner(source)
array set NET {
    A  {ix1 ix1 p}   X  {dx ix1 q}   Y  {ix2 ix2 q}   Z  {dz ix2 p}
    X2 {iz ix1 q}    Z2 {iz ix2 p}   D  {vss vss vss}
}
array set used {}
# record the x extent each track must span
proc USE {ch net x} {
    global span
    if {![info exists span($ch,$net)]} { set span($ch,$net) [list $x $x]; return }
    lassign $span($ch,$net) a b
    set span($ch,$net) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}
array set cnt {}
foreach row {1 2} {
    set names [set row$row]
    for {set c 0} {$c < 7} {incr c} {
        set d [lindex $names $c]
        lassign $NET($d) no ng ni
        set X [expr {$c*$P}]
        if {![info exists cnt($d)]} { set cnt($d) 0 }
        set iname M${d}_$cnt($d); incr cnt($d)
        if {$row == 1} {
            lassign [PLACE $iname u $X $Y1 90v $T($no) $M($ni) $T($ng)] xs xg
            USE T $no $xs; USE T $ng $xg; USE M $ni $xs
        } else {
            lassign [PLACE $iname u $X $Y2 90 $B($no) $M($ni) $B($ng)] xs xg
            USE B $no $xs; USE B $ng $xg; USE M $ni $xs
        }
    }
}
# MT (p dz vss) in row 1, MR (q ix2 vss) in row 2, right of the array (MT 1.43 um and MR
# 1.18 um clear of the end dummies)
set XT [expr {6*$P + 2650}]
lassign [PLACE MT_0 mt $XT $Y1 90v $T(vss) $M(p) $T(dz)] xs xg
USE T vss $xs; USE M p $xs; USE T dz $xg
set XR [expr {6*$P + $P}]
lassign [PLACE MR_0 mr $XR $Y2 90 $B(vss) $M(q) $B(ix2)] xs xg
USE B vss $xs; USE M q $xs; USE B ix2 $xg

# PMOS M5 (dx dx vdd), M6 (dz dx vdd): outer strip down to the dz/dx tracks, gate down
lassign [PLACE M5_0 mp 800 $Yp 90 $PT(dx) $PT(vdd) $PT(dx)] xs xg
USE P dx $xs; USE P dx $xg; USE P vdd $xs
lassign [PLACE M6_0 mp 5100 $Yp 90 $PT(dz) $PT(vdd) $PT(dx)] xs xg
USE P dz $xs; USE P dx $xg; USE P vdd $xs

# ---------------------------------------------------------------- links and tracks
lassign $ringN rx1 ry1 rx2 ry2
set rcl [expr {$rx1+$RW/2}]; set rcr [expr {$rx2-$RW/2}]
foreach n {ix1 ix2 iz dz dx} {
    USE T $n $LX($n); USE B $n $LX($n)
}
USE P dx $LX(dx); USE P dz $LX(dz)
foreach ch {T B M} { USE $ch vss $rcl; USE $ch vss $rcr }
lassign $ringP px1 py1 px2 py2
USE P vdd [expr {$px1+$RW/2}]; USE P vdd [expr {$px2-$RW/2}]

foreach key [array names span] {
    lassign [split $key ,] ch n
    lassign $span($key) a b
    switch $ch { T {set y $T($n)} B {set y $B($n)} M {set y $M($n)} P {set y $PT($n)} }
    R metal2 [expr {$a-50}] [expr {$y-50}] [expr {$b+50}] [expr {$y+50}]
}
# vertical links: bottom channel -> top channel (dx, dz on to the PMOS tracks)
foreach n {ix1 ix2 iz dz dx} {
    set x $LX($n)
    set ytop [expr {$n in {dx dz} ? $PT($n) : $T($n)}]
    R metal1 [expr {$x-50}] [expr {$B($n)-50}] [expr {$x+50}] [expr {$ytop+50}]
    V1 $x $B($n); V1 $x $T($n)
    if {$n in {dx dz}} { V1 $x $PT($n) }
}

# ---------------------------------------------------------------- guard rings
# p-tap ring around all NMOS, plus a p-tap strip under the middle channel (latch-up
# distance LU.2 < 15 um for the long rotated devices); the strip merges with the ring.
RING mvpsubdiff mvpsubdiffcont {*}$ringN $RW
STRIP mvpsubdiff mvpsubdiffcont $rx1 [expr {$M(q)-50}] $rx2 [expr {$M(q)+50}]
foreach y [list $T(vss) $M(vss) $B(vss)] { STACK $rcl $y; STACK $rcr $y }
# n-tap ring in nwell around the PMOS pair, tied to vdd
R nwell {*}$nwellP
RING mvnsubdiff mvnsubdiffcont {*}$ringP $RW
STACK [expr {$px1+$RW/2}] $PT(vdd); STACK [expr {$px2-$RW/2}] $PT(vdd)

# ---------------------------------------------------------------- pins
# port order = schematic order: ix1 ix2 iz vdd vss
set pinpos [list ix1 $T(ix1) ix2 $T(ix2) iz $T(iz) vss $T(vss) vdd $PT(vdd)]
set idx 0
foreach {n} {ix1 ix2 iz vdd vss} {
    incr idx
    set y [dict get $pinpos $n]
    set x [expr {$LX(dx) - 300}]
    if {$n eq "vdd"} { set x [expr {$px1 + 300}] }
    if {$n eq "vss"} { set x [expr {$rx1 + 300}] }
    if {$n in {ix1 ix2 iz}} { set x [expr {$LX($n) + 150}] }
    box values [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
    label $n c metal2
    port make $idx
    catch {port use [expr {$n eq "vdd" ? "power" : ($n eq "vss" ? "ground" : "signal")}]}
    catch {port class [expr {$n in {ix1 ix2} ? "input" : "inout"}]}
}

# ---------------------------------------------------------------- write
lassign [mr_layout_write $top] bx1 by1 bx2 by2

# ---------------------------------------------------------------- fault anchors
# Each anchor is one plant that flow/layout_flow.tcl 'fault' applies to a copy:
#   {paint LAYER x1 y1 x2 y2} / {erase LAYERS x1 y1 x2 y2} in MICRONS, or {magic SCRIPT}.
proc um {v} { return [format %.3f [expr {$v/200.0}]] }
proc box_um {x1 y1 x2 y2} { return "[um $x1] [um $y1] [um $x2] [um $y2]" }
set f [open $top.anchors.tcl w]
puts $f "# fault anchors for $top (generated by blocks/$top/layout/$top.tcl)"
# space: a 0.5x0.5 um metal2 square 0.07 um right of the end of the top iz track (met2.2)
lassign $span(T,iz) a b
set xe [expr {$b+50}]
puts $f "set anchor(space) {paint metal2 [box_um [expr {$xe+14}] [expr {$T(iz)-50}] [expr {$xe+114}] [expr {$T(iz)+50}]]}"
# open: erase a 1 um piece of the top iz track between columns 2 and 3 (Z2 drain
# in row 1 is cut off from the iz pin and from X2)
set xo [expr {3*$P - $P/2}]
puts $f "set anchor(open) {erase metal2 [box_um [expr {$xo-100}] [expr {$T(iz)-62}] [expr {$xo+100}] [expr {$T(iz)+62}]]}"
# ring: the whole left side of the NMOS p-tap ring (tap and its contacts)
puts $f "set anchor(ring) {erase mvpsubdiff,mvpsubdiffcont [box_um [expr {$rx1-10}] [expr {$ry1-10}] [expr {$rx1+$RW+10}] [expr {$ry2+10}]]}"
# gap: a 0.5 um gap in the left side of the p-tap ring at the height of row 1 (tap,
# contact and li cut; the rest of the ring stays)
puts $f "set anchor(gap) {erase mvpsubdiff,mvpsubdiffcont,locali [box_um [expr {$rx1-10}] [expr {$Y1-50}] [expr {$rx1+$RW+10}] [expr {$Y1+50}]]}"
# via: the via1 that joins the gate stub of MX_0 (row 1, column 2) to the ix1 track
set gx [expr {2*$P + int(round(100*$dimW(u))) + $GOF(nfet) + 50}]
puts $f "set anchor(via) {erase via1 [box_um [expr {$gx-40}] [expr {$T(ix1)-40}] [expr {$gx+40}] [expr {$T(ix1)+40}]]}"
# label: the ix1 pin label moved onto the dz track (pin on the wrong net)
set lx [expr {$LX(ix1) + 150}]
set dzx [expr {[lindex $span(T,dz) 0] + 200}]
puts $f "set anchor(label) {magic {
    snap internal
    box values [expr {$lx-40}] [expr {$T(ix1)-40}] [expr {$lx+40}] [expr {$T(ix1)+40}]
    erase labels
    box values [expr {$dzx-40}] [expr {$T(dz)-40}] [expr {$dzx+40}] [expr {$T(dz)+40}]
    label ix1 c metal2
    port make 1
}}"
# short: a 0.5 um metal2 bridge across the ix1 and ix2 tracks of the top channel, between
# columns 0 and 1 (no via there)
set xs [expr {$P/2}]
puts $f "set anchor(short) {paint metal2 [box_um [expr {$xs-50}] [expr {$T(ix1)-50}] [expr {$xs+50}] [expr {$T(ix2)+50}]]}"
# null: metal2 painted inside the top iz track, where the open fault cuts it (changes nothing)
set xm [expr {3*$P - $P/2}]
puts $f "set anchor(null) {paint metal2 [box_um [expr {$xm-100}] [expr {$T(iz)-40}] [expr {$xm+100}] [expr {$T(iz)+40}]]}"
# devw: regenerate core unit MA_0 (row 1, column 1) with W=3.5 (the unit's 2.5 + 1 um) at the
# same origin/orientation: its gate strip then abuts the gate stub drawn for W=2.5, and its
# wider S/D strip touches that stub (harmless: MA is diode-connected);
# pmosw: the mirror PMOS M6_0 regenerated at double width (W=40)
foreach {key nm type w l} {devw MA_0 nfet 3.5 20 pmosw M6_0 pfet 40 10} {
    foreach p $placed {
        lassign $p pn cl or px py
        if {$pn ne $nm} continue
        puts $f "set anchor($key) {magic {"
        puts $f "    snap internal; units internal"
        puts $f "    select cell $nm; delete"
        puts $f "    set c \[magic::gencell_makecell sky130::sky130_fd_pr__${type}_g5v0d10v5 w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1\]"
        puts $f "    load $top"
        puts $f "    box values $px $py $px $py"
        puts $f "    getcell \$c $or child 0 0 parent $px $py"
        puts $f "    identify $nm"
        puts $f "}}"
    }
}
# guard rings of the wrong tap type (caught by the ring check only): the NMOS ring (and its
# strip) redrawn as n-tap outside the well (nring_type), the PMOS ring as p-tap in the well
# (pring_type); same boxes, same contacts, the other implant
proc RETYPE {f key from fromc to toc outer boxes conts} {
    puts $f "set anchor($key) {magic {"
    puts $f "    snap internal; units internal"
    puts $f "    box values $outer; erase $from,$fromc"
    foreach b $boxes { puts $f "    box values $b; paint $to" }
    foreach b $conts { puts $f "    box values $b; paint $toc" }
    puts $f "}}"
}
lassign [RING_BOXES {*}$ringN $RW] nsides nconts
set sy1 [expr {$M(q)-50}]; set sy2 [expr {$M(q)+50}]
lappend nsides [list $rx1 $sy1 $rx2 $sy2]
lappend nconts [list [expr {$rx1+33}] [expr {$sy1+33}] [expr {$rx2-33}] [expr {$sy2-33}]]
RETYPE $f nring_type mvpsubdiff mvpsubdiffcont mvnsubdiff mvnsubdiffcont $ringN $nsides $nconts
lassign [RING_BOXES {*}$ringP $RW] psides pconts
RETYPE $f pring_type mvnsubdiff mvnsubdiffcont mvpsubdiff mvpsubdiffcont $ringP $psides $pconts
# guard rings without contacts (floating): the contact lines of the NMOS ring and strip
# (nring_nocont) and of the PMOS ring (pring_nocont) erased and tap and li painted back where
# they were (a Magic contact holds both: erasing it cuts slots into the tap and the li)
proc NOCONT {f key cont tap outer conts} {
    puts $f "set anchor($key) {magic {"
    puts $f "    snap internal; units internal"
    puts $f "    box values $outer; erase $cont"
    foreach b $conts { puts $f "    box values $b; paint $tap; paint locali" }
    puts $f "}}"
}
NOCONT $f nring_nocont mvpsubdiffcont mvpsubdiff $ringN $nconts
NOCONT $f pring_nocont mvnsubdiffcont mvnsubdiff $ringP $pconts
puts $f "set anchor(bbox_um) {[box_um $bx1 $by1 $bx2 $by2]}"
close $f
quit -noprompt
