#!/usr/bin/env tclsh
# cace_sheet.tcl -- a block's CACE datasheet, written from the one specification table and the
# block's configuration (so limits and conditions live in one place), and checked against them.
#
#   tclsh flow/cace_sheet.tcl BLOCK ?-form long|short? ?-o FILE?
#       write the datasheet (default: blocks/BLOCK/cace/KIT.yaml, the committed one, long form),
#       then check it as -check does.
#       The short form is the CI set (a few conditions a row): written to a run folder, never
#       committed.
#   tclsh flow/cace_sheet.tcl BLOCK -check FILE ?-form long|short?
#       read FILE with CACE's own reader (the pinned CACE: it must accept it) and compare what
#       it holds with spec/spec.tsv and block.tcl: every row of the block a parameter, its
#       limits (sides, values), unit, corners, temperatures, supplies and the other conditions.
#       Exit 0 when they agree, 1 on a difference (each printed), 2 bad input, 3 nokit,
#       4 when CACE cannot read it (not judged).
#
# CACE's format binds a datasheet to one cell (its 'name', xschem/NAME.sch): a kit's datasheets
# are blocks/*/cace/KIT.yaml, one a block signed off on that kit.
#
# The mapping (block.tcl's cace(FIGURE) {run R result COL ?count COL2 script S?}):
#   a table row of the block -> a parameter named after the row (dots as '_', display = the id);
#         not a 'layout' row (the area, measured by the layout build, not by a bench)
#   spec: the row's min/max -> minimum/maximum of the result column, unit = the row's unit
#         (the bench writes the column in that unit's base: a '%' limit CACE scales by 1/100);
#         'mc>=N' -> the count column's minimum N (unit 'samples': not scaled)
#   conditions: 'typ' -> block(typical) of run R; 'pvt' -> the sweep of run R (enumerate);
#         'mc>=N' -> the sweep of run R and its seeds (the chunks) enumerated, collated by seed
#   the bench's fixed values and the form's grid -> default_conditions; a run's own values ->
#         the parameter's conditions (a list stays one value: the template loops over it)

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] kit.tcl]
source [file join [file dirname [info script]] spec_check.tcl]

namespace eval sheet {}

# sheet::q S -- a YAML scalar: numbers as they are, anything else double-quoted
proc sheet::q {s} {
    if {[string is double -strict $s]} { return $s }
    return "\"[string map [list \\ \\\\ \" \\\"] $s]\""
}
proc sheet::flow {l} { return "\[[join [lmap x $l {sheet::q $x}] {, }]\]" }
proc sheet::pname {id} { return [string map {. _} $id] }

