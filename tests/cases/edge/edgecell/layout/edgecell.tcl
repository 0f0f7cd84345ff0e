# edgecell.tcl -- Magic layout script of the test block edgecell (sky130A), in variants that sit
# just inside and just past the limit of each layout gate (tests/t_edge_layout.tcl).
#
#   MR_RUN=/abs/run/folder MR_FLOW=/abs/checkout/flow MR_CASE=variant magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/edge/edgecell/layout/edgecell.tcl
#
# Writes into $MR_RUN: edgecell.mag (+ generated device cells), edgecell.gds, edgecell.anchors.tcl.
#
# MR_CASE (default ok):
#   ok          clean: DRC clean (Magic drc(full), KLayout sky130A_mr.drc), LVS match, rings closed
#   drc_edge    ok + metal2 at the limits: two 0.5x0.5 um squares spaced exactly 0.140 um
#               (met2.2) and a lone 0.140 x 1.0 um strip (met2.1 width): clean on both decks
#   drc_one     as drc_edge, the strip 0.135 um wide: exactly one violation (met2.1) on each deck
#   drc_space   as drc_edge, the squares spaced 0.135 um: one met2.2 violation (KLayout: 1 item;
#               Magic: 2 error areas, one along the facing edge of each square)
#   lvs_prop    M2 drawn W=5.5 (schematic W=5): unique match with one property error
#   lvs_w_in    M2 drawn W=5.05: 0.995% off, inside netgen's 1% tolerance: clean match
#   lvs_w_out   M2 drawn W=5.06: 1.19% off, one property error
#   lvs_pin     pin labels in and out swapped: unique topology match, pin mismatch
#   ring_one    the p-tap ring drawn around M1 only, M2 0.71 um outside it: one unguarded NMOS
#   ring_type   the ring around M1, M2 drawn in n-tap (nsdm) outside the well: a ring of the
#               wrong tap type, both NMOS unguarded
#   ring_ptype  the ring around M3 drawn in p-tap (psdm) in the well: the PMOS unguarded
#   ring_nocont the p-tap ring drawn without its contacts (no licon): tap and li only, floating
#   ring_float  the p-tap ring contacted (licon, li) but joined to no metal (the li-metal1
#               contacts on it left out): its net carries no pin
#   ring_signal as ring_float, and its li joined to the out track instead (li-metal1-via1 on its
#               right side): the ring tied to a signal pin, not to vss
#   dev_missing M2 not placed (its wiring stays): one device fewer than the schematic
#   empty       the top cell with no shapes at all
#
# Floorplan (devices unrotated: W vertical, gate bar on top; M1 and M2 share the gate bar):
#
#   +------ p-tap ring ------+   +-- n-tap ring (nwell) --+
#   |  [M1]======[M2]        |   |        [M3]            |
#   |   |  in gate bar  |    |   |         |              |
#   |  vss          out o----+---+---------o  out (metal2)|
#   +====== vss (metal1) ====+   +====== vdd (metal1) ====+
#
# Coordinates: Magic internal units (snap internal: 1 unit = 0.005 um).

# the shared helpers (R, RING, STRIP, mr_layout_start): flow/magic_lib.tcl, found by MR_FLOW
if {[catch {source [file join $::env(MR_FLOW) magic_lib.tcl]}]} { puts stderr "MR_FLOW (the flow folder holding magic_lib.tcl) is not set"; quit -noprompt }
set case ok
if {[info exists ::env(MR_CASE)] && $::env(MR_CASE) ne ""} { set case $::env(MR_CASE) }
set cases {ok drc_edge drc_one drc_space lvs_prop lvs_w_in lvs_w_out lvs_pin ring_one ring_type ring_ptype ring_nocont ring_float ring_signal dev_missing empty}
if {$case ni $cases} {
    puts stderr "edgecell.tcl: unknown MR_CASE '$case' (known: $cases)"
    quit -noprompt
}
puts "edgecell variant: $case"
set run [mr_layout_start]
set top edgecell

# ---------------------------------------------------------------- helpers
# via1 (0.26 um) on a 0.5 um metal1 pad, centred on x y
proc V1 {x y} {
    R metal1 [expr {$x-50}] [expr {$y-50}] [expr {$x+50}] [expr {$y+50}]
    R via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}
# li -> metal1 contact (viali) with a 0.5 um metal1 pad, centred on x y (on a tap ring)
proc VL {x y} {
    R metal1 [expr {$x-50}] [expr {$y-50}] [expr {$x+50}] [expr {$y+50}]
    R viali  [expr {$x-17}] [expr {$y-17}] [expr {$x+17}] [expr {$y+17}]
}
# a pin: label on LAYER over a 0.2 um box centred on x y, port number IDX
proc PIN {name layer x y idx use} {
    box values [expr {$x-20}] [expr {$y-20}] [expr {$x+20}] [expr {$y+20}]
    label $name c $layer
    port make $idx
    catch {port use $use}
    catch {port class [expr {$name eq "in" ? "input" : "inout"}]}
}

