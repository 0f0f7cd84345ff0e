# t_datasheet.tcl -- the datasheet writer flow/datasheet.tcl on a fixed run folder
# (tests/cases/datasheet/short: a short-form sqrt_cell sign-off, engine cace, the cross-check
# NOT JUDGED). Sourced by tests/run.tcl.
#
# What it shows: the engine line, the pins with directions and ranges, the bias, the plots
# (valid PNGs, small, referenced by a relative path), CACE against the fallback, the
# cross-check (a failed step said so; a table shown without the header's wall time); the
# same run gives the same bytes (markdown and PNGs). Fail closed (exit 2, the file named, the
# output already there left as it was): a rows file, a .meas file, agree.txt, xcheck.txt missing; a malformed row
# (file and line); rows that do not give the .meas figures; a sign-off without its engine; a
# malformed pin or a declared input range the benches do not cover (block.tcl and line).
if {[selected datasheet]} {
    puts "== datasheet writer"
    set dsw [file join $out datasheet.Work]
    file delete -force $dsw
    file mkdir $dsw
    set dsfix [file join $root tests cases datasheet]
    set dsbin [list $tcl [file join $root flow datasheet.tcl]]

    proc ds_slurp {f} { set h [open $f r]; fconfigure $h -translation binary; set d [read $h]; close $h; return $d }
    proc ds_spit {f d} { set h [open $f w]; fconfigure $h -translation binary; puts -nonewline $h $d; close $h }
    # ds_case NAME -- a fresh copy of the fixture run folder; its path
    proc ds_case {name} {
        global dsw dsfix
        set d [file join $dsw $name]
        file delete -force $d
        file copy [file join $dsfix short] $d
        return $d
    }
    # ds_edit FILE MAP -- string map on a file's text (the edit must change something)
    proc ds_edit {f map} {
        set a [ds_slurp $f]
        set b [string map $map $a]
        if {$a eq $b} { error "ds_edit: $map changes nothing in $f" }
        ds_spit $f $b
    }
    # ds_png F -- "" when F is a PNG (signature, IHDR first) of 640 x 420, else why not
    proc ds_png {f} {
        if {![file exists $f]} { return "no file" }
        set d [ds_slurp $f]
        if {[string range $d 0 7] ne [binary format c8 {0x89 0x50 0x4e 0x47 0x0d 0x0a 0x1a 0x0a}]} { return "bad signature" }
        if {[binary scan $d @12a4IuIu t w h] != 3 || $t ne "IHDR"} { return "no IHDR" }
        if {$w != 640 || $h != 420} { return "$w x $h" }
        return ""
    }
    set pngs {transfer.png error_ratio.png error_compliance.png error_compliance_rcx.png}

    # ---- the fixture as it is ----------------------------------------------------------
    set r1 [ds_case ok]
    set o1 [file join $dsw out1 datasheet.md]
    lassign [sh {} {*}$dsbin sqrt_cell $r1 $o1] rc text
    result datasheet_writes [expr {$rc == 0 && [file exists $o1]}] "(exit $rc) $text"
    set md [expr {[file exists $o1] ? [ds_slurp $o1] : ""}]
    foreach {name pat} {
        engine_pre   {\*\*Engine\.\*\* Pre-layout figures \(cmp-pre\.meas, mc-pre\.meas, pvt-pre\.meas\): CACE 2\.13\.0 }
        engine_post  {Post-layout figures \(post-pex\.meas, post-rcx\.meas\): the fallback runner `flow/bench\.tcl`}
        pins         {\n\| ix1 \| input \| signal \| [^|]+ \| 1\.25 \.\. 20 uA \| - \|\n}
        pin_point    {\| ix2 \| input \| signal \| [^|]+ \| 5 uA \(a point\) \| - \|}
        pin_cmp      {\| iz \| output \| signal \| [^|]+ \| 2\.81 \.\. 11\.25 uA \| 1\.4 \.\. 2\.4 V \|}
        pin_supply   {\| vdd \| inout \| power \| supply \| - \| 2\.7 \.\. 3\.6 V \|}
        bias         {### Bias the user feeds\n\nIx2 = 5 uA into ix2}
        plots        {!\[Iz against Ix1\]\(plots/transfer\.png\) !\[[^]]+\]\(plots/error_ratio\.png\)}
        plots_cmp    {\(plots/error_compliance\.png\) !\[[^]]+\]\(plots/error_compliance_rcx\.png\)}
        err_cmp_row  {\| tt/27/3\.3 \| 0\.82 \| 0\.81 \| 0\.80 \| 1\.45 \| 1\.45 \| 1\.44 \|}
        per_cond     {\| condition \| sqrt\.err \| sqrt\.err_cmp \|\n\|---\|---\|---\|\n\| tt/27/3\.3 \| 0\.82 \| 1\.45 \|}
        agree        {step agree: pass\): 12 figures side by side; largest difference 0 \(sqrt\.mc_sigma tt_mm/27/3\.3\); all agree\.}
        agree_table  {<details><summary>the 12 figures side by side</summary>\n\n\| figure \| condition \| CACE \| fallback \|}
        xcheck_fail  {### pre-layout\n\nStep xcheck: \*\*FAIL\*\* \(exit 4\)\.\n\*\*The cross-check did not pass\*\*}
        xcheck_text  {```\ncross-check of sqrt_cell \(short form\): NOT JUDGED\n}
        steps        {\| xcheck \| \*\*FAIL\*\* \|}
    } {
        result datasheet_shows_$name [regexp -- $pat $md] "no /$pat/ in $o1"
    }
    result datasheet_no_run_path [expr {[string first $r1 $md] < 0 && [string first RUNDIR $md] < 0}] "the run folder's path is in $o1"
    set sizes {}
    foreach p $pngs {
        set f [file join $dsw out1 plots $p]
        set why [ds_png $f]
        if {$why eq "" && [file size $f] > 40000} { set why "[file size $f] bytes (small: <= 40000)" }
        result datasheet_png_$p [expr {$why eq ""}] $why
    }

    # the same run, written twice (another folder): the same bytes, markdown and plots
    set o2 [file join $dsw out2 datasheet.md]
    lassign [sh {} {*}$dsbin sqrt_cell $r1 $o2] rc text
    set same [expr {$rc == 0 && [file exists $o2] && [ds_slurp $o1] eq [ds_slurp $o2]}]
    foreach p $pngs {
        set a [file join $dsw out1 plots $p]; set b [file join $dsw out2 plots $p]
        if {!([file exists $a] && [file exists $b] && [ds_slurp $a] eq [ds_slurp $b])} { set same 0 }
    }
    result datasheet_reproducible $same "(exit $rc) $text"

    # ---- the fallback engine: no CACE, said so ---------------------------------------
    set rf [ds_case fallback]
    ds_edit [file join $rf signoff.result] {"engine cace" "engine fallback"}
    foreach f [glob [file join $rf sim *-pre.*]] { ds_edit $f {"engine cace 2.13.0" "engine fallback"} }
    file delete [file join $rf agree.txt]
    set of [file join $dsw outf datasheet.md]
    lassign [sh {} {*}$dsbin sqrt_cell $rf $of] rc text
    set mdf [expr {[file exists $of] ? [ds_slurp $of] : ""}]
    result datasheet_fallback [expr {$rc == 0 && [regexp {Pre-layout figures \([^)]+\): the fallback runner `flow/bench.tcl`} $mdf]
        && [regexp {## CACE and the fallback\n\nCACE was not run} $mdf]}] "(exit $rc) $text"

    # ---- the pre-layout files disagree on the engine -----------------------------------
    set rm [ds_case mixed]
    ds_edit [file join $rm sim cmp-pre.meas] {"engine cace 2.13.0" "engine fallback"}
    set om [file join $dsw outm datasheet.md]
    lassign [sh {} {*}$dsbin sqrt_cell $rm $om] rc text
    set mdm [expr {[file exists $om] ? [ds_slurp $om] : ""}]
    result datasheet_engine_mixed [expr {$rc == 0 && [regexp {Pre-layout figures: \*\*the files disagree on the engine\*\*: cmp-pre\.meas from the fallback runner} $mdm]}] "(exit $rc) $text"

    # ---- a cross-check with its table ------------------------------------------------------
    set rx [ds_case xtable]
    ds_spit [file join $rx xcheck.txt] [string map [list @RUN@ $rx] [ds_slurp [file join $dsfix xcheck_table.txt]]]
    ds_edit [file join $rx signoff.result] {"step xcheck status FAIL code 4" "step xcheck status pass code 0"}
    set ox [file join $dsw outx datasheet.md]
    lassign [sh {} {*}$dsbin sqrt_cell $rx $ox] rc text
    set mdx [expr {[file exists $ox] ? [ds_slurp $ox] : ""}]
    result datasheet_xcheck_table [expr {$rc == 0 && [regexp {### pre-layout\n\nStep xcheck: pass\.\n\nVerdict: all 4 agree\.\n\n```\nfigure +condition +path +main +check +difference +tolerance +verdict\nsqrt\.err +tt/27/3\.3 } $mdx]
        && ![regexp {did not pass} $mdx] && [regexp {<summary>tolerances and their reasons</summary>} $mdx]}] "(exit $rc) $text"
    result datasheet_xcheck_no_time [expr {$mdx ne "" && ![regexp {12\.3 s|at a time} $mdx] && [string first $rx $mdx] < 0}] "a wall time or the run path in $ox"

    # ---- fail closed: exit 2, the file named, nothing destroyed -------------------------------
    # ds_bad NAME EDIT PATTERN -- a fixture copy changed by the script EDIT (run with the
    # copy's path in $d) must stop the writer with exit 2 and a message matching PATTERN; the
    # output written before into the same place must be left as it was (bad input destroys
    # nothing), and no half-written file left
    proc ds_bad {name edit pattern {blk sqrt_cell}} {
        global dsw dsbin
        set d [ds_case $name]
        eval $edit
        set o [file join $dsw out_$name datasheet.md]
        file mkdir [file join $dsw out_$name plots]
        ds_spit $o "stale"
        ds_spit [file join $dsw out_$name plots transfer.png] "stale"
        set res [sh {} {*}$dsbin $blk $d $o]
        want datasheet_fails_$name $res 2 $pattern
        set png [file join $dsw out_$name plots transfer.png]
        result datasheet_fails_${name}_nothing_destroyed [expr {[file exists $o] && [ds_slurp $o] eq "stale" && [file exists $png] && [ds_slurp $png] eq "stale"
            && ![llength [glob -nocomplain [file join $dsw out_$name *.new] [file join $dsw out_$name plots *.new]]]}] "the output already in [file dirname $o] was changed, or a .new file left"
    }
    ds_bad no_rows     {file delete [file join $d sim cmp-pre.rows]} {sim/cmp-pre\.rows: missing}
    ds_bad no_rcx_rows {file delete [file join $d sim post-rcx.rows]} {sim/post-rcx\.rows: missing}
    ds_bad no_meas     {file delete [file join $d sim post-rcx.meas]} {sim/post-rcx\.meas: missing}
    ds_bad no_xcheck   {file delete [file join $d xcheck.txt]} {xcheck\.txt: missing.*sign-off steps that did not pass: xcheck}
    ds_bad no_agree    {file delete [file join $d agree.txt]} {agree\.txt: missing}
    # a sign-off that ran the post-layout cross-check must have left its report
    ds_bad no_xcheck_pex {ds_edit [file join $d signoff.result] [list "step \{step spec " "step \{step xcheck_pex status pass code 0 time 1 last x log x\}\nstep \{step spec "]} {xcheck-pex\.txt: missing}
    ds_bad bad_row     {ds_edit [file join $d sim pvt-pre.rows] {"tt/27/3.3 0 27 3.3 1.5 0.5 " "tt/27/3.3 0 27 3.3 nan 0.5 "}} {pvt-pre\.rows:5: column vz is 'nan'}
    ds_bad short_row   {ds_edit [file join $d sim post-rcx.rows] {" 1.77724E-12 -0.000334578" ""}} {post-rcx\.rows:3: 10 fields, expected 12}
    ds_bad stale_meas  {ds_edit [file join $d sim pvt-pre.meas] {"sqrt.err tt/27/3.3 0.8161135593999891" "sqrt.err tt/27/3.3 0.8261135593999891"}} {pvt-pre\.meas:7: sqrt\.err at tt/27/3\.3 is 0\.826.*files of different runs}
    ds_bad no_engine   {ds_edit [file join $d signoff.result] {" engine cace" ""}} {signoff\.result:2: no 'engine cace' or 'engine fallback'}
    ds_bad no_lvs      {file delete [file join $d layout lvs.result]} {layout/lvs\.result: missing, yet step lvs passed}
    ds_bad meas_engine {ds_edit [file join $d sim mc-pre.meas] {"engine cace 2.13.0\n" ""}} {mc-pre\.meas:1: no 'engine \.\.\.' line}
    # a block whose pins are malformed, or whose declared input range the benches do not cover
    foreach {name map pattern} [list \
        pin_dir   [list "ix1 \{dir input  type" "ix1 \{dir sideways type"] {block\.tcl:\d+: pin ix1: dir must be input, output or inout} \
        pin_range {"current {1.25e-6 20e-6 A}" "current {1e-6 20e-6 A}"} {block\.tcl:\d+: pin ix1: current 1 \.\. 20 uA, but the benches' points span 1\.25 \.\. 20 uA} \
        pin_unit  {"compliance {1.4 2.4 V}" "compliance {1.4 2.4 A}"} {block\.tcl:\d+: pin iz: a compliance's unit is V} \
    ] {
        set bd [file join $dsw blk_$name sqrt_cell]
        file mkdir $bd
        set src [file join $root blocks sqrt_cell block.tcl]
        ds_spit [file join $bd block.tcl] [string map $map [ds_slurp $src]]
        if {[ds_slurp [file join $bd block.tcl]] eq [ds_slurp $src]} { result datasheet_fails_$name 0 "the edit $map changes nothing in $src"; continue }
        ds_bad $name {} $pattern $bd
    }
}
