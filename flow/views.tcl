#!/usr/bin/env tclsh
# views.tcl -- the SVG view of every schematic of a block (xschem/*.sch: the cell and its
# benches), exported headless by xschem and committed beside the schematic (xschem/NAME.svg);
# the datasheet shows them.
#
#   tclsh flow/views.tcl ?-check? ?BLOCK ...?
#
# BLOCK: a block name (blocks/BLOCK) or a block folder (a copy, a test case); none: every block
# of blocks/*/block.tcl (tests/cases/edge/edgecell, a test fixture without a datasheet, only when
# named). xschem reads the rc file of the block's kit (block(kit), or $MR_KIT): kit::path
# xschemrc, as mr::xschem_netlist does.
#   write (default): every view is exported to a scratch folder first; only when all of them
#       were exported are the changed ones written (an unchanged file is not touched) and a view
#       whose schematic is gone (xschem/NAME.svg without NAME.sch) removed.
#   -check: the same export, compared byte for byte with the committed views; writes nothing.
# Exit 0 pass; 1 (-check) a view stale, missing or without its schematic (each named; 'make
# views' rewrites them: a view not there is not the current view, a miss like a stale one); 2 bad
# input (no such block, no block.tcl, no schematic, a schematic this script cannot read or whose
# symbol xschem cannot find, a bad option); 3 nokit; 4 not judged (xschem is missing, failed or
# wrote no SVG, an empty one, or one that is not the SVG xschem writes: an element this script
# cannot bound; a committed view that another xschem version wrote, which writes other bytes:
# each view names its xschem in a comment). The last line is the verdict ('views: ...').
#
# How a view is made (xschem 3.4.7, measured):
# - `xschem --svg --plotfile` frames the drawing with zoom_full, whose box leaves out the
#   schematic's own texts when there is no X server (they count only with X): a bench's
#   description was dropped whole and a note cut at the edge. The frame is therefore given:
#   `xschem print svg FILE W H X1 Y1 X2 Y2` (--command) over every instance's box (xschem
#   instance_bbox) and the schematic's wires, lines, boxes, polygons, arcs and texts (read here
#   from the .sch, texts generously); then the canvas is cropped to what the SVG draws (a
#   viewBox; text widths from DejaVu Sans' advances, the widest common sans) with a margin.
# - `--tcl 'set line_width 1.3'` changes nothing headless (stroke 0.24 whatever line_width is:
#   xschem's fallback); `xschem line_width 1.3` in --command does (stroke 1.56). Light colours:
#   dark_colorscheme 0 (a datasheet is read on white); no grid.
# - The output must be the same bytes on every machine and from any checkout path: xschem runs
#   in the schematic's folder (as for netlists) with HOME a private folder (it writes
#   $HOME/.xschem; a user's own settings never reach a view), TZ=UTC, its undo in memory (no
#   undo folder: runs of other users at the same second do not collide); a path that a text shows
#   is written relative (the block folder as blocks/NAME, the checkout as '.', the kit's root
#   as $PDK_ROOT, HOME as ~) before the crop measures it, and the schematic's file date (what
#   devices/title.sym shows) is left out. The frame's sides are multiples of the scale's
#   denominator: the zoom is one double whatever the frame, and a path text of another length
#   moves nothing else (one aligned right or centred would: none is). Two exports of one
#   schematic, and exports from two paths with other file dates, are byte-identical
#   (tests/t_views.tcl).

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] kit.tcl]

namespace eval views {
    # the view's scale, SVG pixels a schematic unit, as NUM/DEN (lab_pin's 0.33 text: 10 px): the
    # frame's sides are multiples of DEN, so xschem's zoom (side / pixels) is the same double for
    # every frame, and a drawing's coordinates do not move when a text grows to the right
    variable scale_num 3
    variable scale_den 5
    # schematic units around the first frame (it only has to hold everything; the crop is tight)
    variable frame_margin 60
    # pixels around what the SVG draws, after the crop
    variable crop_margin 10
    # DejaVu Sans advance widths (em), a little over each class's widest (measured with
    # rsvg-convert); any other character 1.05 em; Monospace (DejaVu Sans Mono) 0.61 em
    variable cw
    array set cw {}
    foreach {w chars} [list \
        0.35 " '.,j|:;il-/\\" \
        0.43 "f!()\[\]ItJ" \
        0.56 "\"`r*_szc?x" \
        0.61 "vyeaok" \
        0.65 "1\{\}\$0123456789bdgpqhnu" \
        0.70 "SLYPTFZ" \
        0.77 "XABEVKRC" \
        0.84 "DGOQ#+<=>^~U" \
        0.89 "wHN&" \
        1.05 "%m@MW"] {
        foreach c [split $chars ""] { set cw($c) $w }
    }
}

