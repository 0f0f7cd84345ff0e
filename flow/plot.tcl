#!/usr/bin/env tclsh
# plot.tcl -- small plots as PNG files, in pure Tcl 8.6 (no gnuplot, no Tk, no package).
#
#   source flow/plot.tcl
#   plot::png FILE OPTIONS SERIES      -> writes FILE, returns the frame (see plot::frame)
#   plot::frame OPTIONS SERIES         -> the layout and axes a plot would get, nothing drawn
#   plot::map FRAME X Y                -> {px py}: the pixel a data point lands on ({} when
#                                         a value is not positive on a log axis)
#
#   tclsh flow/plot.tcl DEMO OUT.png ?idvg|err|transfer?   draws a demo plot (debugging)
#
# OPTIONS (a dict; every key optional):
#   title xlabel ylabel   text (ASCII; the y label is written horizontally above the axis)
#   width height          image size in pixels (default 640 x 420)
#   xlog ylog             0/1: decade axis (values <= 0 are skipped, not an error)
#   xmin xmax ymin ymax   axis limits; those not given come from the data (and from
#                         hlines/vlines): linear x is widened to whole tick steps, linear y
#                         gets a 5 % margin, log axes are widened to whole decades
#   hlines {y ...}        dashed horizontal reference lines (e.g. the +-1 % bounds of an error)
#   vlines {x ...}        dashed vertical reference lines
#   marks {{x y text} ...} points called out: a hollow square around the data point and TEXT
#                         beside it on a white box, kept inside the frame (e.g. "worst 2.1 %");
#                         a mark outside the axes is not drawn (and does not widen them)
#   legend                auto (default: the corner hiding the fewest data pixels) | tr | tl |
#                         br | bl | none
#   grid                  1 (default) light grid at the major ticks | 0
# SERIES (a list of dicts):
#   name                  legend text ("" or absent: not in the legend)
#   x y                   lists of numbers of the same length
#   style                 line (default) | points | both
#   color                 black blue red green orange purple grey brown cyan magenta, or
#                         #rrggbb (default: that palette in that order, by series index)
#   lw                    line width 1 | 2 (default 2)
#   marker                square (default) | cross (for points and both)
#   dash                  0 (default) | 1: the line dashed (6 pixels on, 4 off, along the path;
#                         in the legend too)
#
# The output depends on nothing but the input (no date, no randomness): same input, same
# bytes. The PNG is 8-bit RGB (colour type 2), filter 0 on every row, one IDAT chunk.
# Errors are Tcl errors starting with "plot::".

namespace eval plot {
    variable palette {
        black 000000 blue 1f4fd0 red d62020 green 1a8a1a orange e07800 purple 8030b0
        grey 707070 brown 8b4513 cyan 0090a0 magenta c000a0
    }
    variable okeys {title xlabel ylabel width height xlog ylog xmin xmax ymin ymax hlines vlines marks legend grid}
    variable skeys {name x y style color lw marker dash}
    # fixed colours of the drawing
    variable C
    array set C {}
    foreach {k v} {bg ffffff fg 000000 grid e4e4e4 minor f2f2f2 ref 505050 legend 909090} {
        set C($k) [binary format H6 $v]
    }
    # the image being drawn: a flat list of W*H pixels, each a 3-byte RGB string
    variable img {}
    variable W 0
    variable H 0
    # clip rectangle (inclusive) for everything drawn
    variable cx0 0
    variable cy0 0
    variable cx1 0
    variable cy1 0
    # the dash pattern of the lines Bres draws ({} solid, else {on off} pixels) and the
    # position along the current path
    variable dash {}
    variable dashk 0

    # 5x7 font, ASCII 32..126, 5 columns a character, bit 0 = top row (the classic public
    # domain "glcd" font). A character takes a 6x8 cell.
    variable glyph
    array set glyph {}
    set code 32
    foreach cols {
        {00 00 00 00 00} {00 00 5F 00 00} {00 07 00 07 00} {14 7F 14 7F 14} {24 2A 7F 2A 12}
        {23 13 08 64 62} {36 49 55 22 50} {00 05 03 00 00} {00 1C 22 41 00} {00 41 22 1C 00}
        {08 2A 1C 2A 08} {08 08 3E 08 08} {00 50 30 00 00} {08 08 08 08 08} {00 60 60 00 00}
        {20 10 08 04 02} {3E 51 49 45 3E} {00 42 7F 40 00} {42 61 51 49 46} {21 41 45 4B 31}
        {18 14 12 7F 10} {27 45 45 45 39} {3C 4A 49 49 30} {01 71 09 05 03} {36 49 49 49 36}
        {06 49 49 29 1E} {00 36 36 00 00} {00 56 36 00 00} {08 14 22 41 00} {14 14 14 14 14}
        {00 41 22 14 08} {02 01 51 09 06} {32 49 79 41 3E} {7E 11 11 11 7E} {7F 49 49 49 36}
        {3E 41 41 41 22} {7F 41 41 22 1C} {7F 49 49 49 41} {7F 09 09 09 01} {3E 41 49 49 7A}
        {7F 08 08 08 7F} {00 41 7F 41 00} {20 40 41 3F 01} {7F 08 14 22 41} {7F 40 40 40 40}
        {7F 02 0C 02 7F} {7F 04 08 10 7F} {3E 41 41 41 3E} {7F 09 09 09 06} {3E 41 51 21 5E}
        {7F 09 19 29 46} {46 49 49 49 31} {01 01 7F 01 01} {3F 40 40 40 3F} {1F 20 40 20 1F}
        {3F 40 38 40 3F} {63 14 08 14 63} {07 08 70 08 07} {61 51 49 45 43} {00 7F 41 41 00}
        {02 04 08 10 20} {00 41 41 7F 00} {04 02 01 02 04} {40 40 40 40 40} {00 01 02 04 00}
        {20 54 54 54 78} {7F 48 44 44 38} {38 44 44 44 20} {38 44 44 48 7F} {38 54 54 54 18}
        {08 7E 09 01 02} {0C 52 52 52 3E} {7F 08 04 04 78} {00 44 7D 40 00} {20 40 44 3D 00}
        {7F 10 28 44 00} {00 41 7F 40 00} {7C 04 18 04 78} {7C 08 04 04 78} {38 44 44 44 38}
        {7C 14 14 14 08} {08 14 14 18 7C} {7C 08 04 04 08} {48 54 54 54 20} {04 3F 44 40 20}
        {3C 40 40 20 7C} {1C 20 40 20 1C} {3C 40 30 40 3C} {44 28 10 28 44} {0C 50 50 50 3C}
        {44 64 54 4C 44} {00 08 36 41 00} {00 00 7F 00 00} {00 41 36 08 00} {08 04 08 10 08}
    } {
        set pts {}
        set c 0
        foreach b $cols {
            scan $b %x v
            for {set r 0} {$r < 7} {incr r} {
                if {$v & (1 << $r)} { lappend pts $c $r }
            }
            incr c
        }
        set glyph($code) $pts
        incr code
    }
    unset code cols pts c b v r
}