# ---------------------------------------------------------------- devices
# Kit generator cells, nf=1, no built-in guard ring, gate contact on top (topc 1 botc 0),
# full metal on source/drain.  Geometry in the cell's own coordinates (internal units,
# measured from the generator, magic 8.3.629), W and L in um:
#   gate poly x = +-100L; diffusion y = [-100W-off, 100W-off] (off: nfet 31, pfet 36)
#   S/D metal1 strips x = -[100L+52, 100L+6] (left, "source") and +[100L+6, 100L+52] (right)
#   gate metal1 bar y = [100W+g, 100W+g+46], x = +-(100L-4) (g: nfet 1, pfet 5)
proc DEV {type w l} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__${type}_g5v0d10v5 \
                w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1]
}
array set OFF {nfet 31 pfet 36}
array set GOF {nfet 1 pfet 5}
set L 2
set W 5
array set W2of {lvs_prop 5.5 lvs_w_in 5.05 lvs_w_out 5.06}
set W2 [expr {[info exists W2of($case)] ? $W2of($case) : $W}]   ;# M2 as drawn
load $top
snap internal
units internal
box values 0 0 0 0

if {$case eq "empty"} {
    # no shapes, no devices, no generated device cells
    writeall force
    gds write $top.gds
    set f [open $top.anchors.tcl w]
    puts $f "# edgecell (variant empty): no fault anchors"
    close $f
    puts "edgecell size 0.00 x 0.00 um = 0.0 um^2"
    quit -noprompt
}

set cellN [DEV nfet $W $L]
set cellN2 [expr {$W2 == $W ? $cellN : [DEV nfet $W2 $L]}]
set cellP [DEV pfet $W $L]
load $top
snap internal
units internal

# PLACE name cell type W X Y -- device origin at X Y with its gate bar top at Y+100W+g+46;
# returns {xs xd ybot gtop}: centres of the left/right S/D strips, diffusion bottom, gate bar top
proc PLACE {name cell type w X Y} {
    global OFF GOF L
    box values $X $Y $X $Y
    getcell $cell child 0 0 parent $X $Y
    identify $name
    set xo [expr {100*$L + 29}]
    set wi [expr {round(100*$w)}]
    return [list [expr {$X-$xo}] [expr {$X+$xo}] [expr {$Y-$wi-$OFF($type)}] [expr {$Y+$wi+$GOF($type)+46}]]
}

# ---------------------------------------------------------------- floorplan numbers
set X1 0       ;# M1
set X2 1000    ;# M2 (5 um pitch)
set X3 2900    ;# M3 (pfet)
set Yout -750  ;# out metal2 track (centre)
set Ybus -1050 ;# vss / vdd metal1 rails over the bottom sides of the rings
set RW 100     ;# ring width 0.5 um
# p-tap ring around M1, M2 (ring_one: around M1 only, M2 left 0.71 um outside it)
set ringN [list -800 -1100 1800 1100]
if {$case eq "ring_one"} { set ringN [list -800 -1100 600 1100] }
set ringP [list 2300 -1100 3500 1100]
set nwell [list 2200 -1200 3600 1200]

# ---------------------------------------------------------------- NMOS M1 (diode), M2
lassign [PLACE M1 $cellN nfet $W $X1 0] s1 d1 b1 g1
# M2 is moved down so that its gate bar lines up with M1's whatever its W
set Y2 [expr {-round(100*($W2-$W))}]
if {$case ne "dev_missing"} {
    lassign [PLACE M2 $cellN2 nfet $W2 $X2 $Y2] s2 d2 b2 g2
} else {
    set s2 [expr {$X2-229}]; set d2 [expr {$X2+229}]; set b2 -531; set g2 547
}
# gate bar (in): M1 gate .. M2 gate, and M1 drain strip up into it (diode)
R metal1 [expr {$X1-196}] 501 [expr {$X2+196}] 547
R metal1 [expr {$d1-23}] 400 [expr {$d1+23}] 547
# sources (vss): strips down to the vss rail
foreach xs [list $s1 $s2] yb [list $b1 $b2] {
    R metal1 [expr {$xs-23}] $Ybus [expr {$xs+23}] [expr {$yb+20}]
}
# M2 drain (out): strip down to a via1 on the out track
R metal1 [expr {$d2-23}] $Yout [expr {$d2+23}] [expr {$b2+20}]
V1 $d2 $Yout

