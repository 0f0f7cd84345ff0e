# t_views.tcl -- the schematic views (flow/views.tcl): every committed view is current, and the
# check fails closed. Sourced by tests/run.tcl (group 'views'). Every case but the first works on
# copies of a block folder under the run folder (its path has capitals and a dot); nothing
# committed may change.
#
#   views/current           -check on the tree: exit 0, every block's every xschem/*.sch has its
#                           view and it is the export of today's schematic
#   views/copy_current      the same views judged from a copy at another path, its schematics
#                           with another file date: 0 (a view holds no path and no date)
#   views/again             write mode on that copy: nothing rewritten (two exports, same bytes)
#   views/title_*           devices/title.sym (it shows the file's name and date) and a text
#                           showing the folder and the schematic's path added to a bench in two
#                           copies at different paths and with different dates: both exports
#                           the same bytes, the paths relative, no date
#   views/stale             a schematic edited in a copy (a text changed): 1, naming its view,
#                           and only it
#   views/missing           a view deleted: 1, naming it (a view not there is not the current
#                           view: the tree misses the gate as with a stale one, and make views
#                           writes it; bad input, 2, is what stops the question being asked)
#   views/orphan            a view without its schematic: 1, naming it
#   views/rewrite           write mode mends the three: then -check passes, the orphan gone
#   views/notjudged/*       a fake xschem on PATH that writes nothing, that crashes, that writes
#                           garbage, one that writes an SVG drawing nothing: 4, never 1 or 0;
#                           in write mode: 4 and no view touched
#   views/other_version     a view another xschem version wrote, not the same bytes: 4 (not
#                           judged, not stale)
#   views/bad_*             no such block, a block without a schematic, a schematic whose symbol
#                           is missing: 2; views/nokit: PDK_ROOT nowhere: 3
if {[selected views]} {
    puts "== schematic views (flow/views.tcl)"
    set vw [fresh [file join $out views]]
    set V [file join $root flow views.tcl]
    set b [lindex $blocks 0]
    set vw_before [sh {} git -C $root status --porcelain]

    # -- the committed views are current, and there is one for every schematic
    set r [sh {} $tcl $V -check]
    want views/current $r 0 {(?n)^views: pass, \d+ views current}
    set nsch 0
    foreach bb $blocks { incr nsch [llength [glob -nocomplain [file join $root blocks $bb xschem *.sch]]] }
    result views/current/all [expr {$nsch > 0 && [regexp -line "^views: pass, $nsch views current" [lindex $r 1]]}] \
        "$nsch schematics in blocks/*/xschem: [lindex $r 1]"

    # vcopy NAME -- a fresh copy of block b (schematics, symbols, views) at vw/NAME/b; returns it
    proc vcopy {name} {
        global vw root b
        set d [file join $vw $name $b]
        file delete -force [file dirname $d]
        file mkdir [file dirname $d]
        file copy [file join $root blocks $b] $d
        return $d
    }
    # vsvgs DIR -- {file bytes ...} of DIR's views
    proc vsvgs {dir} {
        set l {}
        foreach f [lsort [glob -nocomplain [file join $dir xschem *.svg]]] {
            set h [open $f r]; fconfigure $h -translation binary; lappend l [file tail $f] [read $h]; close $h
        }
        return $l
    }
    set schs [lsort [glob -directory [file join $root blocks $b xschem] -tails *.sch]]
    set first [file rootname [lindex $schs 0]]
    set last [file rootname [lindex $schs end]]

    # -- from another path, with other file dates: the same bytes; exported again: the same
    set ca [vcopy Copy.A]
    foreach s $schs { file mtime [file join $ca xschem $s] 981173106 }
    want views/copy_current [sh {} $tcl $V -check $ca] 0 {(?n)^views: pass}
    want views/again [sh {} $tcl $V $ca] 0 "(?n)^views: wrote 0 of [llength $schs] views"

    # -- a title block shows the schematic's name and date: neither path nor date gets in
    set cb [vcopy other.B]
    set dates {}
    foreach c [list $ca $cb] t {981173106 1700000000} {
        set f [file join $c xschem $last.sch]
        set h [open $f a]
        puts $h {C {devices/title.sym} 0 1400 0 0 {name=l99 author="t_views"}}
        puts $h {C {devices/code_shown.sym} 0 1600 0 0 {name=p99 only_toplevel=false value="tcleval(in [pwd] of [xschem get schname])"}}
        close $h
        file mtime $f $t
        lappend dates [clock format $t -format {%Y-%m-%d} -gmt 1]
        want views/title_write/[file tail [file dirname $c]] [sh {} $tcl $V $c] 0 "(?n)^wrote .*$last\\.svg\n"
    }
    set sa [vsvgs $ca]
    set sb [vsvgs $cb]
    result views/title_same [expr {[llength $sa] == 2 * [llength $schs] && $sa eq $sb}] "the views of $ca and $cb differ"
    set t [dict get $sa $last.svg]
    result views/title_shown [expr {[regexp {>t_views</text>} $t] && [regexp ">in blocks/$b/xschem of blocks/$b/xschem/$last\\.sch</text>" $t]}] \
        "the title block's author or the paths (relative) not in $last.svg"
    set leaked [lmap p [list $vw Copy.A other.B {*}$dates] {expr {[string first $p $t] >= 0 ? $p : [continue]}}]
    result views/title_no_path_date [expr {![llength $leaked]}] "in $last.svg: $leaked"

    # -- a schematic edited: stale, named; the others current
    set cs [vcopy Stale.1]
    set f [file join $cs xschem $first.sch]
    set h [open $f r]; set txt [read $h]; close $h
    if {![regsub {T \{} $txt "T \{edited: " txt]} { set txt "$txt\nT {edited} 0 -600 0 0 0.4 0.4 {}\n" }
    set h [open $f w]; puts -nonewline $h $txt; close $h
    set r [sh {} $tcl $V -check $cs]
    want views/stale $r 1 "(?n)^STALE \\S+/$first\\.svg: .*\n(.*\n)*views: FAIL, stale: \\S+/$first\\.svg \\("
    result views/stale/only_it [expr {[regexp -all -line {^STALE } [lindex $r 1]] == 1 && [regexp -all -line {^current } [lindex $r 1]] == [llength $schs] - 1}] [lindex $r 1]

    # -- a view missing, and a view without its schematic: 1, each named
    set cm [vcopy Missing.1]
    file delete [file join $cm xschem $last.svg]
    want views/missing [sh {} $tcl $V -check $cm] 1 "(?n)^MISSING \\S+/$last\\.svg: .*\n(.*\n)*views: FAIL, stale: \\S+/$last\\.svg"
    file copy [file join $cm xschem $first.svg] [file join $cm xschem gone.svg]
    set r [sh {} $tcl $V -check $cm]
    want views/orphan $r 1 {(?n)^ORPHAN \S+/gone\.svg: no schematic gone\.sch}
    # -- write mode mends them
    want views/rewrite [sh {} $tcl $V $cm] 0 "(?n)^wrote \\S+/$last\\.svg\n(.*\n)*removed \\S+/gone\\.svg"
    want views/rewrite/check [sh {} $tcl $V -check $cm] 0 {(?n)^views: pass}
    result views/rewrite/same [expr {[vsvgs $cm] eq [vsvgs [file join $root blocks $b]]}] "the rewritten views of $cm are not the committed ones"

    # -- not judged: a fake xschem (it gives its version; the view's path is in the script it sources)
    set cn [vcopy NotJudged.1]
    set keep [vsvgs $cn]
    foreach {case body pat} {
        nothing  {exit 0}                                              {xschem wrote no SVG \(exit 0\)}
        crash    {echo "Segmentation fault" >&2; exit 139}             {xschem exited 139: Segmentation fault}
        garbage  {echo garbage > "$out"; exit 0}                      {an SVG of 1 lines}
        empty    {printf '<svg xmlns="http://www.w3.org/2000/svg" width="10" height="10" version="1.1">\n<style type="text/css">\n</style>\n<rect class="l0" x="0" y="0" width="10" height="10"/>\n</svg>\n' > "$out"; exit 0}
                 {an empty view \(the SVG draws nothing\)}
    } {
        set fb [file join $vw fake_$case]
        file mkdir $fb
        mr::spit [file join $fb xschem] "#!/bin/sh
for a in \"\$@\"; do \[ \"\$a\" = -v \] && { echo 'XSCHEM V3.4.7'; exit 0; }; done
out=''; prev=''
for a in \"\$@\"; do \[ \"\$prev\" = --command \] && out=\$(sed -n 's/^set out //p' \"\${a#source }\"); prev=\$a; done
$body
"
        file attributes [file join $fb xschem] -permissions 0755
        want views/notjudged/$case [sh [list PATH $fb:$env(PATH)] $tcl $V -check $cn] 4 "(?n)^NOT JUDGED \\S+\\.svg: $pat\n(.*\n)*views: NOT JUDGED: "
        want views/notjudged/${case}_write [sh [list PATH $fb:$env(PATH)] $tcl $V $cn] 4 {(?n)^views: NOT JUDGED: .*; nothing written}
        result views/notjudged/${case}_untouched [expr {[vsvgs $cn] eq $keep}] "write mode changed the views of $cn"
    }

    # -- a view another xschem wrote: not judged (another version writes other bytes)
    set cv [vcopy Version.1]
    set f [file join $cv xschem $first.svg]
    set h [open $f r]; set txt [read $h]; close $h
    regsub {<!-- xschem \S+, flow/views.tcl -->} $txt {<!-- xschem 0.0.1, flow/views.tcl -->} txt
    set h [open $f w]; puts -nonewline $h $txt; close $h
    want views/other_version [sh {} $tcl $V -check $cv] 4 "(?n)^NOT JUDGED \\S+/$first\\.svg: exported by xschem 0\\.0\\.1, this is xschem "

    # -- bad input, nokit
    want views/bad_block [sh {} $tcl $V -check [file join $vw nowhere $b]] 2 {no such block configuration}
    set ce [vcopy Empty.1]
    foreach s [glob -directory [file join $ce xschem] *.sch] { file delete $s }
    want views/bad_no_schematic [sh {} $tcl $V -check $ce] 2 {no schematic \(\*\.sch\)}
    set cy [vcopy Symbol.1]
    set h [open [file join $cy xschem $last.sch] a]; puts $h {C {no_such_symbol.sym} 0 1400 0 0 {name=x99}}; close $h
    want views/bad_symbol [sh {} $tcl $V -check $cy] 2 "$last\\.sch: symbol no_such_symbol\\.sym of instance x99 not found"
    want views/bad_option [sh {} $tcl $V -chek] 2 {usage: tclsh flow/views\.tcl}
    want views/nokit [sh {PDK_ROOT /nonexistent/pdk} $tcl $V -check] 3 {nokit: kit '\S+' not found}

    set vw_after [sh {} git -C $root status --porcelain]
    result views/committed_untouched [expr {$vw_before eq $vw_after}] [lindex $vw_after 1]
}