# sheet::params BLOCK FORM -> the block's parameters: list of dicts
#   id row display name run result count script unit min max nmin conds {name {kind values}}
#   collate (cond name or "")
proc sheet::params {form} {
    global block runs cace bench
    set spec [spec::parse [file join $mr::root spec spec.tsv]]
    # every corner of every run, whichever form is written
    foreach r [lsort [array names runs]] {
        if {[dict exists $runs($r) sweep corner]} { foreach c [dict get $runs($r) sweep corner] { sheet::corner_known $c } }
    }
    foreach c [list $block(typical) {*}$block(extremes)] {
        if {[dict exists $c corner]} { sheet::corner_known [dict get $c corner] }
    }
    set out {}
    foreach id [dict get $spec order] {
        set r [dict get [dict get $spec rows] $id]
        if {[dict get $r block] ne $block(name)} continue
        # a layout row (the area: Magic's figure, flow/layout_flow.tcl build) is no bench's
        if {[dict get $r where] eq "layout"} continue
        set fig [dict get $r figure]
        if {![info exists cace($fig)]} {
            mr::die 2 "error: $block(config): no cace($fig) (how CACE measures the figure of row $id)"
        }
        set m $cace($fig)
        foreach k {run result} {
            if {![dict exists $m $k]} { mr::die 2 "error: $block(config):[mr::line_of $block(config) "*cace($fig)*"]: cace($fig) has no '$k'" }
        }
        set run [dict get $m run]
        if {![info exists runs($run)]} { mr::die 2 "error: $block(config):[mr::line_of $block(config) "*cace($fig)*"]: no run '$run'" }
        set R $runs($run)
        set where [dict get $r where]
        set p [dict create id $id name [sheet::pname $id] run $run result [dict get $m result] \
            unit [dict get $r unit] min [dict get $r min] max [dict get $r max] \
            note [dict get $r note] where $where collate "" count "" script "" nmin ""]
        # conditions
        set conds {}
        if {$where eq "typ"} {
            dict for {k v} $block(typical) { dict set conds $k [list typical $v] }
        } elseif {[dict exists $R sweep]} {
            set sw [dict get $R sweep]
            # the short form (the CI set) takes a pvt row at typical + extremes: CACE enumerates
            # each key on its own (a product), so each of those becomes a parameter (below)
            if {$form eq "short" && $where eq "pvt"} { set sw {} }
            dict for {k v} $sw { dict set conds $k [list [expr {[llength $v] > 1 ? "enumerate" : "typical"}] $v] }
        } else {
            mr::die 2 "error: $block(config): run '$run' has no sweep (a CACE parameter needs one)"
        }
        set vals {}
        if {[dict exists $R values]} { set vals [dict get $R values] }
        if {[dict exists $R $form]} { set vals [dict merge $vals [dict get $R $form]] }
        if {$where eq "mc"} {
            foreach k {count script} {
                if {![dict exists $m $k]} { mr::die 2 "error: $block(config):[mr::line_of $block(config) "*cace($fig)*"]: cace($fig) of a Monte Carlo row needs '$k'" }
                dict set p $k [dict get $m $k]
            }
            dict set p nmin [dict get $r nmin]
            if {![dict exists $vals chunks]} { mr::die 2 "error: $block(config): run '$run' ($form) has no chunks (the seeds)" }
            dict set conds seed [list enumerate [dict get $vals chunks]]
            dict set p collate seed
            dict unset vals chunks
        }
        dict for {k v} $vals { dict set conds $k [list typical $v] }
        # every corner must be a section of the kit's model library (as flow/bench.tcl holds)
        if {[dict exists $conds corner]} {
            foreach c [lindex [dict get $conds corner] 1] { sheet::corner_known $c }
        }
        if {$form eq "short" && $where eq "pvt"} {
            # typical and extremes: one parameter each, named ID.typical, ID.extreme1 ...
            set i 0
            foreach c [list $block(typical) {*}$block(extremes)] {
                set q $p
                set cc $conds
                dict for {k v} $c { dict set cc $k [list typical $v] }
                dict set q conds $cc
                dict set q name [sheet::pname $id]_[expr {$i == 0 ? "typical" : "extreme$i"}]
                dict set q display "$id [dict get $c corner]/[dict get $c temperature]/[dict get $c vdd]"
                lappend out $q
                incr i
            }
            continue
        }
        dict set p conds $conds
        lappend out $p
    }
    if {![llength $out]} { mr::die 2 "error: spec/spec.tsv: no row of block $block(name)" }
    return $out
}

# sheet::corner_known C -- stop (exit 2, block.tcl and line) on a corner the kit's model
# library has no section for
proc sheet::corner_known {c} {
    global block
    variable sections
    if {![info exists sections]} {
        set sections {}
        foreach l [split [mr::slurp [kit::path spicelib]] \n] { if {[regexp {^\.lib\s+(\S+)\s*$} $l -> x]} { lappend sections $x } }
    }
    if {$c ni $sections} {
        mr::die 2 "error: $block(config):[mr::line_of $block(config) "*$c*"]: unknown corner '$c' (kit $kit::name has: [join $sections { }])"
    }
}

# sheet::defaults FORM -> default_conditions: the bench's fixed values and the form's grid
proc sheet::defaults {bname form} {
    global bench
    set d [dict merge $bench($bname,fixed) $bench($bname,$form)]
    return $d
}