# ---------------------------------------------------------------- PMOS M3 (diode load)
R nwell {*}$nwell
lassign [PLACE M3 $cellP pfet $W $X3 0] s3 d3 b3 g3
# gate bar to the drain strip (diode)
R metal1 [expr {$X3-196}] 505 [expr {$d3+23}] 551
R metal1 [expr {$d3-23}] 400 [expr {$d3+23}] 551
# source (vdd) down to the vdd rail, drain (out) down to the out track
R metal1 [expr {$s3-23}] $Ybus [expr {$s3+23}] [expr {$b3+20}]
R metal1 [expr {$d3-23}] $Yout [expr {$d3+23}] [expr {$b3+20}]
V1 $d3 $Yout
# out track (metal2) from M2's drain to M3's drain, over both rings
R metal2 [expr {$d2-50}] [expr {$Yout-50}] [expr {$d3+50}] [expr {$Yout+50}]

# ---------------------------------------------------------------- guard rings and rails
# (ring_type: the NMOS ring in n-tap outside the well; ring_ptype: the PMOS ring in p-tap;
# ring_nocont: the NMOS ring without its contact line)
switch -- $case {
    ring_type   { RING mvnsubdiff mvnsubdiffcont {*}$ringN $RW }
    ring_nocont { RING mvpsubdiff "" {*}$ringN $RW }
    default     { RING mvpsubdiff mvpsubdiffcont {*}$ringN $RW }
}
if {$case eq "ring_ptype"} { RING mvpsubdiff mvpsubdiffcont {*}$ringP $RW } else { RING mvnsubdiff mvnsubdiffcont {*}$ringP $RW }
lassign $ringN nx1 ny1 nx2 ny2
lassign $ringP px1 py1 px2 py2
# vss rail: metal1 along the bottom of the p-tap ring, from its left side to M2's source
# (in ring_one it runs on past the ring to M2), contacts (viali) on the ring; ring_float and
# ring_signal: the metal1 pads without their viali (the ring's li joined to no metal)
R metal1 $nx1 [expr {$Ybus-50}] [expr {max($s2+50,$nx2)}] [expr {$Ybus+50}]
foreach x [list [expr {$nx1+50}] $s1 [expr {$nx2-50}]] {
    if {$case in {ring_float ring_signal}} { R metal1 [expr {$x-50}] [expr {$Ybus-50}] [expr {$x+50}] [expr {$Ybus+50}] } else { VL $x $Ybus }
}
# ring_signal: the ring's right side joined to the out track (viali, metal1 pad, via1)
if {$case eq "ring_signal"} { VL [expr {$nx2-50}] $Yout; V1 [expr {$nx2-50}] $Yout }
# vdd rail: along the bottom of the n-tap ring
R metal1 $px1 [expr {$Ybus-50}] $px2 [expr {$Ybus+50}]
foreach x [list [expr {$px1+50}] $s3 [expr {$px2-50}]] { VL $x $Ybus }

# ---------------------------------------------------------------- planted extras
# metal2 at the limits, above the p-tap ring, away from all other metal2:
#  - two 0.5x0.5 um squares spaced 0.140 um (met2.2 minimum; drc_space: 0.135 um)
#  - a lone strip 1.0 um long, 0.140 um wide (met2.1 minimum; drc_one: 0.135 um); nothing else
#    on metal2 shares its rows, so Magic reports its width error as a single area
# all well above the met2 minimum area (0.0676 um^2)
if {$case in {drc_edge drc_one drc_space}} {
    set gap [expr {$case eq "drc_space" ? 27 : 28}]
    R metal2 0 1400 100 1500
    R metal2 [expr {100+$gap}] 1400 [expr {200+$gap}] 1500
    set sw [expr {$case eq "drc_one" ? 27 : 28}]
    R metal2 0 1700 $sw 1900
}

# ---------------------------------------------------------------- pins
# port order = schematic order: in out vdd vss
set lin in; set lout out
if {$case eq "lvs_pin"} { set lin out; set lout in }
PIN $lin  metal1 [expr {($X1+$X2)/2}] 524 1 signal
PIN $lout metal2 [expr {($d2+$d3)/2}] $Yout 2 signal
PIN vdd   metal1 [expr {$px1+50}] $Ybus 3 power
PIN vss   metal1 [expr {$nx1+50}] $Ybus 4 ground

# ---------------------------------------------------------------- write
lassign [mr_layout_write $top] bx1 by1 bx2 by2

set f [open $top.anchors.tcl w]
puts $f "# edgecell (variant $case): no fault anchors; the variants themselves are the faults"
close $f
quit -noprompt