# views::bytes PATH -- a file's bytes; views::utf8 PATH -- a file read as UTF-8 (xschem writes a
# schematic's texts as they are in it; the same bytes whatever the locale)
proc views::bytes {path} { set f [open $path r]; fconfigure $f -translation binary; set s [read $f]; close $f; return $s }
proc views::utf8 {path} { set f [open $path r]; fconfigure $f -encoding utf-8 -translation lf; set s [read $f]; close $f; return $s }

proc views::usage {} { mr::die 2 "usage: tclsh flow/views.tcl ?-check? ?BLOCK|BLOCKDIR ...?" }

# views::shown PATH -- PATH as a message names it: relative to the checkout when inside it
proc views::shown {path} {
    set r $mr::root/
    if {[string first $r $path] == 0} { return [string range $path [string length $r] end] }
    return $path
}

# views::sch_frame SCH -- the box of the schematic's own drawing and texts (instances aside:
# xschem gives their boxes), generously: {x1 y1 x2 y2}, or "" when it has none. A file that
# is not an xschem schematic as read here is bad input (2).
proc views::sch_frame {sch} {
    set text [views::utf8 $sch]
    if {![string is list $text]} { mr::die 2 "error: $sch: not an xschem schematic (unbalanced braces)" }
    set n [llength $text]
    set box {}
    set i 0
    set depth 0
    while {$i < $n} {
        set tag [lindex $text $i]
        switch -- $tag {
            \[ { incr depth; incr i; continue }
            \] { incr depth -1; incr i; continue }
            v - G - K - V - S - E - F { set k 1 }
            N { set k 5 }
            L - B - C { set k 6 }
            A { set k 7 }
            T { set k 8 }
            P {
                set np [lindex $text [expr {$i + 2}]]
                if {![string is integer -strict $np] || $np < 0} { mr::die 2 "error: $sch: polygon with '$np' points" }
                set k [expr {3 + 2 * $np}]
            }
            default { mr::die 2 "error: $sch: unknown record '[string range $tag 0 20]' (not an xschem schematic as views.tcl reads it)" }
        }
        set f [lrange $text [expr {$i + 1}] [expr {$i + $k}]]
        if {[llength $f] != $k} { mr::die 2 "error: $sch: record $tag cut short" }
        incr i [expr {$k + 1}]
        # an embedded symbol's own drawing lies inside its instance's box
        if {$depth || $tag in {v G K V S E F C}} continue
        set pts {}
        switch -- $tag {
            N { set pts [lrange $f 0 3] }
            L - B { set pts [lrange $f 1 4] }
            P { set pts [lrange $f 2 end-1] }
            A {
                lassign $f - x y r
                if {![string is double -strict $x] || ![string is double -strict $y] || ![string is double -strict $r]} {
                    mr::die 2 "error: $sch: arc '$x $y $r'"
                }
                set pts [list [expr {$x - $r}] [expr {$y - $r}] [expr {$x + $r}] [expr {$y + $r}]]
            }
            T {
                lassign $f txt x y - - xs ys
                foreach v [list $x $y $xs $ys] {
                    if {![string is double -strict $v]} { mr::die 2 "error: $sch: text at '$x $y' size '$xs $ys'" }
                }
                # one em is 52 units a unit of scale; a char at most an em, a line 1.2 em: the
                # text lies within that far of its anchor whatever its rotation and alignment
                set em [expr {52.0 * max(abs($xs), abs($ys))}]
                set long 1
                set lines [split $txt \n]
                foreach l $lines { set long [expr {max($long, [string length $l])}] }
                set r [expr {$em * max($long, 1.2 * [llength $lines])}]
                set pts [list [expr {$x - $r}] [expr {$y - $r}] [expr {$x + $r}] [expr {$y + $r}]]
            }
        }
        foreach {x y} $pts {
            if {![string is double -strict $x] || ![string is double -strict $y]} { mr::die 2 "error: $sch: record $tag: coordinate '$x $y'" }
            set box [views::grow $box $x $y]
        }
    }
    return $box
}