# sheet::write FORM -> the datasheet's text
proc sheet::write {form kitname} {
    global block runs bench
    set params [sheet::params $form]
    set bnames [lsort -unique [lmap p $params {dict get $runs([dict get $p run]) bench}]]
    if {[llength $bnames] != 1} { mr::die 2 "error: $block(config): the rows use benches [join $bnames {, }]; one bench a block is supported" }
    set bname [lindex $bnames 0]
    set tmpl [file tail $bench($bname,template)]
    set L {}
    lappend L "# CACE datasheet of $block(name) on $kitname ($form form). Generated by flow/cace_sheet.tcl from"
    lappend L "# spec/spec.tsv (limits, units) and blocks/$block(name)/block.tcl (pins, conditions): do not edit,"
    lappend L "# regenerate (make cace-sheet). tests/t_cace.tcl regenerates it and compares it with both."
    lappend L "name: $block(cell)"
    lappend L "description: [sheet::q $block(title)]"
    lappend L "PDK: $kitname"
    lappend L "cace_format: 5.2"
    lappend L "authorship:"
    lappend L "  designer: meridian-root"
    lappend L "  company: meridian-root"
    lappend L "  license: null"
    lappend L "paths:"
    lappend L "  root: .."
    lappend L "  schematic: xschem"
    lappend L "  templates: xschem"
    lappend L "  netlist: netlist"
    lappend L "  scripts: ../../flow/cace"
    lappend L "pins:"
    foreach {pin d} $block(pins) {
        lappend L "  $pin:"
        lappend L "    description: [sheet::q [dict get $d what]]"
        lappend L "    type: [dict get $d type]"
        lappend L "    direction: [dict get $d dir]"
        foreach k {current compliance} {
            if {[dict exists $d $k]} {
                lassign [dict get $d $k] lo hi u
                lappend L "    [expr {$k eq "current" ? "Iminimum" : "Vminimum"}]: [sheet::q "$lo $u"]"
                lappend L "    [expr {$k eq "current" ? "Imaximum" : "Vmaximum"}]: [sheet::q "$hi $u"]"
            }
        }
    }
    lappend L "default_conditions:"
    dict for {k v} [sheet::defaults $bname $form] {
        lappend L "  $k:"
        lappend L "    typical: [sheet::q $v]"
    }
    lappend L "parameters:"
    foreach p $params {
        lappend L "  [dict get $p name]:"
        lappend L "    display: [sheet::q [expr {[dict exists $p display] ? [dict get $p display] : [dict get $p id]}]]"
        set note [dict get $p note]
        lappend L "    description: [sheet::q $note]"
        lappend L "    unit: [sheet::q [dict get $p unit]]"
        lappend L "    spec:"
        lappend L "      [dict get $p result]:"
        if {[dict get $p min] ne "-"} { lappend L "        minimum:" "          value: [dict get $p min]" }
        if {[dict get $p max] ne "-"} { lappend L "        maximum:" "          value: [dict get $p max]" }
        if {[dict get $p count] ne ""} {
            lappend L "      [dict get $p count]:"
            lappend L "        unit: samples"
            lappend L "        minimum:" "          value: [dict get $p nmin]"
        }
        lappend L "    tool:"
        lappend L "      ngspice:"
        lappend L "        template: $tmpl"
        lappend L "        format: ascii"
        lappend L "        suffix: .data"
        lappend L "        variables: [sheet::flow $bench($bname,columns)]"
        if {[dict get $p collate] ne ""} { lappend L "        collate: [dict get $p collate]" }
        if {[dict get $p script] ne ""} {
            lappend L "        script: [dict get $p script]"
            lappend L "        script_variables: [sheet::flow [list [dict get $p result] [dict get $p count]]]"
        }
        lappend L "    conditions:"
        dict for {k kv} [dict get $p conds] {
            lassign $kv kind v
            lappend L "      $k:"
            if {$kind eq "enumerate"} {
                lappend L "        enumerate: [sheet::flow $v]"
            } else {
                lappend L "        typical: [sheet::q $v]"
            }
        }
    }
    return "[join $L \n]\n"
}