# ---------------------------------------------------------------------------------------
# checking the input

# plot::Num V -- V as a finite double, or "" when it is not a number
proc plot::Num {v} {
    set v [string trim $v]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]} { return "" }
    set d [expr {double($v)}]
    if {abs($d) > 1e300} { return "" }
    return $d
}
# plot::NotNum V -- why V is refused by plot::Num
proc plot::NotNum {v} {
    if {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} [string trim $v]]} {
        return "is too large (more than 1e300 in size)"
    }
    return "is not a number"
}
proc plot::Bool {v what} {
    if {![string is boolean -strict $v]} { error "plot::png: option $what must be 0 or 1, not '$v'" }
    return [expr {$v ? 1 : 0}]
}
# plot::Rgb SPEC -- a palette name or #rrggbb as a 3-byte string
proc plot::Rgb {spec what} {
    variable palette
    if {[dict exists $palette $spec]} { return [binary format H6 [dict get $palette $spec]] }
    if {[regexp {^#([0-9a-fA-F]{6})$} $spec -> hex]} { return [binary format H6 $hex] }
    error "$what: colour '$spec' is neither #rrggbb nor one of [join [dict keys $palette] {, }]"
}

# plot::Options OPTIONS -- the options checked, with their defaults
proc plot::Options {o} {
    variable okeys
    if {[catch {dict size $o}]} { error "plot::png: the options are not a dict: '[string range $o 0 60]'" }
    dict for {k v} $o {
        if {$k ni $okeys} { error "plot::png: unknown option '$k' (known: [join $okeys {, }])" }
    }
    set r [dict merge {title "" xlabel "" ylabel "" width 640 height 420 xlog 0 ylog 0
        hlines {} vlines {} marks {} legend auto grid 1} $o]
    foreach k {width height} lo {160 120} {
        set v [dict get $r $k]
        if {![string is integer -strict $v] || $v < $lo || $v > 4096} {
            error "plot::png: option $k must be an integer from $lo to 4096, not '$v'"
        }
        dict set r $k [expr {int($v)}]
    }
    foreach k {xlog ylog grid} { dict set r $k [Bool [dict get $r $k] $k] }
    foreach k {xmin xmax ymin ymax} {
        if {![dict exists $r $k]} continue
        set v [Num [dict get $r $k]]
        if {$v eq ""} { error "plot::png: option $k '[dict get $r $k]' [NotNum [dict get $r $k]]" }
        if {[dict get $r [string index $k 0]log] && $v <= 0} {
            error "plot::png: option $k is $v, which a log axis cannot show (must be > 0)"
        }
        dict set r $k $v
    }
    foreach a {x y} {
        if {[dict exists $r ${a}min] && [dict exists $r ${a}max] && [dict get $r ${a}min] >= [dict get $r ${a}max]} {
            error "plot::png: ${a}min ([dict get $r ${a}min]) must be below ${a}max ([dict get $r ${a}max])"
        }
    }
    foreach k {hlines vlines} {
        set l {}
        foreach v [dict get $r $k] {
            set n [Num $v]
            if {$n eq ""} { error "plot::png: option $k holds '$v', which [NotNum $v]" }
            lappend l $n
        }
        dict set r $k $l
    }
    set l {}
    foreach m [dict get $r marks] {
        if {[catch {llength $m} n] || $n != 3} { error "plot::png: option marks holds '$m', not {x y text}" }
        lassign $m x y t
        foreach a {x y} {
            set v [set $a]
            if {[Num $v] eq ""} { error "plot::png: option marks: $a '$v' [NotNum $v]" }
        }
        lappend l [list [Num $x] [Num $y] $t]
    }
    dict set r marks $l
    if {[dict get $r legend] ni {auto tr tl br bl none}} {
        error "plot::png: option legend must be auto, tr, tl, br, bl or none, not '[dict get $r legend]'"
    }
    return $r
}

# plot::Series OPTIONS SERIES -- the series checked: each a dict with its defaults and the
# key pts: a flat list of axis-space pairs (log10 on a log axis), "" "" where a point is
# skipped (not positive on a log axis)
proc plot::Series {o series} {
    variable skeys
    variable palette
    set cols [dict keys $palette]
    set out {}
    set i 0
    if {![llength $series]} { error "plot::png: no series to plot" }
    foreach s $series {
        if {[catch {dict size $s}]} { error "plot::png: series [expr {$i + 1}] is not a dict" }
        set name [expr {[dict exists $s name] ? [dict get $s name] : ""}]
        set who [expr {$name ne "" ? "series '$name'" : "series [expr {$i + 1}]"}]
        dict for {k v} $s {
            if {$k ni $skeys} { error "plot::png: $who: unknown key '$k' (known: [join $skeys {, }])" }
        }
        set s [dict merge [list name "" style line color [lindex $cols [expr {$i % [llength $cols]}]] \
            lw 2 marker square dash 0] $s]
        dict set s dash [Bool [dict get $s dash] "dash of $who"]
        foreach k {x y} {
            if {![dict exists $s $k]} { error "plot::png: $who has no $k list" }
        }
        if {[dict get $s style] ni {line points both}} {
            error "plot::png: $who: style must be line, points or both, not '[dict get $s style]'"
        }
        if {[dict get $s lw] ni {1 2}} { error "plot::png: $who: lw must be 1 or 2, not '[dict get $s lw]'" }
        if {[dict get $s marker] ni {square cross}} {
            error "plot::png: $who: marker must be square or cross, not '[dict get $s marker]'"
        }
        dict set s rgb [Rgb [dict get $s color] "plot::png: $who"]
        set xs [dict get $s x]
        set ys [dict get $s y]
        if {[catch {llength $xs}] || [catch {llength $ys}]} { error "plot::png: $who: x or y is not a list" }
        if {[llength $xs] != [llength $ys]} {
            error "plot::png: $who: x has [llength $xs] values but y has [llength $ys]"
        }
        set xlog [dict get $o xlog]
        set ylog [dict get $o ylog]
        set pts {}
        set good 0
        set j 0
        foreach x $xs y $ys {
            incr j
            set nx [Num $x]
            set ny [Num $y]
            if {$nx eq ""} { error "plot::png: $who: x value $j '$x' [NotNum $x]" }
            if {$ny eq ""} { error "plot::png: $who: y value $j '$y' [NotNum $y]" }
            if {($xlog && $nx <= 0) || ($ylog && $ny <= 0)} { lappend pts "" ""; continue }
            if {$xlog} { set nx [expr {log10($nx)}] }
            if {$ylog} { set ny [expr {log10($ny)}] }
            lappend pts $nx $ny
            incr good
        }
        if {!$good} {
            set why [expr {$j == 0 ? "it is empty" : "no point has a positive value on the log axis"}]
            error "plot::png: $who has no plottable point ($why)"
        }
        dict set s pts $pts
        dict set s who $who
        lappend out $s
        incr i
    }
    return $out
}

# ---------------------------------------------------------------------------------------
# axes: limits, ticks, labels

namespace eval plot { variable prefix {-15 f -12 p -9 n -6 u -3 m 0 "" 3 k 6 M 9 G 12 T} }

# plot::Nice RAW -- the smallest 1-2-5 step >= RAW, as {mantissa exponent}
proc plot::Nice {raw} {
    set e [expr {int(floor(log10($raw)))}]
    foreach m {1 2 5 10} {
        if {$m * pow(10, $e) >= $raw * (1 - 1e-9)} { break }
    }
    if {$m == 10} { set m 1; incr e }
    return [list $m $e]
}
proc plot::NextNice {m e} {
    switch -- $m { 1 { return [list 2 $e] } 2 { return [list 5 $e] } default { return [list 1 [expr {$e + 1}]] } }
}
# plot::AxisScale LO HI -- the power of 1000 the labels of a linear axis are written in
proc plot::AxisScale {lo hi} {
    set m [expr {max(abs($lo), abs($hi))}]
    if {$m == 0 || ($m >= 1e-2 && $m < 1e4)} { return 0 }
    return [expr {int(floor(log10($m) / 3.0)) * 3}]
}
# plot::Label V E3 DECIMALS -- V written in units of 10^E3 with a prefix (or e-notation)
proc plot::Label {v e3 dec} {
    variable prefix
    set s [format %.*f $dec [expr {$v / pow(10, $e3)}]]
    if {[regexp {^-0\.?0*$} $s]} { set s [string range $s 1 end] }
    if {$s eq "0" || [regexp {^0\.0*$} $s]} { return 0 }
    if {$e3 == 0} { return $s }
    if {[dict exists $prefix $e3]} { return $s[dict get $prefix $e3] }
    return ${s}e$e3
}
# plot::LinTicks LO HI LEN MINSP -- {step ticks} for a linear axis of LEN pixels: ticks is a
# list of {value label}; labels at least MINSP pixels apart (x: and wider than the label)
proc plot::LinTicks {lo hi len minsp horiz} {
    set range [expr {$hi - $lo}]
    lassign [Nice [expr {$range / max(1.0, double($len) / $minsp)}]] m e
    set e3 [AxisScale $lo $hi]
    for {set guard 0} {$guard < 40} {incr guard} {
        set step [expr {$m * pow(10, $e)}]
        set dec [expr {max(0, $e3 - $e)}]
        set ticks {}
        set wmax 0
        for {set k [expr {int(ceil($lo / $step - 1e-9))}]} {$k * $step <= $hi + $step * 1e-9} {incr k} {
            set lab [Label [expr {$k * $step}] $e3 $dec]
            lappend ticks [list [expr {$k * $step}] $lab]
            set wmax [expr {max($wmax, [TextWidth $lab])}]
        }
        set px [expr {$step / $range * $len}]
        if {!$horiz || $px >= $wmax + 10} break
        lassign [NextNice $m $e] m e
    }
    return [list $step $ticks]
}
# plot::LogLabel M K -- M * 10^K written compactly (1u 10u 100u 1m ... or 1e-18; 0.01 .. 100 plainly)
proc plot::LogLabel {m k} {
    variable prefix
    # 0.01 .. 100 plainly, as a linear axis writes them (a ratio reads 0.1, not 100m)
    if {$k >= -2 && $k <= 2} {
        return [expr {$k >= 0 ? $m * int(pow(10, $k)) : [format %.*f [expr {-$k}] [expr {$m * pow(10, $k)}]]}]
    }
    set e3 [expr {$k >= 0 ? ($k / 3) * 3 : -((2 - $k) / 3) * 3}]
    set mant [expr {$m * int(pow(10, $k - $e3))}]
    if {$e3 == 0} { return $mant }
    if {[dict exists $prefix $e3]} { return $mant[dict get $prefix $e3] }
    return ${m}e$k
}
# plot::LogTicks LO HI LEN HORIZ -- {major minor}: major a list of {log10value label}
# (label "" for an unlabelled decade), minor a list of log10 values (2..9 x decade)
proc plot::LogTicks {lo hi len horiz} {
    set k0 [expr {int(ceil($lo - 1e-9))}]
    set k1 [expr {int(floor($hi + 1e-9))}]
    set perdec [expr {$len / ($hi - $lo)}]
    set major {}
    set minor {}
    if {$hi - $lo > 1.01} {
        # decades; every n-th labelled when they are close
        set need [expr {$horiz ? [TextWidth [LogLabel 100 $k0]] + 10 : 14}]
        set n 1
        while {$n * $perdec < $need} { incr n }
        for {set k $k0} {$k <= $k1} {incr k} {
            lappend major [list $k [expr {($k % $n) == 0 ? [LogLabel 1 $k] : ""}]]
        }
        if {$perdec >= 30} {
            for {set k [expr {$k0 - 1}]} {$k <= $k1} {incr k} {
                foreach m {2 3 4 5 6 7 8 9} {
                    set v [expr {$k + log10($m)}]
                    if {$v > $lo && $v < $hi} { lappend minor $v }
                }
            }
        }
    } else {
        # a decade or less: label the 1-2-5 values
        for {set k [expr {$k0 - 1}]} {$k <= $k1} {incr k} {
            foreach m {1 2 3 4 5 6 7 8 9} {
                set v [expr {$k + log10($m)}]
                if {$v < $lo - 1e-9 || $v > $hi + 1e-9} continue
                if {$m in {1 2 5}} { lappend major [list $v [LogLabel $m $k]] } else { lappend minor $v }
            }
        }
    }
    return [list $major $minor]
}

# plot::Limits O SERIES AXIS -- {lo hi} in axis space for AXIS (x or y)
proc plot::Limits {o series a len} {
    set log [dict get $o ${a}log]
    set lo Inf
    set hi -Inf
    set idx [expr {$a eq "x" ? 0 : 1}]
    foreach s $series {
        foreach {px py} [dict get $s pts] {
            set v [expr {$idx ? $py : $px}]
            if {$v eq ""} continue
            if {$v < $lo} { set lo $v }
            if {$v > $hi} { set hi $v }
        }
    }
    foreach v [dict get $o [expr {$a eq "x" ? "vlines" : "hlines"}]] {
        if {$log} { if {$v <= 0} continue; set v [expr {log10($v)}] }
        set lo [expr {min($lo, $v)}]
        set hi [expr {max($hi, $v)}]
    }
    set gmin [dict exists $o ${a}min]
    set gmax [dict exists $o ${a}max]
    if {$gmin} { set lo [dict get $o ${a}min]; if {$log} { set lo [expr {log10($lo)}] } }
    if {$gmax} { set hi [dict get $o ${a}max]; if {$log} { set hi [expr {log10($hi)}] } }
    if {$gmin && $gmax} { return [list $lo $hi] }
    if {$lo >= $hi} {
        # one value (or a given limit on the wrong side of the data)
        set c [expr {$gmin ? $lo : $hi}]
        set d [expr {$log ? 1.0 : ($c == 0 ? 1.0 : abs($c) * 0.1)}]
        if {!$gmin} { set lo [expr {$c - $d}] }
        if {!$gmax} { set hi [expr {($gmin ? $lo : $c) + $d}] }
        if {$log && !$gmin && !$gmax} { set lo [expr {floor($c) == $c ? $c - 1 : floor($c)}]; set hi [expr {$lo + 2}] }
        return [list $lo $hi]
    }
    if {$log} {
        if {!$gmin} { set lo [expr {floor($lo + 1e-9)}] }
        if {!$gmax} { set hi [expr {ceil($hi - 1e-9)}] }
        return [list $lo $hi]
    }
    if {$a eq "x"} {
        # out to whole tick steps
        set step [lindex [LinTicks $lo $hi $len 55 0] 0]
        if {!$gmin} { set lo [expr {floor($lo / $step + 1e-9) * $step}] }
        if {!$gmax} { set hi [expr {ceil($hi / $step - 1e-9) * $step}] }
    } else {
        set m [expr {0.05 * ($hi - $lo)}]
        if {!$gmin} { set lo [expr {$lo - $m}] }
        if {!$gmax} { set hi [expr {$hi + $m}] }
    }
    return [list $lo $hi]
}

# plot::Narrow AXIS LO HI -- refuse a range too narrow for the ticks to be told apart
proc plot::Narrow {a lo hi} {
    if {$hi - $lo < 1e-9 * max(abs($lo), abs($hi)) || $hi - $lo < 1e-250} {
        error "plot::png: the $a range $lo .. $hi is too narrow to plot (give ${a}min and ${a}max further apart)"
    }
}

proc plot::TextWidth {s} {
    set n [string length $s]
    return [expr {$n ? 6 * $n - 1 : 0}]
}

# plot::Layout O SERIES -- the frame: a dict of
#   width height left right top bottom   (frame lines, pixels)
#   xlog ylog xlo xhi ylo yhi            (axis space: log10 on a log axis)
#   xmin xmax ymin ymax                  (data units)
#   xticks yticks                        (lists of {axis-space-value label}), xminor yminor
# Axis O SERIES A LEN MINSP HORIZ -> {lo hi ticks minor}: the limits of axis A (x or y) for a
# length of LEN pixels and its ticks (decades on a log axis, 1-2-5 steps MINSP pixels apart)
proc plot::Axis {o series a len minsp horiz} {
    lassign [Limits $o $series $a $len] lo hi
    Narrow $a $lo $hi
    if {[dict get $o ${a}log]} {
        lassign [LogTicks $lo $hi $len $horiz] ticks minor
    } else {
        set ticks [lindex [LinTicks $lo $hi $len $minsp $horiz] 1]
        set minor {}
    }
    return [list $lo $hi $ticks $minor]
}
proc plot::Layout {o series} {
    set W [dict get $o width]
    set H [dict get $o height]
    set pad 8
    set y $pad
    if {[dict get $o title] ne ""} { incr y 15 }
    if {[dict get $o ylabel] ne ""} { incr y 12 }
    set top [expr {$y + 4}]
    set bottom [expr {$H - 1 - $pad - 15 - ([dict get $o xlabel] ne "" ? 13 : 0)}]
    set ylen [expr {$bottom - $top}]
    if {$ylen < 40} { error "plot::png: height [dict get $o height] leaves no room for the plot" }
    # y axis first (its labels set the left margin)
    lassign [Axis $o $series y $ylen 40 0] ylo yhi yticks yminor
    set wl 0
    foreach t $yticks { set wl [expr {max($wl, [TextWidth [lindex $t 1]])}] }
    set left [expr {$pad + $wl + 8}]
    # x axis: the right margin takes half the last label
    set rm 16
    for {set pass 0} {$pass < 3} {incr pass} {
        set right [expr {$W - 1 - $rm}]
        set xlen [expr {$right - $left}]
        if {$xlen < 40} { error "plot::png: width [dict get $o width] leaves no room for the plot" }
        lassign [Axis $o $series x $xlen 55 1] xlo xhi xticks xminor
        set need 16
        foreach t $xticks {
            lassign $t v lab
            set px [expr {$left + ($v - $xlo) / ($xhi - $xlo) * $xlen}]
            set need [expr {max($need, int(ceil($px + [TextWidth $lab] / 2.0 + 4 - ($W - 1))) + $rm)}]
        }
        if {$need <= $rm} break
        set rm $need
    }
    set f [dict create width $W height $H left $left right $right top $top bottom $bottom \
        xlog [dict get $o xlog] ylog [dict get $o ylog] xlo $xlo xhi $xhi ylo $ylo yhi $yhi]
    foreach a {x y} {
        set lo [set ${a}lo]
        set hi [set ${a}hi]
        if {[dict get $o ${a}log]} { set lo [expr {pow(10, $lo)}]; set hi [expr {pow(10, $hi)}] }
        dict set f ${a}min $lo
        dict set f ${a}max $hi
    }
    dict set f xticks $xticks
    dict set f yticks $yticks
    dict set f xminor $xminor
    dict set f yminor $yminor
    return $f
}

# plot::MapA F X Y -- axis-space X Y (log10 already taken) to float pixel coordinates
proc plot::MapA {f x y} {
    dict with f {
        return [list [expr {$left + ($x - $xlo) / ($xhi - $xlo) * ($right - $left)}] \
                     [expr {$bottom - ($y - $ylo) / ($yhi - $ylo) * ($bottom - $top)}]]
    }
}
# plot::map FRAME X Y -- the pixel {px py} where the data point X Y is drawn; {} when X or Y
# is not positive on a log axis. Pixel (0,0) is the top left corner of the image; the frame
# lines are at columns left/right and rows top/bottom of FRAME; xmin maps to left, xmax to
# right, ymin to bottom, ymax to top; in between linearly (in log10 on a log axis), rounded
# to the nearest pixel.
proc plot::map {f x y} {
    foreach a {x y} {
        set v [set $a]
        if {[Num $v] eq ""} { error "plot::map: $a '$v' is not a number" }
        if {[dict get $f ${a}log]} {
            if {$v <= 0} { return {} }
            set $a [expr {log10($v)}]
        }
    }
    lassign [MapA $f $x $y] fx fy
    return [list [expr {int(round($fx))}] [expr {int(round($fy))}]]
}

# plot::frame OPTIONS SERIES -- check the input and return the frame a plot would get
proc plot::frame {options series} {
    set o [Options $options]
    return [Layout $o [Series $o $series]]
}

# ---------------------------------------------------------------------------------------
# drawing

# plot::Canvas -- the drawing state (image, width, clip box) as the caller's variables
proc plot::Canvas {} {
    uplevel 1 {namespace upvar ::plot img img W W cx0 cx0 cy0 cy0 cx1 cx1 cy1 cy1}
}
proc plot::Clip {x0 y0 x1 y1} {
    variable cx0 $x0
    variable cy0 $y0
    variable cx1 $x1
    variable cy1 $y1
}
proc plot::Px {x y c} {
    Canvas
    if {$x < $cx0 || $x > $cx1 || $y < $cy0 || $y > $cy1} return
    lset img [expr {$y * $W + $x}] $c
}
proc plot::Rect {x0 y0 x1 y1 c} {
    Canvas
    set x0 [expr {max($x0, $cx0)}]
    set x1 [expr {min($x1, $cx1)}]
    set y0 [expr {max($y0, $cy0)}]
    set y1 [expr {min($y1, $cy1)}]
    for {set y $y0} {$y <= $y1} {incr y} {
        set b [expr {$y * $W}]
        for {set x $x0} {$x <= $x1} {incr x} { lset img [expr {$b + $x}] $c }
    }
}
# plot::HLine / VLine -- axis-parallel lines; DASH {on off} or {} for solid
proc plot::HLine {x0 x1 y c {dash {}}} {
    set k 0
    for {set x $x0} {$x <= $x1} {incr x; incr k} {
        if {[llength $dash] && ($k % ([lindex $dash 0] + [lindex $dash 1])) >= [lindex $dash 0]} continue
        Px $x $y $c
    }
}
proc plot::VLine {x y0 y1 c {dash {}}} {
    set k 0
    for {set y $y0} {$y <= $y1} {incr y; incr k} {
        if {[llength $dash] && ($k % ([lindex $dash 0] + [lindex $dash 1])) >= [lindex $dash 0]} continue
        Px $x $y $c
    }
}
# plot::Bres X0 Y0 X1 Y1 C LW -- Bresenham between integer points; LW 2 adds the pixel
# beside each (below for flat lines, right for steep ones); clipped per pixel
proc plot::Bres {x0 y0 x1 y1 c lw} {
    Canvas
    set dx [expr {abs($x1 - $x0)}]
    set dy [expr {-abs($y1 - $y0)}]
    set sx [expr {$x0 < $x1 ? 1 : -1}]
    set sy [expr {$y0 < $y1 ? 1 : -1}]
    set err [expr {$dx + $dy}]
    set ox [expr {$lw == 2 && $dx < -$dy ? 1 : 0}]
    set oy [expr {$lw == 2 && $ox == 0 ? 1 : 0}]
    variable dash
    variable dashk
    while 1 {
        if {[llength $dash]} {
            set off [expr {($dashk % ([lindex $dash 0] + [lindex $dash 1])) >= [lindex $dash 0]}]
            incr dashk
            if {$off} {
                if {$x0 == $x1 && $y0 == $y1} break
                set e2 [expr {2 * $err}]
                if {$e2 >= $dy} { incr err $dy; incr x0 $sx }
                if {$e2 <= $dx} { incr err $dx; incr y0 $sy }
                continue
            }
        }
        if {$x0 >= $cx0 && $x0 <= $cx1 && $y0 >= $cy0 && $y0 <= $cy1} {
            lset img [expr {$y0 * $W + $x0}] $c
        }
        if {$lw == 2} {
            set x [expr {$x0 + $ox}]
            set y [expr {$y0 + $oy}]
            if {$x >= $cx0 && $x <= $cx1 && $y >= $cy0 && $y <= $cy1} {
                lset img [expr {$y * $W + $x}] $c
            }
        }
        if {$x0 == $x1 && $y0 == $y1} break
        set e2 [expr {2 * $err}]
        if {$e2 >= $dy} { incr err $dy; incr x0 $sx }
        if {$e2 <= $dx} { incr err $dx; incr y0 $sy }
    }
}
# plot::Seg F AX0 AY0 AX1 AY1 C LW -- a segment between two axis-space points, clipped to the
# axis box before it is mapped to pixels (Liang-Barsky with each crossing computed from the
# nearer end, so that a point far outside, say 1e200, still gives the right direction and
# costs nothing), then drawn with Bresenham
proc plot::Seg {f x0 y0 x1 y1 c lw} {
    set xlo [dict get $f xlo]
    set xhi [dict get $f xhi]
    set ylo [dict get $f ylo]
    set yhi [dict get $f yhi]
    # t: from the first end (0) to the second (1); s = 1 - t, kept apart for accuracy
    set t0 0.0; set s0 1.0
    set t1 1.0; set s1 0.0
    foreach g0 [list [expr {$x0 - $xlo}] [expr {$xhi - $x0}] [expr {$y0 - $ylo}] [expr {$yhi - $y0}]] \
            g1 [list [expr {$x1 - $xlo}] [expr {$xhi - $x1}] [expr {$y1 - $ylo}] [expr {$yhi - $y1}]] {
        if {$g0 < 0 && $g1 < 0} return
        if {$g0 >= 0 && $g1 >= 0} continue
        set t [expr {$g0 / ($g0 - $g1)}]
        set s [expr {$g1 / ($g1 - $g0)}]
        if {$g0 < 0} {
            # entering: keep the latest entry
            if {($t >= 0.5 && $t0 >= 0.5) ? $s < $s0 : $t > $t0} { set t0 $t; set s0 $s }
        } else {
            # leaving: keep the earliest exit
            if {($t >= 0.5 && $t1 >= 0.5) ? $s > $s1 : $t < $t1} { set t1 $t; set s1 $s }
        }
    }
    if {($t0 >= 0.5 && $t1 >= 0.5) ? $s0 < $s1 : $t0 > $t1} return
    set dx [expr {$x1 - $x0}]
    set dy [expr {$y1 - $y0}]
    set p {}
    foreach t [list $t0 $t1] s [list $s0 $s1] {
        if {$t <= 0.5} {
            lappend p [expr {$x0 + $t * $dx}] [expr {$y0 + $t * $dy}]
        } else {
            lappend p [expr {$x1 - $s * $dx}] [expr {$y1 - $s * $dy}]
        }
    }
    lassign [MapA $f {*}[lrange $p 0 1]] px0 py0
    lassign [MapA $f {*}[lrange $p 2 3]] px1 py1
    Bres [expr {int(round($px0))}] [expr {int(round($py0))}] [expr {int(round($px1))}] [expr {int(round($py1))}] $c $lw
}
proc plot::Marker {x y c kind lw} {
    if {$kind eq "square"} {
        for {set j -2} {$j <= 2} {incr j} {
            for {set i -2} {$i <= 2} {incr i} { Px [expr {$x + $i}] [expr {$y + $j}] $c }
        }
    } else {
        Bres [expr {$x - 3}] [expr {$y - 3}] [expr {$x + 3}] [expr {$y + 3}] $c 1
        Bres [expr {$x - 3}] [expr {$y + 3}] [expr {$x + 3}] [expr {$y - 3}] $c 1
        if {$lw == 2} {
            Bres [expr {$x - 2}] [expr {$y - 3}] [expr {$x + 3}] [expr {$y + 2}] $c 1
            Bres [expr {$x - 3}] [expr {$y + 2}] [expr {$x + 2}] [expr {$y - 3}] $c 1
        }
    }
}
# plot::Text X Y S C ?BOLD? -- S with its top left corner at X Y
proc plot::Text {x y s c {bold 0}} {
    variable glyph
    set s [string map [list \u00b5 u \u03bc u \u00b0 o \u00b1 +- \u2212 - \u03a9 Ohm] $s]
    foreach ch [split $s ""] {
        scan $ch %c code
        if {$code < 32 || $code > 126} { set code 63 }
        foreach {dx dy} $glyph($code) {
            Px [expr {$x + $dx}] [expr {$y + $dy}] $c
            if {$bold} { Px [expr {$x + $dx + 1}] [expr {$y + $dy}] $c }
        }
        incr x [expr {$bold ? 7 : 6}]
    }
}
proc plot::TextMapped {s} {
    return [string map [list \u00b5 u \u03bc u \u00b0 o \u00b1 +- \u2212 - \u03a9 Ohm] $s]
}

# plot::Encode -- the image as PNG bytes
proc plot::Encode {} {
    variable img
    variable W
    variable H
    set raw ""
    set n [expr {$W - 1}]
    for {set y 0} {$y < $H} {incr y} {
        set b [expr {$y * $W}]
        append raw \0 [join [lrange $img $b [expr {$b + $n}]] ""]
    }
    set raw [encoding convertto iso8859-1 $raw]
    set png [binary format c8 {0x89 0x50 0x4e 0x47 0x0d 0x0a 0x1a 0x0a}]
    append png [Chunk IHDR [binary format IIccccc $W $H 8 2 0 0 0]]
    append png [Chunk IDAT [zlib compress $raw 9]]
    append png [Chunk IEND ""]
    return $png
}
proc plot::Chunk {type data} {
    return [binary format Ia4 [string length $data] $type]$data[binary format I [zlib crc32 $type$data]]
}

# plot::png FILE OPTIONS SERIES -- draw and write FILE; returns the frame
proc plot::png {file options series} {
    variable img
    variable W
    variable H
    variable C
    if {$file eq ""} { error "plot::png: no output file given" }
    if {[regexp {\s} $file]} {
        error "plot::png: the output path '$file' holds a blank; give a path without blanks"
    }
    set dir [file dirname $file]
    if {![file isdirectory $dir]} { error "plot::png: the folder '$dir' of '$file' does not exist" }
    set o [Options $options]
    set series [Series $o $series]
    set f [Layout $o $series]
    dict with f {}
    set W $width
    set H $height
    set img [lrepeat [expr {$W * $H}] $C(bg)]

    # grid and reference lines, inside the frame
    Clip [expr {$left + 1}] [expr {$top + 1}] [expr {$right - 1}] [expr {$bottom - 1}]
    if {[dict get $o grid]} {
        foreach v $xminor { VLine [expr {round([lindex [MapA $f $v 0] 0])}] $top $bottom $C(minor) }
        foreach v $yminor { HLine $left $right [expr {round([lindex [MapA $f 0 $v] 1])}] $C(minor) }
        foreach t $xticks { VLine [expr {round([lindex [MapA $f [lindex $t 0] 0] 0])}] $top $bottom $C(grid) }
        foreach t $yticks { HLine $left $right [expr {round([lindex [MapA $f 0 [lindex $t 0]] 1])}] $C(grid) }
    }
    foreach v [dict get $o hlines] {
        if {$ylog} { if {$v <= 0} continue; set v [expr {log10($v)}] }
        if {$v < $ylo || $v > $yhi} continue
        set py [expr {round([lindex [MapA $f 0 $v] 1])}]
        HLine $left $right $py $C(ref) {6 4}
    }
    foreach v [dict get $o vlines] {
        if {$xlog} { if {$v <= 0} continue; set v [expr {log10($v)}] }
        if {$v < $xlo || $v > $xhi} continue
        set px [expr {round([lindex [MapA $f $v 0] 0])}]
        VLine $px $top $bottom $C(ref) {6 4}
    }

    # the series, clipped to the frame (the frame lines included)
    Clip $left $top $right $bottom
    set inks {}
    set mx [expr {4.0 * ($xhi - $xlo) / ($right - $left)}]
    set my [expr {4.0 * ($yhi - $ylo) / ($bottom - $top)}]
    foreach s $series {
        set c [dict get $s rgb]
        dict set inks $c 1
        set lw [dict get $s lw]
        set st [dict get $s style]
        set prev {}
        set mp {}
        variable dash [expr {[dict get $s dash] ? {6 4} : {}}]
        variable dashk 0
        foreach {ax ay} [dict get $s pts] {
            if {$ax eq ""} { set prev {}; continue }
            if {$st ne "points" && [llength $prev]} { Seg $f {*}$prev $ax $ay $c $lw }
            set prev [list $ax $ay]
            # a marker only when its centre is within 4 pixels of the frame
            if {$ax >= $xlo - $mx && $ax <= $xhi + $mx && $ay >= $ylo - $my && $ay <= $yhi + $my} {
                lappend mp [MapA $f $ax $ay]
            }
        }
        set dash {}
        if {$st ne "line"} {
            foreach p $mp {
                lassign $p fx fy
                Marker [expr {int(round($fx))}] [expr {int(round($fy))}] $c [dict get $s marker] $lw
            }
        }
    }

    # the frame, ticks and tick labels
    Clip 0 0 [expr {$W - 1}] [expr {$H - 1}]
    HLine $left $right $top $C(fg)
    HLine $left $right $bottom $C(fg)
    VLine $left $top $bottom $C(fg)
    VLine $right $top $bottom $C(fg)
    foreach v $xminor {
        set px [expr {round([lindex [MapA $f $v 0] 0])}]
        VLine $px [expr {$bottom + 1}] [expr {$bottom + 2}] $C(fg)
    }
    foreach v $yminor {
        set py [expr {round([lindex [MapA $f 0 $v] 1])}]
        HLine [expr {$left - 2}] [expr {$left - 1}] $py $C(fg)
    }
    foreach t $xticks {
        lassign $t v lab
        set px [expr {round([lindex [MapA $f $v 0] 0])}]
        VLine $px [expr {$bottom + 1}] [expr {$bottom + 4}] $C(fg)
        Text [expr {$px - [TextWidth $lab] / 2}] [expr {$bottom + 8}] $lab $C(fg)
    }
    foreach t $yticks {
        lassign $t v lab
        set py [expr {round([lindex [MapA $f 0 $v] 1])}]
        HLine [expr {$left - 4}] [expr {$left - 1}] $py $C(fg)
        Text [expr {$left - 7 - [TextWidth $lab]}] [expr {$py - 3}] $lab $C(fg)
    }

    # the marks: a hollow square around the point, the text beside it on a white box (right of
    # the point, else left of it), inside the frame
    Clip [expr {$left + 1}] [expr {$top + 1}] [expr {$right - 1}] [expr {$bottom - 1}]
    foreach m [dict get $o marks] {
        lassign $m mx my mt
        if {($xlog && $mx <= 0) || ($ylog && $my <= 0)} continue
        set ax [expr {$xlog ? log10($mx) : $mx}]
        set ay [expr {$ylog ? log10($my) : $my}]
        if {$ax < $xlo || $ax > $xhi || $ay < $ylo || $ay > $yhi} continue
        lassign [MapA $f $ax $ay] fx fy
        set px [expr {int(round($fx))}]
        set py [expr {int(round($fy))}]
        HLine [expr {$px - 5}] [expr {$px + 5}] [expr {$py - 5}] $C(fg)
        HLine [expr {$px - 5}] [expr {$px + 5}] [expr {$py + 5}] $C(fg)
        VLine [expr {$px - 5}] [expr {$py - 5}] [expr {$py + 5}] $C(fg)
        VLine [expr {$px + 5}] [expr {$py - 5}] [expr {$py + 5}] $C(fg)
        set mt [TextMapped $mt]
        set tw [TextWidth $mt]
        set tx [expr {$px + 10}]
        if {$tx + $tw + 3 > $right} { set tx [expr {$px - 10 - $tw}] }
        if {$tx < $left + 3} { set tx [expr {$left + 3}] }
        set ty [expr {min(max($py - 3, $top + 4), $bottom - 11)}]
        Rect [expr {$tx - 2}] [expr {$ty - 2}] [expr {$tx + $tw + 1}] [expr {$ty + 8}] $C(bg)
        Text $tx $ty $mt $C(fg)
    }
    Clip 0 0 [expr {$W - 1}] [expr {$H - 1}]

    # title, axis labels
    set y 8
    set title [TextMapped [dict get $o title]]
    if {$title ne ""} {
        set tw [expr {7 * [string length $title] - 1}]
        set tx [expr {($left + $right - $tw) / 2}]
        if {$tx + $tw > $W - 8} { set tx [expr {$W - 8 - $tw}] }
        if {$tx < 8} { set tx 8 }
        Text $tx $y $title $C(fg) 1
        incr y 15
    }
    set yl [TextMapped [dict get $o ylabel]]
    if {$yl ne ""} { Text 8 $y $yl $C(fg) }
    set xl [TextMapped [dict get $o xlabel]]
    if {$xl ne ""} {
        set tx [expr {($left + $right - [TextWidth $xl]) / 2}]
        if {$tx < 8} { set tx 8 }
        Text $tx [expr {$H - 1 - 8 - 6}] $xl $C(fg)
    }

    # legend
    set named {}
    foreach s $series { if {[dict get $s name] ne ""} { lappend named $s } }
    set where [dict get $o legend]
    if {[llength $named] && $where ne "none"} {
        set tw 0
        foreach s $named { set tw [expr {max($tw, [TextWidth [TextMapped [dict get $s name]]])}] }
        set lw [expr {6 + 22 + 5 + $tw + 6}]
        set lh [expr {5 + 11 * [llength $named] + 2}]
        set cand {}
        foreach k {tr tl br bl} {
            set x0 [expr {[string index $k 1] eq "r" ? $right - 6 - $lw : $left + 6}]
            set y0 [expr {[string index $k 0] eq "t" ? $top + 6 : $bottom - 6 - $lh}]
            dict set cand $k [list $x0 $y0]
        }
        if {$where eq "auto"} {
            set best ""
            # the series pixels under the box and in a band of 6 pixels around it
            foreach k {tr tl br bl} {
                lassign [dict get $cand $k] x0 y0
                set n 0
                set xa [expr {max($x0 - 6, $left)}]
                set xb [expr {min($x0 + $lw + 5, $right)}]
                for {set y [expr {max($y0 - 6, $top)}]} {$y <= min($y0 + $lh + 5, $bottom)} {incr y} {
                    set b [expr {$y * $W}]
                    foreach p [lrange $img [expr {$b + $xa}] [expr {$b + $xb}]] {
                        if {[dict exists $inks $p]} { incr n }
                    }
                }
                if {$best eq "" || $n < $bestn} { set best $k; set bestn $n }
            }
            set where $best
        }
        lassign [dict get $cand $where] x0 y0
        Rect $x0 $y0 [expr {$x0 + $lw - 1}] [expr {$y0 + $lh - 1}] $C(bg)
        HLine $x0 [expr {$x0 + $lw - 1}] $y0 $C(legend)
        HLine $x0 [expr {$x0 + $lw - 1}] [expr {$y0 + $lh - 1}] $C(legend)
        VLine $x0 $y0 [expr {$y0 + $lh - 1}] $C(legend)
        VLine [expr {$x0 + $lw - 1}] $y0 [expr {$y0 + $lh - 1}] $C(legend)
        set y [expr {$y0 + 6}]
        foreach s $named {
            set c [dict get $s rgb]
            set my [expr {$y + 3}]
            if {[dict get $s style] ne "points"} {
                variable dash [expr {[dict get $s dash] ? {6 4} : {}}]
                variable dashk 0
                Bres [expr {$x0 + 6}] $my [expr {$x0 + 27}] $my $c [dict get $s lw]
                set dash {}
            }
            if {[dict get $s style] ne "line"} {
                Marker [expr {$x0 + 17}] $my $c [dict get $s marker] [dict get $s lw]
            }
            Text [expr {$x0 + 33}] $y [TextMapped [dict get $s name]] $C(fg)
            incr y 11
        }
    }

    # write it: to FILE.tmp, then renamed (no half-written FILE after an error)
    set png [Encode]
    set img {}
    set tmp $file.tmp
    if {[catch {
        set h [open $tmp w]
        fconfigure $h -translation binary
        puts -nonewline $h $png
        close $h
        file rename -force $tmp $file
    } msg]} {
        catch {close $h}
        catch {file delete $tmp}
        error "plot::png: cannot write '$file': $msg"
    }
    return $f
}

# ---------------------------------------------------------------------------------------
# plot::demo FILE ?KIND? -- a demo plot (idvg: log drain current; err: fit error in %;
# transfer: an inverter's transfer curve)
proc plot::demo {file {kind idvg}} {
    switch -- $kind {
        idvg {
            # an EKV-like nMOS: Id = Is * ln(1 + exp((Vgs - Vt) / (2 n Ut)))^2
            set vg {}; set meas {}; set fit {}
            for {set i 0} {$i <= 180} {incr i} {
                set v [expr {$i * 0.01}]
                lappend vg $v
                set q [expr {log(1 + exp(($v - 0.45) / (2 * 1.35 * 0.02585)))}]
                lappend fit [expr {2.4e-7 * $q * $q}]
            }
            set vm {}
            for {set i 0} {$i <= 36} {incr i} {
                set v [expr {$i * 0.05}]
                set q [expr {log(1 + exp(($v - 0.452) / (2 * 1.33 * 0.02585)))}]
                lappend vm $v
                lappend meas [expr {2.3e-7 * $q * $q * (1 + 0.03 * sin($i))}]
            }
            return [png $file {title "nfet_03v3 W/L = 2u/0.5u, Vds = 1.8 V" xlabel "Vgs (V)"
                ylabel "Id (A)" ylog 1} [list \
                [dict create name "simulated" x $vm y $meas style points color blue] \
                [dict create name "EKV fit" x $vg y $fit color red]]]
        }
        err {
            set vg {}; set e {}
            for {set i 0} {$i <= 36} {incr i} {
                set v [expr {$i * 0.05}]
                lappend vg $v
                lappend e [expr {1.6 * sin(3 * $v) * exp(-$v) + 0.2 * cos(7 * $v)}]
            }
            return [png $file {title "EKV fit error" xlabel "Vgs (V)" ylabel "error (%)" hlines {1 -1}
                ymin -2 ymax 2} [list [dict create name "(fit - sim) / sim" x $vg y $e style both]]]
        }
        transfer {
            set vi {}; set a {}; set b {}
            for {set i 0} {$i <= 330} {incr i} {
                set v [expr {$i * 0.01}]
                lappend vi $v
                lappend a [expr {1.65 - 1.65 * tanh(12 * ($v - 1.60))}]
                lappend b [expr {1.65 - 1.65 * tanh(9 * ($v - 1.45))}]
            }
            return [png $file {title "inverter transfer, VDD = 3.3 V" xlabel "Vin (V)" ylabel "Vout (V)"
                vlines {1.65} legend bl} [list \
                [dict create name "tt 27C" x $vi y $a] [dict create name "ss -40C" x $vi y $b]]]
        }
        default { error "plot::demo: unknown demo '$kind' (idvg, err or transfer)" }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3 || [lindex $argv 0] ne "DEMO"} {
        puts stderr "usage: tclsh flow/plot.tcl DEMO OUT.png ?idvg|err|transfer?"
        exit 2
    }
    if {[catch {plot::demo [lindex $argv 1] {*}[lrange $argv 2 end]} msg]} {
        puts stderr "error: $msg"
        exit 2
    }
    puts "wrote [lindex $argv 1]"
}
