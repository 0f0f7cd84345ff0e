# kit.tcl -- resolve a process kit under $PDK_ROOT; every flow step sources this.
# A missing PDK_ROOT, a missing kit folder or an unknown kit name is a 'nokit' error:
# the step stops with exit code 3 and a message that names the kit and the path tried.
#
#   source flow/kit.tcl
#   kit::require sky130A            ;# or ihp-sg13g2
#   kit::path spicelib              ;# absolute path of a kit file

namespace eval kit {
    variable known {sky130A ihp-sg13g2}
    # sourcing this file again (a step that sources another step's file, e.g. cace_compare.tcl
    # -race sourcing cace_sheet.tcl) keeps the kit already required
    variable name
    variable root
    if {![info exists name]} { set name "" }
    if {![info exists root]} { set root "" }
    # relative paths of the kit files each flow step needs
    variable files
    array set files {
        sky130A,spicelib      libs.tech/combined/sky130.lib.spice
        sky130A,magicrc       libs.tech/magic/sky130A.magicrc
        sky130A,netgen        libs.tech/netgen/sky130A_setup.tcl
        sky130A,xschemrc      libs.tech/xschem/xschemrc
        sky130A,klayout_drc   libs.tech/klayout/drc/sky130A_mr.drc
        sky130A,spiceinit     libs.tech/ngspice/spinit
        ihp-sg13g2,spicelib   libs.tech/ngspice/models/cornerMOShv.lib
        ihp-sg13g2,spiceinit  libs.tech/ngspice/.spiceinit
        ihp-sg13g2,xschemrc   libs.tech/xschem/xschemrc
        ihp-sg13g2,klayout    libs.tech/klayout
    }
}

proc kit::fail {msg} {
    puts stderr "nokit: $msg"
    exit 3
}

# kit::require NAME -- check the kit exists; sets kit::name and kit::root.
proc kit::require {kitname} {
    variable known
    variable name
    variable root
    if {$kitname ni $known} {
        kit::fail "unknown kit '$kitname' (known: [join $known {, }])"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        kit::fail "PDK_ROOT is not set (kit '$kitname' is looked up as \$PDK_ROOT/$kitname)"
    }
    set dir [file join $::env(PDK_ROOT) $kitname]
    if {![file isdirectory $dir]} {
        kit::fail "kit '$kitname' not found: $dir is not a folder (PDK_ROOT=$::env(PDK_ROOT))"
    }
    set name $kitname
    set root [file normalize $dir]
    # every kit file goes to ngspice, Magic, xschem: the path must be one they can take
    # (mr::check_path, flow/common.tcl, which every step sources first)
    mr::check_path $root "the kit folder"
    return $root
}

# kit::select DEFAULT -- the kit to use: $MR_KIT when set (tests and ports), else DEFAULT.
proc kit::select {default} {
    if {[info exists ::env(MR_KIT)] && $::env(MR_KIT) ne ""} { return $::env(MR_KIT) }
    return $default
}

# kit::path KEY -- absolute path of a kit file; nokit if the file is missing.
proc kit::path {key} {
    variable name
    variable root
    variable files
    if {$name eq ""} { kit::fail "kit::path $key called before kit::require" }
    if {![info exists files($name,$key)]} {
        kit::fail "kit '$name' has no entry '$key' in flow/kit.tcl"
    }
    set p [file join $root $files($name,$key)]
    if {![file exists $p]} { kit::fail "kit '$name' is incomplete: $p is missing" }
    return $p
}

# tclsh flow/kit.tcl BLOCK... -- the kit of each block (block(kit) of its block.tcl, or $MR_KIT)
# required, one line each ('kit KIT: PATH (block BLOCK)'), else nokit (exit 3) at the first
# one missing: make's 'kit' target, which runs before anything is installed or run.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [info script]] common.tcl]
    if {![llength $::argv]} { mr::die 2 "usage: tclsh flow/kit.tcl BLOCK..." }
    foreach b $::argv {
        set cfg [file join [mr::blockdir $b] block.tcl]
        if {![file exists $cfg]} { mr::die 2 "error: $cfg: no such block configuration (block '$b')" }
        if {[catch {mr::peek $cfg} d]} { mr::die 2 "error: $cfg: $d" }
        if {![dict exists $d block kit]} { mr::die 2 "error: $cfg: block(kit) is not set" }
        set k [kit::select [dict get $d block kit]]
        puts "kit $k: [kit::require $k] (block $b)"
    }
}
