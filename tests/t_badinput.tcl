# t_badinput.tcl -- bad input: nokit on every flow step, malformed spec tables and block
# files (error names file and line), nothing destroyed. Sourced by tests/run.tcl.
if {[selected badinput]} {
    puts "== bad input"
    set b [lindex $blocks 0]
    set bo [file join $out badinput]
    file delete -force $bo
    file mkdir $bo
    set before [sh {} git -C $root status --porcelain]
    set marker [file join $bo keep.txt]
    set h [open $marker w]; puts $h keep; close $h
    set L [list $tcl [file join $root flow layout_flow.tcl]]
    set steps [list \
        bench    [list $tcl [file join $root flow bench.tcl] $b pvt $bo] \
        signoff  [list $tcl [file join $root flow signoff.tcl] $b -out $bo -datasheet none] \
        faults   [list $tcl [file join $root flow faults.tcl] $b $bo] \
        layout   [list {*}$L build $b $bo] \
        drc      [list {*}$L drc $b $bo] \
        kdrc     [list {*}$L kdrc $b $bo] \
        lvs      [list {*}$L lvs $b $bo] \
        extract  [list {*}$L extract $b $bo pex] \
        ring     [list {*}$L ring $b $bo] \
        match    [list $tcl [file join $root flow match_check.tcl] $b $bo]]
    foreach {name cmd} $steps {
        want nokit/pdk_root_nowhere/$name [sh {PDK_ROOT /nonexistent/pdk} {*}$cmd] 3 {nokit: .*not found}
        want nokit/pdk_root_unset/$name [sh {PDK_ROOT ""} {*}$cmd] 3 {nokit: PDK_ROOT is not set}
        want nokit/unknown_kit/$name [sh {MR_KIT sky999} {*}$cmd] 3 {nokit: unknown kit 'sky999'}
    }
    # malformed spec tables: the error names the file and the line
    foreach {case line pat} {
        spec_fields.tsv 4 {fields, expected 10}
        spec_class.tsv 4 {class 'gating'}
        spec_limit.tsv 4 {max 'five'}
        spec_dup.tsv 5 {defined twice}
        spec_release.tsv 1 {no '@release N'}
        spec_block.tsv 4 {unknown block 'sqrt_cel'}
        spec_figure.tsv 3 {unknown figure 'sqrt.eror' of block 'sqrt_cell'}
        spec_mcn.tsv 3 {must state its sample count}
        spec_planned.tsv 3 {declared @planned but exists}
    } {
        set f [file join $here cases $case]
        want spec/$case [sh {} $tcl [file join $root flow spec_check.tcl] $f] 2 \
            "error: [string map {. \\.} $f]:$line: .*$pat"
    }
    # malformed block files and an unknown corner: named file and line, nothing destroyed
    foreach {case line pat} {
        block_corner.tcl 9 {unknown corner 'xx'}
        block_syntax.tcl 6 {invalid command name|missing close-brace|extra characters}
    } {
        set f [file join $here cases $case]
        want block/$case [sh {} $tcl [file join $root flow bench.tcl] $b pvt $bo -config $f] 2 \
            "error: [string map {. \\.} $f]:$line: .*($pat)"
    }
    # a run folder the tools cannot take (a blank in it) stops every step before any run
    set sp "$bo/with space"
    set Ls [list $tcl [file join $root flow layout_flow.tcl]]
    foreach {name cmd} [list \
        bench    [list $tcl [file join $root flow bench.tcl] $b pvt $sp] \
        signoff  [list $tcl [file join $root flow signoff.tcl] $b -out $sp -datasheet none] \
        faults   [list $tcl [file join $root flow faults.tcl] $b $sp] \
        match    [list $tcl [file join $root flow match_check.tcl] $b $sp] \
        layout   [list {*}$Ls build $b $sp] \
        drc      [list {*}$Ls drc $b $sp] \
        lvs      [list {*}$Ls lvs $b $sp]] {
        want path/space/$name [sh {} {*}$cmd] 2 {holds '<space>', which the tools cannot take in a path}
    }
    result path/space/nothing_made [expr {![file exists $sp]}]
    result badinput/nothing_destroyed [expr {[file exists $marker] && ![llength [glob -nocomplain -directory $bo -type d *]]}]
    set after [sh {} git -C $root status --porcelain]
    result badinput/sources_untouched [expr {$before eq $after}] [lindex $after 1]
}
