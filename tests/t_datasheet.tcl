# t_datasheet.tcl -- the datasheet writer flow/datasheet.tcl on a fixed run folder
# (tests/cases/datasheet/short: a real short-form sqrt_cell sign-off, engine cace, trimmed; see
# its README) and a copy of the block folder (blocks/sqrt_cell). Sourced by tests/run.tcl.
#
# What it shows, each from the run's figures (the expected values are read from the fixture's
# .meas files, not typed in): the first screen -- the function, the symbol's pin order, the pin
# table with the input pins' voltages and the supply current measured over corners, the signed
# range against the plan's, the bias and what its error does, the supply current with its worst
# condition, the area, the rows with their worst condition before and after extraction and
# their margin, the Monte Carlo's mean, sigma, samples and seeds, the netlists by hash -- then
# the schematic's view (a relative link), the plots (valid PNGs, small, relative links), then
# the verification detail (engines, provenance, per-condition tables, CACE against the
# fallback, the cross-check) after its heading. A figure planted in the rows and the .meas
# (an input pin's voltage, the supply current) appears where it belongs; the plan going beyond
# the signed range is warned of; the same run gives the same bytes (markdown and PNGs).
# Fail closed (exit 2, the file named, the output already there left as it was): a rows file,
# a .meas file, agree.txt, xcheck*.txt missing; a malformed row (file and line); rows that do
# not give the .meas figures (a planted pin voltage in the .meas alone); the supply-current
# figures gone; a .meas without its netlist; a sign-off without its engine; a malformed pin, a
# declared input range the benches do not cover; the bias error not set; the schematic's view
# missing, not an SVG, drawn without the kit's symbols or without a device; the symbol's pins
# not the block's; Monte Carlo samples that are not block.tcl's seeds' count.
if {[selected datasheet]} {
    puts "== datasheet writer"
    set dsw [file join $out datasheet.Work]
    file delete -force $dsw
    file mkdir $dsw
    set dsfix [file join $root tests cases datasheet]
    set dsbin [list $tcl [file join $root flow datasheet.tcl]]

    proc ds_slurp {f} { set h [open $f r]; fconfigure $h -translation binary; set d [read $h]; close $h; return $d }
    proc ds_spit {f d} { set h [open $f w]; fconfigure $h -translation binary; puts -nonewline $h $d; close $h }
    # ds_case NAME -- a fresh copy of the fixture run folder (@RUN@ its own path); its path
    proc ds_case {name} {
        global dsw dsfix
        set d [file join $dsw $name]
        file delete -force $d
        file copy [file join $dsfix short] $d
        foreach f [concat [glob -nocomplain -type f -directory $d *] [glob -nocomplain -type f -directory $d */*]] {
            set t [ds_slurp $f]
            if {[string first @RUN@ $t] >= 0} { ds_spit $f [string map [list @RUN@ $d] $t] }
        }
        return $d
    }
    # ds_edit FILE MAP -- string map on a file's text (the edit must change something)
    proc ds_edit {f map} {
        set a [ds_slurp $f]
        set b [string map $map $a]
        if {$a eq $b} { error "ds_edit: $map changes nothing in $f" }
        ds_spit $f $b
    }
    # ds_set FILE COND COL VALUE -- the first row of COND in a .rows file: column COL set to VALUE
    proc ds_set {f cond col value} {
        set ls [split [ds_slurp $f] \n]
        set cols [lrange [lindex $ls 1] 2 end]
        set k [expr {[lsearch -exact $cols $col] + 1}]
        if {$k == 0} { error "ds_set: no column $col in $f" }
        for {set i 2} {$i < [llength $ls]} {incr i} {
            if {[lindex [lindex $ls $i] 0] eq $cond} { lset ls $i [lreplace [lindex $ls $i] $k $k $value]; break }
        }
        if {$i == [llength $ls]} { error "ds_set: no row of $cond in $f" }
        ds_spit $f [join $ls \n]
    }
    # ds_setfig FILE FIG COND VALUE -- a figure's line of a .meas file set to VALUE
    proc ds_setfig {f fig cond value} {
        set a [ds_slurp $f]
        set n [regsub -line "^fig [string map {. \\.} $fig] [string map {. \\. / /} $cond] \\S+\$" $a "fig $fig $cond $value" b]
        if {$n != 1} { error "ds_setfig: no line 'fig $fig $cond' in $f" }
        ds_spit $f $b
    }
    # ds_figs FILE FIG -- the fixture's figure FIG as a dict condition -> value
    proc ds_figs {f fig} {
        set d {}
        foreach l [split [ds_slurp $f] \n] { if {[lindex $l 0] eq "fig" && [lindex $l 1] eq $fig} { dict set d [lindex $l 2] [lindex $l 3] } }
        return $d
    }
    proc ds_ext {d how} {
        set bc ""; set bv ""
        dict for {c v} $d { if {$bv eq "" || ($how eq "max" ? $v > $bv : $v < $bv)} { set bc $c; set bv $v } }
        return [list $bc $bv]
    }
    proc ds_re {s} { return [regsub -all {[][\\.*+?(){}|^$]} $s {\\&}] }
    # ds_png F -- "" when F is a PNG (signature, IHDR first) of 640 x 420, else why not
    proc ds_png {f} {
        if {![file exists $f]} { return "no file" }
        set d [ds_slurp $f]
        if {[string range $d 0 7] ne [binary format c8 {0x89 0x50 0x4e 0x47 0x0d 0x0a 0x1a 0x0a}]} { return "bad signature" }
        if {[binary scan $d @12a4IuIu t w h] != 3 || $t ne "IHDR"} { return "no IHDR" }
        if {$w != 640 || $h != 420} { return "$w x $h" }
        return ""
    }
    set pngs {transfer.png error_grid.png error_compliance.png error_compliance_rcx.png}

    # ---- the block: a copy of blocks/sqrt_cell with its schematic's view ------------------------
    # (the view is exported by xschem beside the schematic; a block that has none yet gets one
    # exported into the copy, said so)
    proc ds_block {name} {
        global dsw root
        set d [file join $dsw $name sqrt_cell]
        file delete -force [file dirname $d]
        file mkdir [file dirname $d]
        file copy [file join $root blocks sqrt_cell] $d
        file delete -force [file join $d plots] [file join $d datasheet.md]
        return $d
    }
    set dsblk [ds_block blk]
    set svg [file join $dsblk xschem sqrt_cell.svg]
    if {![file exists $svg]} {
        puts "   (blocks/sqrt_cell/xschem/sqrt_cell.svg is not there yet: exported into the test's copy)"
        set rcs [file join $dsw xschemrc.tcl]
        ds_spit $rcs "source [list [file join $root flow common.tcl]]\nsource [list [file join $root flow kit.tcl]]\nkit::require \[kit::select sky130A\]\nputs \[kit::path xschemrc\]\n"
        set msg ""
        if {![catch {exec $tcl $rcs} rcf]} {
            set cwd [pwd]
            cd [file join $dsblk xschem]
            catch {exec xschem -q -x --rcfile [string trim $rcf] --svg --plotfile $svg sqrt_cell.sch 2>@1} msg
            cd $cwd
        } else { set msg $rcf }
    }
    result datasheet_view_there [file exists $svg] "no $svg (xschem export: [expr {[info exists msg] ? $msg : {}}])"
    set svgtext [expr {[file exists $svg] ? [ds_slurp $svg] : ""}]

    # ---- the fixture as it is ----------------------------------------------------------
    set r1 [ds_case ok]
    set o1 [file join $dsw out1 datasheet.md]
    file mkdir [file join $dsw out1 plots]
    ds_spit [file join $dsw out1 plots error_ratio.png] "an older writer's plot"
    lassign [sh {} {*}$dsbin $dsblk $r1 $o1] rc text
    result datasheet_writes [expr {$rc == 0 && [file exists $o1]}] "(exit $rc) $text"
    set md [expr {[file exists $o1] ? [ds_slurp $o1] : ""}]
    # the expected values, from the fixture's figures
    set fpvt [file join $r1 sim pvt-pre.meas]
    set fcmp [file join $r1 sim cmp-pre.meas]
    set fmc  [file join $r1 sim mc-pre.meas]
    set vlo {}; set vhi {}; set idd {}
    foreach f [list $fpvt $fcmp] {
        foreach p {ix1 ix2} {
            dict for {c v} [ds_figs $f sqrt.v${p}_lo] { if {![dict exists $vlo $p $c] || $v < [dict get $vlo $p $c]} { dict set vlo $p $c $v } }
            dict for {c v} [ds_figs $f sqrt.v${p}_hi] { if {![dict exists $vhi $p $c] || $v > [dict get $vhi $p $c]} { dict set vhi $p $c $v } }
        }
        dict for {c v} [ds_figs $f sqrt.idd] { if {![dict exists $idd $c] || $v > [dict get $idd $c]} { dict set idd $c $v } }
    }
    foreach p {ix1 ix2} {
        set ds_pinv($p) "[format %.4g [lindex [ds_ext [dict get $vlo $p] min] 1]] .. [format %.4g [lindex [ds_ext [dict get $vhi $p] max] 1]] V (measured over corners)"
    }
    lassign [ds_ext $idd max] iddc iddv
    set iddlo [format %.4g [expr {[lindex [ds_ext $idd min] 1] * 1e6}]]
    set iddhi [format %.4g [expr {$iddv * 1e6}]]
    set iddtyp [format %.4g [expr {[dict get $idd tt/27/3.3] * 1e6}]]
    set errs [ds_figs $fpvt sqrt.err]
    set wc ""; set wv ""
    dict for {c v} $errs { if {$wv eq "" || abs($v) > abs($wv)} { set wc $c; set wv $v } }
    set mcf {}
    foreach k {sqrt.mc_mean sqrt.mc_sigma sqrt.mc_samples sqrt.err_mc3s.n} { dict set mcf $k [dict values [ds_figs $fmc $k]] }
    regexp -line {^netlist \S+ ([0-9a-f]{12})} [ds_slurp $fpvt] -> prehash
    regexp -line {^netlist \S+ ([0-9a-f]{12})} [ds_slurp [file join $r1 sim post-rcx.meas]] -> rcxhash
    set area [dict values [ds_figs [file join $r1 layout layout.meas] sqrt.area]]
    foreach {name pat} [list \
        title        {^# sqrt_cell datasheet\n\n\*\*Up-down voltage-translinear square-root cell\*\*, kit sky130A\. The square root of a product of two currents: fed Ix1 into ix1} \
        pin_order    {Symbol `sqrt_cell` \(xschem/sqrt_cell\.sym\), pins in order: \*\*ix1 ix2 iz vdd vss\*\* \(a SPICE call: `X1 ix1 ix2 iz vdd vss sqrt_cell`\)} \
        pin_head     {\n\| pin \| direction \| what \| current \| voltage \|\n} \
        pin_ix1      "\\n\\| ix1 \\| input \\| \[^|\]+ \\| 0\\.39 \\.\\. 3\\.61 uA \\(signed, 9 points\\) \\| [ds_re $ds_pinv(ix1)] \\|\\n" \
        pin_ix2      "\\n\\| ix2 \\| input \\| \[^|\]+ \\| 1\\.48 \\.\\. 2\\.69 uA \\(signed at 1\\.48, 2, 2\\.69 uA\\) \\| [ds_re $ds_pinv(ix2)] \\|\\n" \
        pin_iz       {\n\| iz \| output \| [^|]+ \| 0\.847 \.\. 3\.13 uA \(bias \+ Iz\) \| 1\.4 \.\. 2\.4 V \(signed compliance; benches at 1\.4, 1\.5, 2\.4 V\) \|\n} \
        pin_vdd      "\\n\\| vdd \\| inout \\(power\\) \\| supply \\| $iddlo \\.\\. $iddhi uA \\(measured over corners\\) \\| 2\\.7 \\.\\. 3\\.6 V \\(signed\\) \\|\\n" \
        pin_vss      {\n\| vss \| inout \(ground\) \| ground, substrate \| - \| 0 V \(reference\) \|\n} \
        signed       {\*\*Signed range\.\*\* Ix1 0\.39 \.\. 3\.61 uA \(9 points\) at Ix2 1\.48, 2, 2\.69 uA; V\(iz\) = 1\.4, 1\.5, 2\.4 V, at .+? before layout, at tt/27/3\.3, ss/-40/2\.7, ff/125/3\.6 after extraction\. The design plan's \(analysis/plan\.tsv\): Ix1 0\.39 \.\. 3\.61 uA \(sqrt_ix1_lo, sqrt_ix1_hi\); Ix2 [0-9.]+ \.\. [0-9.]+ uA \(sqrt_ix2_lo, sqrt_ix2_hi\): within it\.} \
        bias         {\n\*\*Bias to feed\.\*\* Ix2 = 1\.48 \.\. 2\.69 uA into ix2} \
        bias_error   {\n\*\*A bias error\.\*\* A bias fed \(1 \+ d\) times \(Ix1 \+ Ix2\)/4 shifts Iz by -d} \
        supply       "\\*\\*Supply current\\*\\* \\(into vdd; sqrt\\.idd, the largest over the input grid and V\\(iz\\) at each condition\\): $iddtyp uA at typical \\(tt/27/3\\.3\\); $iddlo \\.\\. $iddhi uA over the [dict size $idd] pre-layout conditions, the most at \\*\\*[ds_re $iddc]\\*\\*; after extraction" \
        area         "\\*\\*Area\\.\\*\\* [format %.0f $area] um\\^2 \\(\[0-9.\]+ mm\\^2, Magic's cell box of the layout; row sqrt\\.area, limit <= 7321 um2\\)" \
        signoff      {\*\*Sign-off\*\* \(short form\): every step passed} \
        rows_head    {### Specification rows\n\n\| row \| figure \| limit \| pre-layout: worst \(condition\) \| extracted C \(pex\) \| extracted R\+C \(rcx\) \| least margin \| verdict \|} \
        row_pvt      "\\n\\| sqrt\\.err_pvt \\| sqrt\\.err \\| -5\\.\\.5 % \\| [format %.2f $wv] \\([ds_re $wc]\\) \\| -?\[0-9.\]+ \\(\[^)\]+\\) \\| -?\[0-9.\]+ \\(\[^)\]+\\) \\| [format %.2f [expr {5 - abs($wv)}]] \\(pre\\) \\| pass \\|\\n" \
        row_mc       {\n\| sqrt\.err_mc \| sqrt\.err_mc3s \| <= 7 % \(n >= 30\) \| [0-9.]+ \(tt_mm/27/3\.3, n 30\) \| - \| - \| [0-9.]+ \(pre\) \| pass \|\n} \
        row_area     {\n\| sqrt\.area \| sqrt\.area \| <= 7321 um2 \| [0-9.]+ \(layout\) \| - \| - \| [0-9.]+ \(layout\) \| pass \|\n} \
        mc_line      "mean [format %.2f [dict get $mcf sqrt.mc_mean]] %, sigma [format %.2f [dict get $mcf sqrt.mc_sigma]] %, \[^;\]+; [dict get $mcf sqrt.mc_samples] samples \\([dict get $mcf sqrt.err_mc3s.n] distinct\\), seeds 1 and 2, 15 samples each \\(block\\.tcl runs\\(mc\\), short form\\)" \
        produced     "\\*\\*What produced the figures\\.\\*\\* Before layout: the schematic's netlist \\(sha256 `$prehash`\\), the fallback runner, \[^;\]+; Monte Carlo at tt_mm/27/3\\.3, seeds 1 and 2, 15 samples each\\. After extraction: the extracted C netlist \\(sha256 `\[0-9a-f\]{12}`\\), the extracted R\\+C netlist \\(sha256 `$rcxhash`\\)" \
        svg_link     {\n## Schematic\n\n!\[sqrt_cell schematic \(sqrt_cell\.sch, xschem\)\]\(xschem/sqrt_cell\.svg\)\n} \
        plots        {!\[[^]]+\]\(plots/transfer\.png\) !\[[^]]+\]\(plots/error_grid\.png\)} \
        plots_cmp    {!\[[^]]+\]\(plots/error_compliance\.png\) !\[[^]]+\]\(plots/error_compliance_rcx\.png\)} \
        plot_worst   "the worst condition of sqrt\\.err_pvt before layout [ds_re [join [lreplace [split $wc /] 1 1 "[lindex [split $wc /] 1] C"] { }]] V" \
        benches      {\nBench schematics: bench dc \(runs cmp, mc, post, pvt\): \[xschem/tb_dc\.sch\]\(xschem/tb_dc\.(svg|sch)\); the cross-check's bench: \[xschem/tb_xcheck\.sch\]\(xschem/tb_xcheck\.(svg|sch)\)\.\n} \
        provenance   "\\n\\| pvt-pre\\.meas \\| pre \\| the fallback runner \\| the schematic's netlist `sqrt_cell\\.spice` `$prehash\[0-9a-f\]{52}` \\| " \
        per_cond     {#### Worst Iz error over the grid, % \(sqrt\.err / sqrt\.err_cmp\)\n\n[^\n]+\n\n\| condition \| value \|\n\|---\|---\|\n\| tt/27/3\.3 \| -?[0-9.]+ / -?[0-9.]+ \|} \
        per_idd      {#### Supply current, uA \(sqrt\.idd\)} \
        per_vin      {#### Input pin voltages, V \(ix1 / ix2, lowest \.\. highest\)} \
        agree        {step agree: pass\): \d+ figures side by side; largest difference 0 \([^)]+\); all agree\.} \
        xcheck_table {#### pre-layout\n\nStep xcheck: pass\.\n\nVerdict: all \d+ agree\.\n\n```\nfigure +condition +path +main +check +difference +tolerance +verdict\nsqrt\.err +tt/27/3\.3 } \
        xcheck_tol   {<summary>tolerances and their reasons</summary>} \
        xcheck_rcx   {#### after extraction, R\+C \(rcx\)\n\nStep xcheck_rcx: pass\.} \
        steps        {\| xcheck \| pass \|} \
    ] {
        result datasheet_shows_$name [regexp -- $pat $md] "no /$pat/ in $o1"
    }
    # the first screen first, the verification detail after its heading
    set order {}
    foreach h {"| pin | direction" "**Supply current**" "### Specification rows" "## Schematic" "## Transfer and error" "## Verification detail" "### Provenance" "### CACE and the fallback" "### Cross-check"} {
        lappend order [string first $h $md]
    }
    result datasheet_order [expr {-1 ni $order && $order eq [lsort -integer $order]}] "positions $order"
    result datasheet_no_run_path [expr {[string first $r1 $md] < 0 && [string first @RUN@ $md] < 0 && [string first $dsw $md] < 0}] "a run or work path is in $o1"
    result datasheet_no_time [expr {$md ne "" && ![regexp {\d+\.\d+ s\M|at a time|GMT|UTC|\m20[2-9]\d\M|\m(Jan|Feb|Mar|Apr|May|Jun|Jul|Aug|Sep|Oct|Nov|Dec) +\d} $md]}] "a wall time or date in $o1"
    foreach p $pngs {
        set f [file join $dsw out1 plots $p]
        set why [ds_png $f]
        if {$why eq "" && [file size $f] > 40000} { set why "[file size $f] bytes (small: <= 40000)" }
        result datasheet_png_$p [expr {$why eq ""}] $why
    }
    result datasheet_old_plot_removed [expr {![file exists [file join $dsw out1 plots error_ratio.png]]}] "plots/error_ratio.png (another writer's) left"

    # the same run, written twice (another folder): the same bytes, markdown and plots
    set o2 [file join $dsw out2 datasheet.md]
    lassign [sh {} {*}$dsbin $dsblk $r1 $o2] rc text
    set same [expr {$rc == 0 && [file exists $o2] && [ds_slurp $o1] eq [ds_slurp $o2]}]
    foreach p $pngs {
        set a [file join $dsw out1 plots $p]; set b [file join $dsw out2 plots $p]
        if {!([file exists $a] && [file exists $b] && [ds_slurp $a] eq [ds_slurp $b])} { set same 0 }
    }
    result datasheet_reproducible $same "(exit $rc) $text"

    # ds_run NAME ?BLOCK? -- write the datasheet of the case folder NAME; {rc text md}
    proc ds_run {name {blk ""}} {
        global dsw dsbin dsblk
        if {$blk eq ""} { set blk $dsblk }
        set o [file join $dsw out_$name datasheet.md]
        lassign [sh {} {*}$dsbin $blk [file join $dsw $name] $o] rc text
        return [list $rc $text [expr {[file exists $o] ? [ds_slurp $o] : ""}]]
    }
    # ds_blockedit NAME MAP -- a copy of the block with block.tcl string-mapped (MAP must change it)
    proc ds_blockedit {name map} {
        global root
        set bd [ds_block blk_$name]
        set src [file join $root blocks sqrt_cell block.tcl]
        if {![file exists [file join $bd xschem sqrt_cell.svg]]} { file copy [file join $::dsblk xschem sqrt_cell.svg] [file join $bd xschem sqrt_cell.svg] }
        set t [string map $map [ds_slurp $src]]
        if {$t eq [ds_slurp $src]} { error "ds_blockedit: $map changes nothing in $src" }
        ds_spit [file join $bd block.tcl] $t
        return $bd
    }

    # ---- planted figures appear where they belong ----------------------------------------------
    # an input pin's voltage: the lowest ix1 voltage at typical, in the rows and the .meas
    set d [ds_case plant_vix1]
    ds_set [file join $d sim pvt-pre.rows] tt/27/3.3 vix1 0.98765
    ds_setfig [file join $d sim pvt-pre.meas] sqrt.vix1_lo tt/27/3.3 0.98765
    lassign [ds_run plant_vix1] rc text mdp
    result datasheet_planted_vix1 [expr {$rc == 0 && [regexp "\\n\\| ix1 \\| input \\| \[^|\]+ \\| \[^|\]+ \\| 0\\.9877 \\.\\. [ds_re [format %.4g [lindex [ds_ext [dict get $vhi ix1] max] 1]]] V \\(measured over corners\\) \\|" $mdp]
        && [regexp {ix1 lowest 0\.988 V at tt/27/3\.3} $mdp]}] "(exit $rc) $text"
    # the supply current: the largest at the extreme ss/-40/2.7, in a compliance run's rows and .meas
    set d [ds_case plant_idd]
    ds_set [file join $d sim cmp-pre.rows] ss/-40/2.7 idd 9.8765E-06
    ds_setfig [file join $d sim cmp-pre.meas] sqrt.idd ss/-40/2.7 9.8765E-06
    lassign [ds_run plant_idd] rc text mdp
    result datasheet_planted_idd [expr {$rc == 0 && [regexp "uA over the [dict size $idd] pre-layout conditions, the most at \\*\\*ss/-40/2\\.7\\*\\*" $mdp]
        && [regexp "\\n\\| vdd \\| inout \\(power\\) \\| supply \\| $iddlo \\.\\. 9\\.877 uA \\(measured over corners\\)" $mdp]}] "(exit $rc) $text"
    # the bias error and the bias: block.tcl's words
    set bd [ds_blockedit bias_error [list {set block(bias_error) "A bias fed} {set block(bias_error) "PLANTED bias error. A bias fed}]]
    lassign [ds_run [file tail [ds_case bias_error]] $bd] rc text mdp
    result datasheet_planted_bias_error [expr {$rc == 0 && [regexp {\n\*\*A bias error\.\*\* PLANTED bias error\. A bias fed} $mdp]}] "(exit $rc) $text"
    # the design plan beyond the signed range: warned of (ix2's plan range taken as ix1's keys)
    set bd [ds_blockedit plan_beyond [list "# Bench dc:" "set block(plan) {ix2 {sqrt_ix1_lo sqrt_ix1_hi}}\n# Bench dc:"]]
    lassign [ds_run [file tail [ds_case plan_beyond]] $bd] rc text mdp
    result datasheet_plan_beyond_warned [expr {$rc == 0 && [regexp {\*\*Warning: the design plan uses more than the cell is signed for\*\*: Ix2 0\.39 \.\. 3\.61 uA \(sqrt_ix1_lo, sqrt_ix1_hi\), beyond the signed 1\.48 \.\. 2\.69 uA} $mdp]
        && ![regexp {Warning} [ds_slurp $o1]]}] "(exit $rc) $text"
    # a block.tcl title: the first line
    set bd [ds_blockedit title [list {set block(title) "Up-down} {set block(title) "PLANTED up-down}]]
    lassign [ds_run [file tail [ds_case title]] $bd] rc text mdp
    result datasheet_planted_title [expr {$rc == 0 && [regexp {^# sqrt_cell datasheet\n\n\*\*PLANTED up-down} $mdp]}] "(exit $rc) $text"

    # ---- the fallback engine: no CACE, said so ---------------------------------------
    set rf [ds_case fallback]
    ds_edit [file join $rf signoff.result] {"engine cace" "engine fallback"}
    file delete [file join $rf agree.txt]
    lassign [ds_run fallback] rc text mdf
    result datasheet_fallback [expr {$rc == 0 && [regexp {Pre-layout figures \([^)]+\): the fallback runner `flow/bench.tcl`} $mdf]
        && [regexp {### CACE and the fallback\n\nCACE was not run} $mdf]}] "(exit $rc) $text"

    # ---- the pre-layout files disagree on the engine -----------------------------------
    set rm [ds_case mixed]
    ds_edit [file join $rm sim cmp-pre.meas] {"engine fallback" "engine cace 2.13.0"}
    lassign [ds_run mixed] rc text mdm
    result datasheet_engine_mixed [expr {$rc == 0 && [regexp {Pre-layout figures: \*\*the files disagree on the engine\*\*: cmp-pre\.meas from CACE 2\.13\.0} $mdm]}] "(exit $rc) $text"

    # ---- a cross-check that was not judged: said so, its text shown ------------------------
    set rx [ds_case xfail]
    ds_spit [file join $rx xcheck.txt] "cross-check of sqrt_cell (short form): NOT JUDGED\nthe main's figures come from engine 'cace': planted\n"
    ds_edit [file join $rx signoff.result] {"step xcheck status pass code 0" "step xcheck status FAIL code 4"}
    lassign [ds_run xfail] rc text mdx
    result datasheet_xcheck_fail [expr {$rc == 0 && [regexp {#### pre-layout\n\nStep xcheck: \*\*FAIL\*\* \(exit 4\)\.\n\*\*The cross-check did not pass\*\*} $mdx]
        && [regexp {```\ncross-check of sqrt_cell \(short form\): NOT JUDGED\n} $mdx] && [regexp {\*\*Sign-off\*\* \(short form\): \*\*not passed\*\*: xcheck \(exit 4\)} $mdx]}] "(exit $rc) $text"

    # ---- fail closed: exit 2, the file named, nothing destroyed -------------------------------
    # ds_bad NAME EDIT PATTERN ?BLOCK? -- a fixture copy changed by the script EDIT (run with the
    # copy's path in $d) must stop the writer with exit 2 and a message matching PATTERN; the
    # output written before into the same place must be left as it was (bad input destroys
    # nothing), and no half-written file left
    proc ds_bad {name edit pattern {blk ""}} {
        global dsw dsbin dsblk
        if {$blk eq ""} { set blk $dsblk }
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
    ds_bad no_xcheck   {file delete [file join $d xcheck.txt]; ds_edit [file join $d signoff.result] {"step xcheck status pass code 0" "step xcheck status FAIL code 4"}} {xcheck\.txt: missing.*sign-off steps that did not pass: xcheck}
    ds_bad no_agree    {file delete [file join $d agree.txt]} {agree\.txt: missing}
    # a sign-off that ran the post-layout cross-check must have left its report
    ds_bad no_xcheck_pex {file delete [file join $d xcheck-pex.txt]} {xcheck-pex\.txt: missing}
    ds_bad bad_row     {ds_set [file join $d sim pvt-pre.rows] tt/27/3.3 vz nan} {pvt-pre\.rows:\d+: column vz is 'nan'}
    ds_bad short_row   {set f [file join $d sim post-rcx.rows]; set ls [split [ds_slurp $f] \n]; lset ls 2 [lrange [lindex $ls 2] 0 end-1]; ds_spit $f [join $ls \n]} {post-rcx\.rows:3: 14 fields, expected 15}
    ds_bad stale_meas  {ds_setfig [file join $d sim pvt-pre.meas] sqrt.err tt/27/3.3 0.5} {pvt-pre\.meas:\d+: sqrt\.err at tt/27/3\.3 is 0\.5, but .*files of different runs}
    # an input pin's voltage planted in the .meas alone: the rows do not give it
    ds_bad vix_meas_only {ds_setfig [file join $d sim cmp-pre.meas] sqrt.vix2_hi ff/125/3.6 2.5} {cmp-pre\.meas:\d+: sqrt\.vix2_hi at ff/125/3\.6 is 2\.5, but .*files of different runs}
    # the supply current gone from the figures (the rows still give it)
    ds_bad no_idd      {foreach f {pvt-pre.meas cmp-pre.meas} { set f [file join $d sim $f]; ds_spit $f [join [lmap l [split [ds_slurp $f] \n] {expr {[lindex $l 1] eq "sqrt.idd" ? [continue] : $l}}] \n] }} {pvt-pre\.meas:1: no figure sqrt\.idd at .*files of different runs}
    ds_bad no_netlist  {set f [file join $d sim post-pex.meas]; ds_spit $f [join [lmap l [split [ds_slurp $f] \n] {expr {[lindex $l 0] eq "netlist" ? [continue] : $l}}] \n]} {post-pex\.meas:1: no 'netlist PATH SHA256' line}
    ds_bad no_engine   {ds_edit [file join $d signoff.result] {" engine cace" ""}} {signoff\.result:2: no 'engine cace' or 'engine fallback'}
    ds_bad no_lvs      {file delete [file join $d layout lvs.result]} {layout/lvs\.result: missing, yet step lvs passed}
    ds_bad meas_engine {ds_edit [file join $d sim mc-pre.meas] {"engine fallback\n" ""}} {mc-pre\.meas:1: no 'engine \.\.\.' line}
    # a block whose pins, bias error, seeds, symbol or view are not what the run and the
    # datasheet need
    foreach {name map pattern} [list \
        pin_dir    [list "ix1 \{dir input  type" "ix1 \{dir sideways type"] {block\.tcl:\d+: pin ix1: dir must be input, output or inout} \
        pin_range  {"current {0.39e-6 3.61e-6 A}" "current {0.3e-6 3.61e-6 A}"} {block\.tcl:\d+: pin ix1: current 0\.3 \.\. 3\.61 uA, but the benches' points span 0\.39 \.\. 3\.61 uA} \
        pin_unit   {"compliance {1.4 2.4 V}" "compliance {1.4 2.4 A}"} {block\.tcl:\d+: pin iz: a compliance's unit is V} \
        bias_error_unset {"set block(bias_error)" "set block(bias_error_gone)"} {block\.tcl:\d+: block\(bias_error\) is not set} \
        bias_error_empty [list "set block(bias_error) \"A bias fed" "set block(bias_error) \"\"\nset block(bias_error_was) \"A bias fed"] {block\.tcl:\d+: block\(bias_error\) is empty} \
        mc_seeds   {"short {chunks {1 2} mc_runs 15}" "short {chunks {1 2 3} mc_runs 15}"} {mc-pre\.meas:\d+: 30 samples, but block\.tcl's runs\(mc\) \(short form\) draws 3 seeds x 15 = 45} \
    ] {
        set bd [ds_blockedit $name $map]
        ds_bad $name {} $pattern $bd
    }
    # the symbol and the schematic's view
    foreach {name file map pattern} {
        sym_pins  sqrt_cell.sym {{name=iz dir=inout} {name=io dir=inout}} {sqrt_cell\.sym:1: the symbol's pins \(ix1 ix2 io vdd vss\) are not those of block\(pins\)}
        svg_gone  sqrt_cell.svg {} {xschem/sqrt_cell\.svg: missing, needed by the datasheet \(the schematic's view}
        svg_not   sqrt_cell.svg {<svg <html} {sqrt_cell\.svg:1: not an SVG file}
        svg_nosym sqrt_cell.svg {>MZ2</text> {>---MISSING SYMBOL---</text><text>MZ2</text>}} {sqrt_cell\.svg:\d+: drawn without the kit's symbols}
        svg_stale sqrt_cell.svg {>MZ2</text> >MQ2</text>} {sqrt_cell\.svg:1: shows no device MZ2 of sqrt_cell\.sch \(line \d+\)}
    } {
        set bd [ds_block blk_$name]
        file copy -force $svg [file join $bd xschem sqrt_cell.svg]
        set f [file join $bd xschem $file]
        if {$map eq ""} { file delete $f } else { ds_edit $f $map }
        ds_bad $name {} $pattern $bd
    }
}