# views::grow BOX X Y -- the box {x1 y1 x2 y2} grown to hold the point (a point's own box when
# BOX is empty)
proc views::grow {box x y} {
    if {![llength $box]} { return [list $x $y $x $y] }
    lassign $box a b c d
    return [list [expr {min($a, $x)}] [expr {min($b, $y)}] [expr {max($c, $x)}] [expr {max($d, $y)}]]
}

# views::export SCH OUT RC -- xschem exports SCH to OUT (raw, before the crop). Returns "" or
# the reason it could not (not judged).
proc views::export {sch out rc} {
    variable scale_num
    variable scale_den
    variable frame_margin
    set script [file rootname $out].xschem.tcl
    set errf [file rootname $out].err
    file delete -force $out $errf
    # runs inside xschem (--command): the frame over every instance and the schematic's own
    # drawing, then the export. Anything it cannot do goes to ERRF (no view is written).
    mr::spit $script [string map [list @OUT@ [list $out] @ERR@ [list $errf] @FRAME@ [list [views::sch_frame $sch]] \
        @NUM@ $scale_num @DEN@ $scale_den @MARGIN@ $frame_margin] {
# written by flow/views.tcl: frame and export one view (xschem --command)
set out @OUT@
set errf @ERR@
set frame @FRAME@
proc views_fail {msg} { global errf; set f [open $errf w]; puts $f $msg; close $f }
if {[catch {
    set n [xschem get instances]
    for {set i 0} {$i < $n} {incr i} {
        if {[xschem getprop instance $i cell::type] eq "missing"} {
            error "bad: symbol [xschem getprop instance $i cell::name] of instance [xschem getprop instance $i name] not found (xschem would draw a placeholder)"
        }
        if {![regexp {Instance: (\S+) (\S+) (\S+) (\S+)} [xschem instance_bbox $i] -> a b c d]} {
            error "xschem instance_bbox $i: no box"
        }
        if {![llength $frame]} { set frame [list $a $b $c $d]; continue }
        lassign $frame x1 y1 x2 y2
        set frame [list [expr {min($x1, $a)}] [expr {min($y1, $b)}] [expr {max($x2, $c)}] [expr {max($y2, $d)}]]
    }
    if {![llength $frame]} { error "nothing drawn (no instance, wire, line or text)" }
    lassign $frame x1 y1 x2 y2
    set x1 [expr {int(floor($x1 - @MARGIN@))}]
    set y1 [expr {int(floor($y1 - @MARGIN@))}]
    set x2 [expr {$x1 + @DEN@ * int(ceil(($x2 + @MARGIN@ - $x1) / double(@DEN@)))}]
    set y2 [expr {$y1 + @DEN@ * int(ceil(($y2 + @MARGIN@ - $y1) / double(@DEN@)))}]
    xschem line_width 1.3
    xschem print svg $out [expr {($x2 - $x1) * @NUM@ / @DEN@}] [expr {($y2 - $y1) * @NUM@ / @DEN@}] $x1 $y1 $x2 $y2
} msg]} { views_fail $msg }
}]
    set dir [file dirname $sch]
    set cwd [pwd]
    cd $dir
    set st [catch {exec xschem -x -q --rcfile $rc \
        --tcl {set dark_colorscheme 0; set change_lw 0; set draw_grid 0; set undo_type memory} \
        --command [list source $script] [file tail $sch] 2>@1} msg opts]
    cd $cwd
    if {[file exists $errf]} {
        set e [string trim [mr::slurp $errf]]
        if {[regsub {^bad: } $e "" e]} { file delete -force $views::scratch; mr::die 2 "error: $sch: $e" }
        return "xschem could not export it: $e"
    }
    if {$st} {
        set ec [dict get $opts -errorcode]
        set how [expr {[lindex $ec 0] eq "CHILDSTATUS" ? "exited [lindex $ec 2]" : "did not run"}]
        return "xschem $how: [string range [string trim [regsub {\s*child process exited abnormally$} $msg ""]] 0 400]"
    }
    if {![file exists $out]} { return "xschem wrote no SVG (exit 0)[expr {[string trim $msg] ne "" ? ": [string range [string trim $msg] 0 400]" : ""}]" }
    if {[file size $out] == 0} { return "xschem wrote an empty SVG" }
    return ""
}