# sheet::read FILE -> what CACE's own reader makes of FILE: a list of {kind args...} records
proc sheet::read {file} {
    set py [mr::cace_python]
    set prog {
import sys
import cace.parameter  # first: cace.common.cace_read alone is a circular import
from cace.common.cace_read import cace_read_yaml
ds = cace_read_yaml(sys.argv[1])
if ds is None:
    print("mr-unreadable"); sys.exit(0)
def w(*a): print("\t".join(str(x) for x in a))
w("name", ds.get("name")); w("PDK", ds.get("PDK"))
for k, v in (ds.get("default_conditions") or {}).items():
    w("default", k, "typical", (v or {}).get("typical"))
for pin, d in (ds.get("pins") or {}).items():
    w("pin", pin, d.get("direction"), d.get("Iminimum"), d.get("Imaximum"), d.get("Vminimum"), d.get("Vmaximum"))
for name, p in ds["parameters"].items():
    tool = p["tool"]["ngspice"] if isinstance(p["tool"], dict) else {}
    w("param", name, p.get("display"), p.get("unit"), tool.get("template"), tool.get("collate"), tool.get("script"))
    for res, s in p["spec"].items():
        for e in ("minimum", "typical", "maximum"):
            if e in s:
                w("spec", name, res, e, s[e].get("value"), s.get("unit", ""))
    for c, d in p["conditions"].items():
        for e in ("enumerate", "typical", "minimum", "maximum", "step"):
            if e in d:
                v = d[e]
                w("cond", name, c, e, " ".join(str(x) for x in v) if isinstance(v, list) else v)
print("mr-read-ok")
}
    set out [file join [mr::scratch] sheet_read.py]
    mr::spit $out $prog
    set home [file join [mr::scratch] home]
    file mkdir $home
    if {[catch {exec env HOME=$home MPLCONFIGDIR=[file join $home mpl] XDG_CACHE_HOME=[file join $home cache] \
            PYTHONDONTWRITEBYTECODE=1 $py $out $file 2>@1} text]} {
        puts stderr "error: $file: CACE's reader failed:\n$text"
        exit 4
    }
    set lines [split $text \n]
    if {[lsearch -exact $lines mr-read-ok] < 0} {
        puts stderr "error: $file: CACE's reader did not accept it (it says, as CACE itself would, and exits 0):\n$text"
        exit 4
    }
    set recs {}
    foreach l $lines { if {[string first \t $l] >= 0} { lappend recs [split $l \t] } }
    return $recs
}

