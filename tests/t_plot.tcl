# t_plot.tcl -- the PNG plot library flow/plot.tcl. Sourced by tests/run.tcl.
#
# The file is a valid PNG (signature, IHDR, every chunk's CRC, IDAT inflating to exactly
# height*(1+3*width) bytes with filter 0 on every row, IEND); a known drawing has the series
# colour where the line must pass and background where it must not (by plot::map, and once
# by hand from the frame found in the image); the same input gives the same bytes, another
# input other bytes; a log axis skips non-positive values; what must be refused is refused
# (no plottable point, x and y of different lengths, non-numeric data, a blank in the path, a
# malformed mark or dash); a dashed series is 6 pixels on, 4 off; a mark is a hollow square
# with its text beside it and widens no axis;
# the command-line demo; the time a 640x420 plot of 300 points takes.
if {[selected plot]} {
    puts "== plot library"
    source [file join $root flow plot.tcl]
    set pdir [file join $out plot.Work]
    file delete -force $pdir
    file mkdir $pdir

    proc plot_t_slurp {f} {
        set h [open $f r]
        fconfigure $h -translation binary
        set d [read $h]
        close $h
        return $d
    }
    # plot_t_check FILE -- "" when FILE is a valid 8-bit RGB PNG as plot.tcl writes it, else
    # why not; sets ::plot_t(w) ::plot_t(h) ::plot_t(raw) (the inflated scanlines)
    proc plot_t_check {f} {
        global plot_t
        if {![file exists $f]} { return "no file $f" }
        set d [plot_t_slurp $f]
        if {[string range $d 0 7] ne [binary format c8 {0x89 0x50 0x4e 0x47 0x0d 0x0a 0x1a 0x0a}]} {
            return "bad signature"
        }
        set pos 8
        set types {}
        set idat ""
        while {$pos < [string length $d]} {
            if {[binary scan $d @${pos}Iua4 len type] != 2} { return "truncated chunk header at $pos" }
            set data [string range $d [expr {$pos + 8}] [expr {$pos + 8 + $len - 1}]]
            if {[string length $data] != $len} { return "chunk $type truncated" }
            if {[binary scan $d @[expr {$pos + 8 + $len}]Iu crc] != 1} { return "chunk $type: no CRC" }
            set want [expr {[zlib crc32 $type$data] & 0xffffffff}]
            if {$crc != $want} { return "chunk $type: CRC $crc, computed $want" }
            lappend types $type
            if {$type eq "IHDR"} {
                if {$len != 13} { return "IHDR of $len bytes" }
                binary scan $data IuIucucucucucu plot_t(w) plot_t(h) depth ctype comp filt inter
                if {$depth != 8 || $ctype != 2 || $comp != 0 || $filt != 0 || $inter != 0} {
                    return "IHDR depth $depth colour type $ctype compression $comp filter $filt interlace $inter"
                }
            }
            if {$type eq "IDAT"} { append idat $data }
            set pos [expr {$pos + 12 + $len}]
        }
        if {[lindex $types 0] ne "IHDR"} { return "first chunk is [lindex $types 0], not IHDR" }
        if {[lindex $types end] ne "IEND"} { return "last chunk is [lindex $types end], not IEND" }
        if {"IDAT" ni $types} { return "no IDAT" }
        if {$pos != [string length $d]} { return "bytes after IEND" }
        if {[catch {zlib decompress $idat} raw]} { return "IDAT does not inflate: $raw" }
        set n [expr {$plot_t(h) * (1 + 3 * $plot_t(w))}]
        if {[string length $raw] != $n} { return "IDAT inflates to [string length $raw] bytes, not $n" }
        for {set y 0} {$y < $plot_t(h)} {incr y} {
            binary scan $raw @[expr {$y * (1 + 3 * $plot_t(w))}]cu fb
            if {$fb != 0} { return "row $y has filter $fb" }
        }
        set plot_t(raw) $raw
        return ""
    }
    # plot_t_px X Y -- the colour at X Y of the last checked PNG, as rrggbb
    proc plot_t_px {x y} {
        global plot_t
        if {$x < 0 || $y < 0 || $x >= $plot_t(w) || $y >= $plot_t(h)} { return outside }
        binary scan $plot_t(raw) @[expr {$y * (1 + 3 * $plot_t(w)) + 1 + 3 * $x}]H6 c
        return $c
    }
    # plot_t_err SCRIPT -- the error message of SCRIPT ("no error" when it did not fail)
    proc plot_t_err {script} {
        if {[catch {uplevel #0 $script} msg]} { return $msg }
        return "no error"
    }

    # -- valid PNG files: a linear plot with two series, and a log plot
    set xs {}; set ys {}; set zs {}
    for {set i 0} {$i <= 60} {incr i} {
        lappend xs [expr {$i * 0.03}]
        lappend ys [expr {1e-9 * exp($i * 0.25)}]
        lappend zs [expr {sin($i * 0.1)}]
    }
    set f1 [file join $pdir Lin.Two.png]
    set why "plot::png failed"
    if {![catch {plot::png $f1 {title "two series" xlabel "Vgs (V)" ylabel "I (A)" hlines {0.5 -0.5}} \
            [list [dict create name exp x $xs y $ys style points] [dict create name sin x $xs y $zs]]} plot_msg]} {
        set why [plot_t_check $f1]
    } else { append why ": $plot_msg" }
    result plot/png_valid_linear [expr {$why eq "" && $plot_t(w) == 640 && $plot_t(h) == 420}] $why
    set f2 [file join $pdir Log.Id.png]
    set why "plot::png failed"
    if {![catch {plot::png $f2 {width 500 height 300 ylog 1 xlabel Vgs} [list [dict create name Id x $xs y $ys]]} plot_msg]} {
        set why [plot_t_check $f2]
    } else { append why ": $plot_msg" }
    result plot/png_valid_log_500x300 [expr {$why eq "" && $plot_t(w) == 500 && $plot_t(h) == 300}] \
        "$why (size [array get plot_t w] [array get plot_t h])"
    result plot/no_tmp_left [expr {![llength [glob -nocomplain -directory $pdir *.tmp]]}] \
        [glob -nocomplain -directory $pdir *.tmp]

    # -- a known drawing: a red step with fixed limits, no grid, no legend:
    #    (0,2) -> (4,2) -> (4,8) -> (10,8) on x 0..10, y 0..10
    set f3 [file join $pdir Known.png]
    set opts {width 400 height 300 xmin 0 xmax 10 ymin 0 ymax 10 grid 0 legend none}
    set ser [list [dict create name step x {0 4 4 10} y {2 2 8 8} color red lw 1]]
    set fr [plot::png $f3 $opts $ser]
    set why [plot_t_check $f3]
    result plot/known_valid [expr {$why eq ""}] $why
    set red [string tolower [dict get $plot::palette red]]
    set on {}
    foreach {x y} {0.5 2 1 2 2 2 3 2 3.9 2 4 2 4 3 4 5 4 7.5 4 8 5 8 7 8 9.5 8} { lappend on $x $y }
    set bad {}
    foreach {x y} $on {
        lassign [plot::map $fr $x $y] px py
        if {[plot_t_px $px $py] ne $red} { lappend bad "($x,$y)->($px,$py)=[plot_t_px $px $py]" }
    }
    result plot/known_line_pixels [expr {![llength $bad]}] "not the series colour $red: $bad"
    set bad {}
    foreach {x y} {2 5 7 5 7 3 1 7 8 1 2 9 6 4 9 6} {
        lassign [plot::map $fr $x $y] px py
        if {[plot_t_px $px $py] ne "ffffff"} { lappend bad "($x,$y)->($px,$py)=[plot_t_px $px $py]" }
    }
    result plot/known_background_pixels [expr {![llength $bad]}] "not background: $bad"
    # the pixel beside the 1-pixel line, above and below, is background
    set bad {}
    foreach {x y} {2 2 7 8} {
        lassign [plot::map $fr $x $y] px py
        foreach dy {-2 2} {
            if {[plot_t_px $px [expr {$py + $dy}]] ne "ffffff"} { lappend bad "($px,[expr {$py + $dy}])" }
        }
    }
    result plot/known_line_is_thin [expr {![llength $bad]}] "not background: $bad"
    # by hand: the frame found in the image (the first black pixel from the middle outwards),
    # then x = 4, y = 5 on the vertical step: px = left + 4/10 (right - left),
    # py = bottom - 5/10 (bottom - top)
    set cx [expr {$plot_t(w) / 2}]
    set cy [expr {$plot_t(h) / 2}]
    foreach {v var d axis} {cx L -1 x cx R 1 x cy T -1 y cy B 1 y} {
        set p [set $v]
        while {$p > 0 && $p < ($axis eq "x" ? $plot_t(w) : $plot_t(h)) - 1} {
            incr p $d
            # (not through expr: it would read 000000 as the number 0)
            if {$axis eq "x"} { set c [plot_t_px $p $cy] } else { set c [plot_t_px $cx $p] }
            if {$c eq "000000"} break
        }
        set $var $p
    }
    set hx [expr {round($L + 4.0 / 10.0 * ($R - $L))}]
    set hy [expr {round($B - 5.0 / 10.0 * ($B - $T))}]
    set ok [expr {[list $L $R $T $B] eq [list [dict get $fr left] [dict get $fr right] [dict get $fr top] [dict get $fr bottom]]
        && [plot_t_px $hx $hy] eq $red && [plot::map $fr 4 5] eq [list $hx $hy]
        && [plot_t_px [expr {$hx - 3}] $hy] eq "ffffff" && [plot_t_px [expr {$hx + 3}] $hy] eq "ffffff"}]
    result plot/known_by_hand $ok "frame in image $L..$R x $T..$B, frame [dict get $fr left]..[dict get $fr right] x [dict get $fr top]..[dict get $fr bottom]; (4,5) by hand ($hx,$hy)=[plot_t_px $hx $hy], plot::map [plot::map $fr 4 5]"
    # the limits given are the limits drawn; a point on a log axis at 0 maps to nothing
    result plot/map_limits [expr {[plot::map $fr 0 0] eq [list [dict get $fr left] [dict get $fr bottom]]
        && [plot::map $fr 10 10] eq [list [dict get $fr right] [dict get $fr top]]}] \
        "map 0 0 = [plot::map $fr 0 0], map 10 10 = [plot::map $fr 10 10]"

    # -- a point far outside the limits keeps the direction of its segment: from (-1e300, 1e300)
    #    to (0.5, 0.5) the line enters at (0, 1) and passes (0.25, 0.75) (Bresenham: +-1 pixel)
    set f9 [file join $pdir Far.png]
    set fr9 [plot::png $f9 {xmin 0 xmax 1 ymin 0 ymax 1 grid 0 legend none} \
        [list [dict create x {-1e300 0.5} y {1e300 0.5} color red lw 1]]]
    set why [plot_t_check $f9]
    foreach {x y} {0.1 0.9 0.25 0.75 0.4 0.6} {
        lassign [plot::map $fr9 $x $y] px py
        if {$red ni [list [plot_t_px $px [expr {$py - 1}]] [plot_t_px $px $py] [plot_t_px $px [expr {$py + 1}]]]} {
            append why " ($x,$y)->($px,$py) not red"
        }
    }
    lassign [plot::map $fr9 0.75 0.25] px py
    if {[plot_t_px $px $py] ne "ffffff"} { append why " drawn past (0.5,0.5)" }
    result plot/far_point_direction [expr {$why eq ""}] $why
    # -- a dashed reference line at y = 1: dash on at its 3rd pixel, off at its 8th
    set f10 [file join $pdir Hlines.png]
    set fr10 [plot::png $f10 {hlines {1 -1} ymin -2 ymax 2 grid 0} [list [dict create x {0 1} y {0 0.5}]]]
    set why [plot_t_check $f10]
    set py [lindex [plot::map $fr10 0 1] 1]
    set l [dict get $fr10 left]
    result plot/hlines_dashed [expr {$why eq "" && [plot_t_px [expr {$l + 2}] $py] eq "505050"
        && [plot_t_px [expr {$l + 7}] $py] eq "ffffff"}] \
        "$why at row $py: [plot_t_px [expr {$l + 2}] $py] [plot_t_px [expr {$l + 7}] $py]"

    # -- a dashed series: 6 pixels on, 4 off along its path (from its first point); the legend's
    #    sample dashed too
    set f11 [file join $pdir Dashed.png]
    set fr11 [plot::png $f11 {xmin 0 xmax 10 ymin 0 ymax 10 grid 0 legend none} \
        [list [dict create x {1 10} y {5 5} color red lw 1 dash 1]]]
    set why [plot_t_check $f11]
    lassign [plot::map $fr11 1 5] px0 py
    set pat ""
    for {set k 0} {$k < 20} {incr k} { append pat [expr {[plot_t_px [expr {$px0 + $k}] $py] eq $red ? "#" : "."}] }
    result plot/dash_pattern [expr {$why eq "" && $pat eq "######....######...."}] "$why pattern from the first point: $pat"
    set e [plot_t_err [list plot::png [file join $pdir Refused2.png] {} [list [dict create x {1 2} y {1 2} dash maybe]]]]
    result plot/dash_not_boolean_refused [regexp {dash of series 1 must be 0 or 1} $e] $e

    # -- a mark: a hollow square of 11 pixels around the point, its text to the right on a
    #    white box, inside the frame; a mark outside the axes is not drawn and widens nothing
    set f12 [file join $pdir Marked.png]
    set fr12 [plot::png $f12 {xmin 0 xmax 10 ymin 0 ymax 10 grid 0 legend none marks {{5 5 "worst 1.23 %"}}} \
        [list [dict create x {0 10} y {1 1} color red lw 1]]]
    set why [plot_t_check $f12]
    lassign [plot::map $fr12 5 5] px py
    foreach {dx dy want} {-5 0 000000 5 0 000000 0 -5 000000 0 5 000000 -3 -3 ffffff 0 0 ffffff 3 3 ffffff} {
        if {[plot_t_px [expr {$px + $dx}] [expr {$py + $dy}]] ne $want} { append why " ($dx,$dy) not $want" }
    }
    set ink 0
    for {set x [expr {$px + 10}]} {$x < $px + 10 + 6 * 12} {incr x} {
        for {set y [expr {$py - 3}]} {$y < $py + 5} {incr y} { if {[plot_t_px $x $y] eq "000000"} { incr ink } }
    }
    if {$ink < 40} { append why " the text right of the mark has $ink black pixels" }
    result plot/mark_drawn [expr {$why eq ""}] $why
    set fr13 [plot::frame {marks {{100 5 far}}} [list [dict create x {0 10} y {0 10}]]]
    result plot/mark_outside_widens_nothing [expr {[dict get $fr13 xmax] <= 10.0 + 1e-9}] "xmax [dict get $fr13 xmax]"
    set e [plot_t_err [list plot::png [file join $pdir Refused2.png] {marks {{1 2}}} [list [dict create x {1 2} y {1 2}]]]]
    result plot/mark_malformed_refused [regexp {option marks holds '1 2', not \{x y text\}} $e] $e
    set e [plot_t_err [list plot::png [file join $pdir Refused2.png] {marks {{1 abc t}}} [list [dict create x {1 2} y {1 2}]]]]
    result plot/mark_not_number_refused [regexp {option marks: y 'abc' is not a number} $e] $e

    # -- the same input, the same bytes; another input, other bytes
    set f4 [file join $pdir Again.png]
    plot::png $f4 $opts $ser
    result plot/same_input_same_bytes [expr {[plot_t_slurp $f3] eq [plot_t_slurp $f4]}] "$f3 and $f4 differ"
    plot::png $f4 $opts [list [dict create name step x {0 4 4 10} y {2 2 8 8.5} color red lw 1]]
    result plot/other_input_other_bytes [expr {[plot_t_slurp $f3] ne [plot_t_slurp $f4]}] "$f3 and $f4 are the same"
    plot::png $f4 [dict replace $opts title "a title"] $ser
    result plot/other_title_other_bytes [expr {[plot_t_slurp $f3] ne [plot_t_slurp $f4]}] "$f3 and $f4 are the same"

    # -- log axis: non-positive y skipped, the rest drawn
    set f5 [file join $pdir Log.Skip.png]
    set why ""
    if {[catch {plot::png $f5 {ylog 1 ymin 1e-4 ymax 1 xmin 0 xmax 5 grid 0 legend none} \
            [list [dict create name some x {1 2 3 4} y {-1 0 1e-3 1e-2} style points color blue]]} fr5]} {
        set why "refused: $fr5"
    } else {
        set why [plot_t_check $f5]
        set blue [string tolower [dict get $plot::palette blue]]
        foreach {x y} {3 1e-3 4 1e-2} {
            lassign [plot::map $fr5 $x $y] px py
            if {[plot_t_px $px $py] ne $blue} { append why " ($x,$y)->($px,$py)=[plot_t_px $px $py]" }
        }
        if {[plot::map $fr5 1 -1] ne "" || [plot::map $fr5 2 0] ne ""} { append why " non-positive y mapped" }
        # nothing drawn at x = 1 and 2 (where the skipped points are): the column is background
        foreach x {1 2} {
            set px [lindex [plot::map $fr5 $x 1e-2] 0]
            for {set y [expr {[dict get $fr5 top] + 1}]} {$y < [dict get $fr5 bottom]} {incr y} {
                if {[plot_t_px $px $y] ne "ffffff"} { append why " x=$x drawn at row $y"; break }
            }
        }
    }
    result plot/log_skips_nonpositive [expr {$why eq ""}] $why
    # auto log limits are whole decades
    set fr6 [plot::frame {ylog 1} [list [dict create x {1 2 3} y {2e-6 0 3e-4}]]]
    result plot/log_auto_decades [expr {abs([dict get $fr6 ymin] / 1e-6 - 1) < 1e-9 && abs([dict get $fr6 ymax] / 1e-3 - 1) < 1e-9
        && [lsearch -exact [lmap t [dict get $fr6 yticks] {lindex $t 1}] 10u] >= 0}] \
        "ymin [dict get $fr6 ymin] ymax [dict get $fr6 ymax] ticks [dict get $fr6 yticks]"

    # -- what must be refused
    set f7 [file join $pdir Refused.png]
    set e [plot_t_err [list plot::png $f7 {ylog 1} [list [dict create name neg x {1 2 3} y {0 -1 -2}]]]]
    result plot/log_none_plottable_refused [regexp {series 'neg' has no plottable point} $e] $e
    set e [plot_t_err [list plot::png $f7 {} [list [dict create name ok x {1 2} y {1 2}] [dict create name mm x {1 2 3} y {1 2}]]]]
    result plot/length_mismatch_refused [regexp {series 'mm': x has 3 values but y has 2} $e] $e
    set e [plot_t_err [list plot::png $f7 {} [list [dict create name txt x {1 2 3} y {1 abc 3}]]]]
    result plot/non_numeric_refused [regexp {series 'txt': y value 2 'abc' is not a number} $e] $e
    set e [plot_t_err [list plot::png $f7 {} [list [dict create x {1 2 3} y {1 NaN 3}]]]]
    result plot/nan_refused [regexp {series 1: y value 2 'NaN' is not a number} $e] $e
    set e [plot_t_err [list plot::png $f7 {} [list [dict create name empty x {} y {}]]]]
    result plot/empty_series_refused [regexp {series 'empty' has no plottable point} $e] $e
    set e [plot_t_err [list plot::png [file join $pdir "With Blank.png"] {} [list [dict create x {1 2} y {1 2}]]]]
    result plot/blank_in_path_refused [expr {[regexp {holds a blank} $e] && ![file exists [file join $pdir "With Blank.png"]]}] $e
    set e [plot_t_err [list plot::png $f7 {colour red} [list [dict create x {1 2} y {1 2}]]]]
    result plot/unknown_option_refused [regexp {unknown option 'colour'} $e] $e
    set e [plot_t_err [list plot::png $f7 {xmin 3 xmax 1} [list [dict create x {1 2} y {1 2}]]]]
    result plot/reversed_limits_refused [regexp {xmin \(3.0\) must be below xmax} $e] $e
    set e [plot_t_err [list plot::png $f7 {legend middle} [list [dict create x {1 2} y {1 2}]]]]
    result plot/bad_legend_refused [regexp {legend must be auto} $e] $e
    result plot/refused_wrote_nothing [expr {![file exists $f7]}] "$f7 exists"

    # -- the command line
    set f8 [file join $pdir Demo.Cli.png]
    want plot/cli_demo [sh {} $tcl [file join $root flow plot.tcl] DEMO $f8] 0 {wrote .*Demo.Cli.png}
    set why [plot_t_check $f8]
    result plot/cli_demo_valid [expr {$why eq ""}] $why
    want plot/cli_usage [sh {} $tcl [file join $root flow plot.tcl]] 2 {usage: tclsh flow/plot.tcl DEMO OUT.png}

    # -- speed: 640x420, 300 points, lines and markers
    set xs {}; set ys {}
    for {set i 0} {$i < 300} {incr i} { lappend xs [expr {$i * 0.01}]; lappend ys [expr {sin($i * 0.05)}] }
    set plot_t0 [clock milliseconds]
    plot::png [file join $pdir Speed.png] {title speed xlabel x ylabel y} [list [dict create name s x $xs y $ys style both]]
    set ms [expr {[clock milliseconds] - $plot_t0}]
    result plot/speed_640x420_300pts [expr {$ms < 2000}] "$ms ms"
}