# views::textbox ATTRS CONTENT -- {x1 y1 x2 y2} of a <text> as xschem writes it
proc views::textbox {attrs content} {
    variable cw
    set num {-?[0-9.]+(?:e[-+]?[0-9]+)?}
    if {![regexp "font-size=\"($num)\"" $attrs -> fs]} { error "text without font-size" }
    if {![regexp "transform=\"translate\\(($num), ($num)\\)( rotate\\((\\d+)\\))?\"" $attrs -> tx ty - rot]} {
        error "text without translate()"
    }
    if {[regexp {text-anchor|dominant-baseline|dx=|dy=|textLength|<tspan} $attrs]} { error "text attribute not bounded here" }
    set s [string map {&lt; < &gt; > &amp; & &quot; \" &apos; '} $content]
    if {[regexp {font-family:\s*Monospace} $attrs]} {
        set w [expr {0.61 * [string length $s]}]
    } else {
        set w 0.0
        foreach c [split $s ""] { set w [expr {$w + ([info exists cw($c)] ? $cw($c) : 1.05)}] }
    }
    if {[regexp {font-weight="(bold|bolder|[6-9]00)"} $attrs]} { set w [expr {$w * 1.1}] }
    set w [expr {$w * $fs}]
    # ascent and descent of DejaVu Sans (0.93, 0.24 em), a little over
    set a [expr {0.95 * $fs}]
    set d [expr {0.25 * $fs}]
    if {$rot eq ""} { set rot 0 }
    # the text's own box (advance along +x, ascent up) turned by rotate(ROT) about the anchor
    switch -- [expr {$rot % 360}] {
        0   { return [list $tx [expr {$ty - $a}] [expr {$tx + $w}] [expr {$ty + $d}]] }
        90  { return [list [expr {$tx - $d}] $ty [expr {$tx + $a}] [expr {$ty + $w}]] }
        180 { return [list [expr {$tx - $w}] [expr {$ty - $d}] $tx [expr {$ty + $a}]] }
        270 { return [list [expr {$tx - $a}] [expr {$ty - $w}] [expr {$tx + $d}] $ty] }
        default { error "text rotated by $rot" }
    }
}

# views::pathbox D -- {x1 y1 x2 y2} of a path's points (absolute M L C Q A Z, as xschem writes)
proc views::pathbox {d} {
    set toks [regexp -all -inline {[A-Za-z]|-?[0-9.]+(?:e[-+]?[0-9]+)?} $d]
    set pts {}
    set cmd ""
    set i 0
    set n [llength $toks]
    while {$i < $n} {
        set t [lindex $toks $i]
        if {[string is alpha $t]} { set cmd $t; incr i; if {$cmd in {Z z}} { continue }; if {$cmd ni {M L C Q A}} { error "path command '$cmd'" }; continue }
        switch -- $cmd {
            M - L - C - Q { lappend pts {*}[lrange $toks $i [expr {$i + 1}]]; incr i 2 }
            A {
                # rx ry rotation large sweep x y: the end point, and the arc within r of it
                lassign [lrange $toks $i [expr {$i + 6}]] rx ry - - - x y
                set r [expr {max($rx, $ry)}]
                lappend pts [expr {$x - 2 * $r}] [expr {$y - 2 * $r}] [expr {$x + 2 * $r}] [expr {$y + 2 * $r}]
                incr i 7
            }
            default { error "path data without a command" }
        }
    }
    if {[llength $pts] < 2 || [llength $pts] % 2} { error "path with no whole point" }
    set box {}
    foreach {x y} $pts {
        if {![string is double -strict $x] || ![string is double -strict $y]} { error "path point '$x $y'" }
        set box [views::grow $box $x $y]
    }
    return $box
}

# views::finish RAW SCH BLOCKDIR -- the view as committed: RAW (xschem's SVG of SCH) cropped to
# what it draws, paths relative, no file date. Throws "not judged: WHY" when RAW is not the SVG
# xschem writes, or draws nothing.
proc views::finish {raw sch bdir} {
    variable crop_margin
    # a path a text shows, relative: the block folder, the checkout, the kit's root, HOME (first:
    # the crop measures the texts as committed)
    set map {}
    set bname [file tail $bdir]
    foreach {p as} [list $bdir blocks/$bname $mr::root . \
            [expr {[info exists ::env(PDK_ROOT)] ? [file normalize $::env(PDK_ROOT)] : ""}] {$PDK_ROOT} \
            [expr {[info exists views::home] ? $views::home : ""}] ~] {
        if {[string length $p] > 1} { lappend map $p $as }
    }
    # the schematic's file date (@time_last_modified: devices/title.sym shows it) differs from
    # checkout to checkout: left out (xschem writes it thus, TZ=UTC)
    lappend map [clock format [file mtime $sch] -format {%Y-%m-%d  %H:%M:%S} -gmt 1] ""
    # the longest first: the block folder inside the checkout before the checkout
    set pairs [lsort -decreasing -command {apply {{a b} {expr {[string length [lindex $a 0]] - [string length [lindex $b 0]]}}}} \
        [lmap {p as} $map {list $p $as}]]
    set raw [string map [concat {*}$pairs] $raw]
    set lines [split [string trimright $raw \n] \n]
    if {[llength $lines] < 4} { error "not judged: an SVG of [llength $lines] lines" }
    set head [lindex $lines 0]
    if {![regexp {^<svg [^>]*width="[0-9.]+" height="[0-9.]+"[^>]*>$} $head]} { error "not judged: no <svg width height> header: [string range $head 0 80]" }
    if {[lindex $lines end] ne "</svg>"} { error "not judged: the SVG does not end with </svg> (cut short?)" }
    set num {-?[0-9.]+(?:e[-+]?[0-9]+)?}
    set box {}
    set lw 0.0
    set bg -1
    set instyle 0
    set i 0
    foreach l [lrange $lines 1 end-1] {
        incr i
        if {$instyle} {
            if {$l eq "</style>"} { set instyle 0 }
            if {[regexp "stroke-width:\\s*($num)" $l -> w]} { set lw [expr {max($lw, $w)}] }
            continue
        }
        if {[regexp {^<style[ >]} $l]} { set instyle 1; continue }
        if {[catch {
            set b {}
            if {[regexp {^<text ([^>]*)>(.*)</text>$} $l -> attrs content]} {
                set b [views::textbox $attrs $content]
            } elseif {[regexp {^<path ([^>]*)/>$} $l -> attrs]} {
                if {![regexp {\sd="([^"]*)"} " $attrs" -> d]} { error "path without d" }
                set b [views::pathbox $d]
                if {[regexp "stroke-width:\\s*($num)" $attrs -> w]} { set lw [expr {max($lw, $w)}] }
            } elseif {[regexp {^<circle ([^>]*)/>$} $l -> attrs]} {
                if {![regexp "cx=\"($num)\"" $attrs -> cx] || ![regexp "cy=\"($num)\"" $attrs -> cy] || ![regexp "\\sr=\"($num)\"" " $attrs" -> r]} { error "circle without cx cy r" }
                set b [list [expr {$cx - $r}] [expr {$cy - $r}] [expr {$cx + $r}] [expr {$cy + $r}]]
            } elseif {$bg < 0 && [regexp {^<rect class="l0" x="0" y="0" width="[0-9.]+" height="[0-9.]+"/>$} $l]} {
                # the background (xschem's first rect, the canvas): set to the crop below
                set bg $i
            } elseif {[regexp {^<rect ([^>]*)/>$} $l -> attrs]} {
                foreach k {x y width height} {
                    if {![regexp "\\s$k=\"($num)\"" " $attrs" -> v($k)]} { error "rect without $k" }
                }
                set b [list $v(x) $v(y) [expr {$v(x) + $v(width)}] [expr {$v(y) + $v(height)}]]
            } else {
                error "an element this script cannot bound"
            }
            if {[llength $b]} {
                if {![llength $box]} { set box $b } else {
                    lassign $box a c e f
                    lassign $b p q r s
                    set box [list [expr {min($a, $p)}] [expr {min($c, $q)}] [expr {max($e, $r)}] [expr {max($f, $s)}]]
                }
            }
        } why]} {
            error "not judged: SVG line [expr {$i + 1}]: $why: [string range $l 0 80]"
        }
    }
    if {$instyle} { error "not judged: the SVG's <style> is not closed" }
    if {$bg < 0} { error "not judged: no background <rect class=\"l0\"> (not the SVG xschem writes)" }
    if {![llength $box]} { error "not judged: an empty view (the SVG draws nothing)" }
    lassign $box x1 y1 x2 y2
    set m [expr {$crop_margin + $lw}]
    set vx [expr {int(floor($x1 - $m))}]
    set vy [expr {int(floor($y1 - $m))}]
    set vw [expr {int(ceil($x2 + $m)) - $vx}]
    set vh [expr {int(ceil($y2 + $m)) - $vy}]
    regsub {width="[0-9.]+" height="[0-9.]+"} $head "width=\"$vw\" height=\"$vh\" viewBox=\"$vx $vy $vw $vh\"" head
    # which xschem wrote it: another version writes other bytes (-check: not judged, not stale)
    lset lines 0 "$head\n<!-- xschem $views::version, flow/views.tcl -->"
    lset lines $bg "<rect class=\"l0\" x=\"$vx\" y=\"$vy\" width=\"$vw\" height=\"$vh\"/>"
    return [join $lines \n]\n
}

# ---- arguments
set check 0
set blocks {}
foreach a $argv {
    if {$a eq "-check"} { set check 1; continue }
    if {[string index $a 0] eq "-"} { views::usage }
    lappend blocks $a
}
if {![llength $blocks]} {
    foreach c [lsort [glob -nocomplain [file join $mr::root blocks * block.tcl]]] { lappend blocks [file tail [file dirname $c]] }
    if {![llength $blocks]} { mr::die 2 "error: no block (no blocks/*/block.tcl)" }
}

# ---- every block's input and kit first: bad input and nokit stop before anything is run
set jobs {}
foreach b $blocks {
    set bdir [mr::blockdir $b]
    mr::check_path $bdir "the block folder"
    set cfg [file join $bdir block.tcl]
    if {![file exists $cfg]} { mr::die 2 "error: $cfg: no such block configuration (block '$b')" }
    if {[catch {mr::peek $cfg} d]} { mr::die 2 "error: $cfg: $d" }
    if {![dict exists $d block kit]} { mr::die 2 "error: $cfg: block(kit) is not set" }
    kit::require [kit::select [dict get $d block kit]]
    set rc [kit::path xschemrc]
    set schs [lsort [glob -nocomplain -type f [file join $bdir xschem *.sch]]]
    if {![llength $schs]} { mr::die 2 "error: [file join $bdir xschem]: no schematic (*.sch) of block '[file tail $bdir]'" }
    foreach s $schs { views::sch_frame $s }
    lappend jobs [list $bdir $rc $schs]
}

# ---- export every view to the scratch folder
set t0 [clock milliseconds]
set scratch [mr::scratch]
set views::scratch $scratch
file mkdir $scratch
# the xschem that writes the views (its bytes are its version's)
if {[auto_execok xschem] eq ""} {
    file delete -force $scratch
    puts "views: NOT JUDGED: xschem is not on PATH (flow/install-deps.sh --check names where it comes from)"
    exit 4
}
if {[catch {exec xschem -v 2>@1} vout] && ![regexp {XSCHEM V\S+} $vout]} { set vout "" }
if {![regexp {XSCHEM V(\S+)} $vout -> views::version]} {
    file delete -force $scratch
    puts "views: NOT JUDGED: 'xschem -v' gave no version ([string range [string trim $vout] 0 200])"
    exit 4
}
set views::home [file join $scratch home]
file mkdir $views::home
set env(HOME) $views::home
set env(TZ) UTC
set notjudged {}
set made {}
set k 0
foreach job $jobs {
    lassign $job bdir rc schs
    foreach sch $schs {
        set raw [file join $scratch [incr k]-[file rootname [file tail $sch]].raw.svg]
        set why [views::export $sch $raw $rc]
        set svg [file rootname $sch].svg
        if {$why eq ""} {
            if {[catch {views::finish [views::utf8 $raw] $sch $bdir} text]} {
                set why [regsub {^not judged: } $text ""]
                if {$why eq $text} { set why "crashed: $text" }
            }
        }
        if {$why ne ""} {
            puts "NOT JUDGED [views::shown $svg]: $why"
            lappend notjudged [views::shown $svg]
            continue
        }
        lappend made $svg $text
    }
}

# views without a schematic (a schematic renamed or removed)
set orphans {}
foreach job $jobs {
    lassign $job bdir
    foreach v [lsort [glob -nocomplain -type f [file join $bdir xschem *.svg]]] {
        if {![file exists [file rootname $v].sch]} { lappend orphans $v }
    }
}
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
set names [join [lmap j $jobs {file tail [lindex $j 0]}] {, }]

if {$check} {
    set stale {}
    foreach {svg text} $made {
        if {![file exists $svg]} {
            puts "MISSING [views::shown $svg]: no view of [file tail [file rootname $svg]].sch (make views writes it)"
            lappend stale [views::shown $svg]
        } elseif {[views::bytes $svg] ne [encoding convertto utf-8 $text]} {
            set was ""
            regexp {^[^\n]*\n<!-- xschem (\S+), flow/views.tcl -->} [views::bytes $svg] -> was
            if {$was ne "" && $was ne $views::version} {
                puts "NOT JUDGED [views::shown $svg]: exported by xschem $was, this is xschem $views::version (each version writes its own bytes: judge with $was, or rewrite all with make views)"
                lappend notjudged [views::shown $svg]
            } else {
                puts "STALE [views::shown $svg]: not the export of its schematic (make views rewrites it)"
                lappend stale [views::shown $svg]
            }
        } else {
            puts "current [views::shown $svg]"
        }
    }
    foreach v $orphans {
        puts "ORPHAN [views::shown $v]: no schematic [file tail [file rootname $v]].sch (make views removes it)"
        lappend stale [views::shown $v]
    }
    file delete -force $scratch
    if {[llength $stale]} {
        puts [format "views: FAIL, stale: %s (%.1f s)" [join $stale {, }] $dt]
        exit 1
    }
    if {[llength $notjudged]} {
        puts [format "views: NOT JUDGED: %s (%.1f s)" [join $notjudged {, }] $dt]
        exit 4
    }
    puts [format "views: pass, %d views current (%s) in %.1f s" [expr {[llength $made] / 2}] $names $dt]
    exit 0
}

# write: all or nothing
if {[llength $notjudged]} {
    file delete -force $scratch
    puts [format "views: NOT JUDGED: %s; nothing written (%.1f s)" [join $notjudged {, }] $dt]
    exit 4
}
set wrote 0
foreach {svg text} $made {
    if {[file exists $svg] && [views::bytes $svg] eq [encoding convertto utf-8 $text]} {
        puts "unchanged [views::shown $svg]"
        continue
    }
    set f [open $svg w]
    fconfigure $f -encoding utf-8 -translation lf
    puts -nonewline $f $text
    close $f
    puts "wrote [views::shown $svg]"
    incr wrote
}
foreach v $orphans {
    file delete $v
    puts "removed [views::shown $v] (no schematic [file tail [file rootname $v]].sch)"
}
file delete -force $scratch
puts [format "views: wrote %d of %d views (%s)%s in %.1f s" $wrote [expr {[llength $made] / 2}] $names \
    [expr {[llength $orphans] ? ", removed [llength $orphans]" : ""}] $dt]