# sheet::check FILE FORM -> list of differences (empty: the datasheet says what the table and
# block.tcl say). The expectation is built here from the table's fields and block.tcl directly,
# not through sheet::params.
proc sheet::check {file form kitname} {
    global block runs bench cace
    set diffs {}
    set got [sheet::read $file]
    array set P {}
    array set S {}
    array set C {}
    set defaults {}
    foreach r $got {
        switch -- [lindex $r 0] {
            name { if {[lindex $r 1] ne $block(cell)} { lappend diffs "name is '[lindex $r 1]', the cell is '$block(cell)'" } }
            PDK  { if {[lindex $r 1] ne $kitname} { lappend diffs "PDK is '[lindex $r 1]', the block's kit is '$kitname'" } }
            default { dict set defaults [lindex $r 1] [lindex $r 3] }
            param { set P([lindex $r 1]) [lrange $r 2 end] }
            spec { lappend S([lindex $r 1]) [lrange $r 2 end] }
            cond { dict set C([lindex $r 1]) [lindex $r 2] [lrange $r 3 end] }
        }
    }
    set spec [spec::parse [file join $mr::root spec spec.tsv]]
    set seen {}
    foreach id [dict get $spec order] {
        set r [dict get [dict get $spec rows] $id]
        if {[dict get $r block] ne $block(name) || [dict get $r where] eq "layout"} continue
        set m $cace([dict get $r figure])
        set R $runs([dict get $m run])
        set res [dict get $m result]
        # the short form splits a pvt row into typical + extremes
        set names [list [string map {. _} $id]]
        set condsets [list {}]
        if {$form eq "short" && [dict get $r where] eq "pvt"} {
            set names [lmap s {typical extreme1 extreme2} {string cat [string map {. _} $id] _ $s}]
            set condsets [list $block(typical) {*}$block(extremes)]
        }
        foreach name $names cs $condsets {
            lappend seen $name
            if {![info exists P($name)]} { lappend diffs "row $id: no parameter '$name'"; continue }
            lassign $P($name) display unit tmpl collate script
            set wdisp [expr {$cs eq "" ? $id : "$id [dict get $cs corner]/[dict get $cs temperature]/[dict get $cs vdd]"}]
            if {$display ne $wdisp} { lappend diffs "$name: display '$display', want '$wdisp' (the row's id)" }
            if {$unit ne [dict get $r unit]} { lappend diffs "$name: unit '$unit', the row's is '[dict get $r unit]'" }
            if {$tmpl ne [file tail $bench([dict get $R bench],template)]} { lappend diffs "$name: template '$tmpl'" }
            # limits: exactly the row's sides and values
            set want {}
            if {[dict get $r min] ne "-"} { lappend want [list $res minimum [dict get $r min] ""] }
            if {[dict get $r max] ne "-"} { lappend want [list $res maximum [dict get $r max] ""] }
            if {[dict get $r where] eq "mc"} { lappend want [list [dict get $m count] minimum [dict get $r nmin] samples] }
            set have [expr {[info exists S($name)] ? $S($name) : {}}]
            foreach w $want {
                set hit [lsearch -inline -index 1 [lsearch -all -inline -index 0 $have [lindex $w 0]] [lindex $w 1]]
                if {$hit eq ""} { lappend diffs "$name: no [lindex $w 1] limit on [lindex $w 0] (the row has [lindex $w 2])"; continue }
                if {![string is double -strict [lindex $hit 2]] || ![spec::same [lindex $hit 2] [lindex $w 2]]} {
                    lappend diffs "$name: [lindex $w 1] of [lindex $w 0] is [lindex $hit 2], the row's is [lindex $w 2]"
                }
                if {[lindex $hit 3] ne [lindex $w 3]} { lappend diffs "$name: [lindex $w 0] has unit '[lindex $hit 3]', expected '[lindex $w 3]'" }
            }
            foreach h $have {
                if {[lsearch -exact [lmap w $want {lrange $w 0 1}] [lrange $h 0 1]] < 0} {
                    lappend diffs "$name: a [lindex $h 1] limit on [lindex $h 0] ([lindex $h 2]) that the row does not have"
                }
            }
            # conditions: corner, temperature, supply from the run (or the typical / extreme one)
            set cc [expr {[info exists C($name)] ? $C($name) : {}}]
            if {[dict get $r where] eq "typ"} { set cs $block(typical) }
            if {$cs eq ""} { set cs [dict get $R sweep] }
            foreach k {corner temperature vdd} {
                if {![dict exists $cs $k]} { lappend diffs "$name: block.tcl gives no $k"; continue }
                set wv [dict get $cs $k]
                if {![dict exists $cc $k]} { lappend diffs "$name: no condition '$k' (want $wv)"; continue }
                lassign [dict get $cc $k] kind v
                if {[llength $wv] > 1 && $kind ne "enumerate"} { lappend diffs "$name: $k is '$kind', want enumerate over $wv" }
                if {[lsort $v] ne [lsort $wv]} {
                    set miss [lmap x $wv {expr {$x in $v ? [continue] : $x}}]
                    set extra [lmap x $v {expr {$x in $wv ? [continue] : $x}}]
                    lappend diffs "$name: $k is {$v}, block.tcl says {$wv}[expr {[llength $miss] ? " (missing: $miss)" : ""}][expr {[llength $extra] ? " (extra: $extra)" : ""}]"
                }
            }
            # and those conditions are the table's (@conditions): a pvt row over every corner,
            # temperature and supply the table states (the short form: its typical and extreme
            # ones), a typ row at the typical condition, an mc row at the Monte Carlo condition
            if {[dict exists $cc corner] && [dict exists $cc temperature] && [dict exists $cc vdd]} {
                set prod {}
                foreach c [lindex [dict get $cc corner] 1] { foreach t [lindex [dict get $cc temperature] 1] { foreach v [lindex [dict get $cc vdd] 1] {
                    if {[catch {spec::cond_norm $c/$t/$v} cn]} { set cn $c/$t/$v }
                    lappend prod $cn
                } } }
                set prod [lsort -unique $prod]
                set tw [expr {$form eq "short" && [dict get $r where] eq "pvt" ? "post" : [dict get $r where]}]
                if {[catch {spec::required $spec $kitname [expr {$tw eq "post" ? "pvt" : $tw}] [expr {$tw eq "post" ? "pex" : "pre"}]} need]} {
                    lappend diffs "$name: $need"
                } elseif {$tw eq "post"} {
                    foreach x $prod { if {$x ni $need} { lappend diffs "$name: condition $x is none of the table's (@conditions $kitname post: $need)" } }
                } elseif {$prod ne $need} {
                    set miss [lmap x $need {expr {$x in $prod ? [continue] : $x}}]
                    set extra [lmap x $prod {expr {$x in $need ? [continue] : $x}}]
                    lappend diffs "$name: its conditions are not the table's (@conditions $kitname $tw): missing [expr {[llength $miss] ? $miss : "none"}], extra [expr {[llength $extra] ? $extra : "none"}]"
                }
            }
            # the run's own values (a compliance range, the Monte Carlo sample count)
            set vals {}
            if {[dict exists $R values]} { set vals [dict get $R values] }
            if {[dict exists $R $form]} { set vals [dict merge $vals [dict get $R $form]] }
            dict for {k v} $vals {
                if {$k eq "chunks"} { set k seed }
                if {![dict exists $cc $k]} { lappend diffs "$name: no condition '$k' (block.tcl: $v)"; continue }
                if {[lindex [dict get $cc $k] 1] ne $v} { lappend diffs "$name: $k is '[lindex [dict get $cc $k] 1]', block.tcl says '$v'" }
            }
            if {[dict get $r where] eq "mc" && $collate ne "seed"} { lappend diffs "$name: Monte Carlo not collated by seed" }
        }
    }
    foreach name [array names P] {
        if {$name ni $seen} { lappend diffs "parameter '$name' is no row of block $block(name) in spec/spec.tsv" }
    }
    # default conditions: the bench's fixed values and the form's grid
    foreach bname [lsort -unique [lmap k [array names bench *,template] {lindex [split $k ,] 0}]] {
        dict for {k v} [dict merge $bench($bname,fixed) $bench($bname,$form)] {
            if {![dict exists $defaults $k]} { lappend diffs "default condition '$k' missing (block.tcl: $v)" } elseif {[dict get $defaults $k] ne $v} {
                lappend diffs "default condition '$k' is '[dict get $defaults $k]', block.tcl says '$v'"
            }
        }
    }
    return $diffs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} { mr::die 2 "usage: tclsh flow/cace_sheet.tcl BLOCK ?-form long|short? ?-o FILE? | BLOCK -check FILE ?-form long|short?" }
    set blk [lindex $argv 0]
    array set opt {-form long -o "" -check ""}
    foreach {k v} [lrange $argv 1 end] {
        if {![info exists opt($k)] || $v eq ""} { mr::die 2 "error: unknown or empty option '$k'" }
        set opt($k) $v
    }
    if {$opt(-form) ni {long short}} { mr::die 2 "error: -form must be long or short, not '$opt(-form)'" }
    mr::load_block $blk
    set kitname [kit::select $block(kit)]
    kit::require $kitname
    # verdict FILE: check FILE, print the differences (exit 1) or that it agrees
    proc verdict {f form kitname} {
        set d [sheet::check $f $form $kitname]
        if {[llength $d]} {
            puts "cace sheet check $f: [llength $d] differences from spec/spec.tsv and block.tcl:"
            foreach x $d { puts "  $x" }
            exit 1
        }
        puts "cace sheet check $f: agrees with spec/spec.tsv and block.tcl (read by CACE [mr::cace_version]'s reader)"
    }
    if {$opt(-check) ne ""} {
        set f [file normalize $opt(-check)]
        if {![file readable $f] || [file size $f] == 0} { mr::die 4 "error: $f: no datasheet to check (missing or empty)" }
        verdict $f $opt(-form) $kitname
        exit 0
    }
    set text [sheet::write $opt(-form) $kitname]
    set o [expr {$opt(-o) ne "" ? [file normalize $opt(-o)] : [file join $block(dir) cace $kitname.yaml]}]
    file mkdir [file dirname $o]
    mr::spit $o $text
    puts "wrote $o"
    # and read back through CACE's reader, against the table and block.tcl
    verdict $o $opt(-form) $kitname
}
