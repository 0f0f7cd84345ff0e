# magic_lib.tcl -- drawing helpers shared by the Magic Tcl layout scripts (blocks/*/layout/*.tcl,
# tests/cases/*/layout/*.tcl). flow/layout_flow.tcl runs a layout script with MR_FLOW set to
# this folder; the script sources this file from there. Coordinates in the caller's units
# (the scripts use 'snap internal; units internal': 1 unit = 0.005 um).

# R LAYER X1 Y1 X2 Y2 -- paint a rectangle
proc R {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}
# RING_BOXES X1 Y1 X2 Y2 W -- the boxes of a closed ring (outer box x1 y1 x2 y2, width w):
# {{its four sides} {the four pieces of its contact line along the ring centre}}, each a box
# {x1 y1 x2 y2}; what RING paints (and what a fault anchor redraws)
proc RING_BOXES {x1 y1 x2 y2 w} {
    set c1 [expr {($w-34)/2}]
    set sides [list [list $x1 $y1 $x2 [expr {$y1+$w}]] [list $x1 [expr {$y2-$w}] $x2 $y2] \
                    [list $x1 $y1 [expr {$x1+$w}] $y2] [list [expr {$x2-$w}] $y1 $x2 $y2]]
    set cx1 [expr {$x1+$c1}]; set cy1 [expr {$y1+$c1}]
    set cx2 [expr {$x2-$c1}]; set cy2 [expr {$y2-$c1}]
    set conts [list [list $cx1 $cy1 $cx2 [expr {$cy1+34}]] [list $cx1 [expr {$cy2-34}] $cx2 $cy2] \
                    [list $cx1 $cy1 [expr {$cx1+34}] $cy2] [list [expr {$cx2-34}] $cy1 $cx2 $cy2]]
    return [list $sides $conts]
}
# RING TAP CONT X1 Y1 X2 Y2 W -- closed tap ring: outer box x1 y1 x2 y2, width w (tap + li,
# and a contact line along the ring centre); CONT "" draws no contacts
proc RING {tap cont x1 y1 x2 y2 w} {
    lassign [RING_BOXES $x1 $y1 $x2 $y2 $w] sides conts
    foreach b $sides { R $tap {*}$b; R locali {*}$b }
    if {$cont ne ""} { foreach b $conts { R $cont {*}$b } }
}
# STRIP TAP CONT X1 Y1 X2 Y2 -- horizontal tap strip with its contact line (merges into a
# ring at both ends)
proc STRIP {tap cont x1 y1 x2 y2} {
    R $tap $x1 $y1 $x2 $y2
    R locali $x1 $y1 $x2 $y2
    set c1 [expr {(($y2-$y1)-34)/2}]
    R $cont [expr {$x1+$c1}] [expr {$y1+$c1}] [expr {$x2-$c1}] [expr {$y2-$c1}]
}

# mr_layout_start -- the run folder of a layout script: $MR_RUN (absolute), made and entered;
# internal units, no background DRC. Quits Magic when MR_RUN is not set. Returns the folder.
proc mr_layout_start {} {
    if {![info exists ::env(MR_RUN)] || $::env(MR_RUN) eq ""} {
        puts stderr "[info script]: MR_RUN (absolute run folder) is not set"
        quit -noprompt
    }
    set run $::env(MR_RUN)
    file mkdir $run
    cd $run
    snap internal
    units internal
    drc off
    return $run
}

# mr_layout_write TOP -- write the finished layout: prints 'TOP size W x H um = A um^2' (read by
# flow/layout_flow.tcl build), writes TOP.mag with its generated subcells and TOP.gds.
# Returns the bounding box in internal units.
proc mr_layout_write {top} {
    select top cell
    set bb [box values]
    puts "$top bbox (internal, 0.005 um): $bb"
    lassign $bb bx1 by1 bx2 by2
    set wum [expr {($bx2-$bx1)/200.0}]; set hum [expr {($by2-$by1)/200.0}]
    puts [format "%s size %.2f x %.2f um = %.1f um^2" $top $wum $hum [expr {$wum*$hum}]]
    writeall force
    gds write $top.gds
    return $bb
}
