# t_install.tcl -- flow/install-deps.sh: every tool checked (and found here), a hidden tool
# named with where it comes from, a klayout without Python or a netgen that is not the LVS
# tool counted as missing, nothing installed in check mode or when not root, and the install
# step going package by package. Sourced by tests/run.tcl.
#
# A case runs the script with PATH set to ONLY a folder of symlinks (the tools minus the one
# hidden, the few utilities the script and the tool wrappers use) and fake apt-get /
# apt-cache that log every call: so the hidden tool cannot be reached and nothing real can
# be installed, whoever runs the tests.
if {[selected install]} {
    puts "== install-deps"
    set deps [file join $root flow install-deps.sh]
    set ibash [auto_execok bash]
    set idir [file join $out install]
    file delete -force $idir
    file mkdir $idir

    # the tools the flow runs, as found on the real PATH (python3: the real interpreter,
    # not a shim that needs more of PATH)
    set inst_real {}
    foreach t {make tclsh git ngspice xschem magic netgen klayout} {
        dict set inst_real $t [lindex [auto_execok $t] 0]
    }
    if {[catch {exec python3 -c {import sys; print(sys.executable)} </dev/null} py]} { set py [lindex [auto_execok python3] 0] }
    dict set inst_real python3 $py
    # utilities: the script's (bash, coreutils) and the tool wrappers' (uname, cut)
    set inst_util {}
    foreach u {bash env mktemp rm mkdir timeout id cat uname cut sleep tail sed} {
        if {[auto_execok $u] ne ""} { dict set inst_util $u [lindex [auto_execok $u] 0] }
    }
    set inst_ln [lindex [auto_execok ln] 0]

    # inst_bin CASE HIDE FAKES ?APTCACHE? -- a folder CASE/bin holding the tools except
    # those in HIDE, the fake scripts FAKES (dict name -> sh body), a logging fake apt-get
    # (apt-get install netgen-lvs links the real netgen as netgen-lvs, as Debian would) and
    # a fake apt-cache answering 'Candidate:' from APTCACHE (dict package -> version).
    proc inst_bin {case hide fakes {aptcache {}}} {
        global idir inst_real inst_util inst_ln
        set d [file join $idir $case]
        set bin [file join $d bin]
        file mkdir $bin
        dict for {t p} [dict merge $inst_util $inst_real] {
            if {$t in $hide || [dict exists $fakes $t] || $p eq ""} continue
            file link -symbolic [file join $bin $t] $p
        }
        set log [file join $d apt.log]
        set real_netgen [dict get $inst_real netgen]
        set cases ""
        dict for {p v} $aptcache { append cases "        $p) echo \"  Candidate: $v\" ;;\n" }
        dict set fakes apt-get [string map [list @LOG@ $log @LN@ $inst_ln @NG@ $real_netgen @BIN@ $bin] {
echo "$*" >> '@LOG@'
case " $* " in *" install "*" netgen-lvs "*) '@LN@' -s '@NG@' '@BIN@/netgen-lvs' ;; esac
exit 0}]
        dict set fakes apt-cache "
if \[ \"\$1\" = policy \]; then
    echo \"\$2:\"
    echo '  Installed: (none)'
    case \$2 in
$cases        *) echo '  Candidate: (none)' ;;
    esac
fi
exit 0"
        dict for {name body} $fakes {
            set f [file join $bin $name]
            set h [open $f w]; puts $h "#!/bin/sh\n$body"; close $h
            file attributes $f -permissions 0755
        }
        # the hidden tools must truly be out of reach
        foreach t $hide {
            if {[file exists [file join $bin $t]]} { error "inst_bin: $t is in $bin" }
        }
        return $bin
    }
    # inst_run CASE BIN ENV ARGS -- run the script with PATH=BIN only, HOME unset
    proc inst_run {bin envd args} {
        global ibash deps
        return [sh [dict merge [list PATH $bin HOME "" MR_NETGEN "" MR_NO_INSTALL ""] $envd] $ibash $deps {*}$args]
    }
    # inst_nothing NAME CASE RES -- nothing was installed: apt-get never called
    proc inst_nothing {name case res} {
        global idir
        set log [file join $idir $case apt.log]
        set calls [expr {[file exists $log] ? [string trim [exec cat $log]] : ""}]
        result $name [expr {$calls eq "" && ![regexp {apt-get install|installing} [lindex $res 1]]}] \
            "apt-get was called: $calls"
    }

    # 1. the real PATH: every tool found (with its path); also with HOME unset, and with
    #    MR_NO_INSTALL=1 in place of --check
    want install/real_path [sh {} $ibash $deps --check] 0 \
        {all tools found:.*\n  magic +/\S+/magic .*\n  netgen +/\S+ .*\n  klayout +/\S+/klayout .*with Python}
    want install/real_path_no_home [sh {HOME "" MR_NO_INSTALL 1} $ibash $deps] 0 {all tools found:}

    # 2. one tool hidden: exit 1, it alone is named, with where it comes from; nothing installed
    foreach {t from} {
        magic   {no Debian package; build Magic 8\.3 from its source \(Open Circuit Design\) or use a machine with the EDA tools preinstalled}
        netgen  {Debian package netgen-lvs .*unrelated mesh generator}
        klayout {Debian package klayout \(built with Python}
    } {
        set bin [inst_bin hide_$t [list $t netgen-lvs] {}]
        set r [inst_run $bin {} --check]
        want install/hide_$t $r 1 "MISSING $t:\n  $t: \[^\n\]*not on PATH\n      from: $from"
        result install/hide_$t/only_it [expr {[regexp -all {MISSING} [lindex $r 1]] == 1
            && [regexp "MISSING $t:\n" [lindex $r 1]] && [regexp {found:} [lindex $r 1]]}] [lindex $r 1]
        inst_nothing install/hide_$t/nothing_installed hide_$t $r
    }
    # MR_NO_INSTALL=1 without --check: the same, as root too
    set bin [inst_bin noinstall {magic} {}]
    set r [inst_run $bin {MR_NO_INSTALL 1}]
    want install/no_install_env $r 1 {MISSING magic:.*nothing installed}
    inst_nothing install/no_install_env/nothing_installed noinstall $r

    # CACE (the project's own venv, pinned): not installed -> missing, named with where it comes
    # from, nothing installed in check mode; install mode with a python3 whose venv fails: the
    # failure said, CACE still missing, nothing left in its folder; the real one found
    set nc [file join $idir NoCace.Here cace]
    set bin [inst_bin cace_missing {} {}]
    set r [inst_run $bin [list MR_CACE_HOME $nc] --check]
    want install/cace_missing $r 1 "MISSING cace:\n  cace: not installed in [string map {. \\.} $nc]\n      from: PyPI: the package cace"
    result install/cace_missing/nothing_made [expr {![file exists $nc]}] "$nc was made in check mode"
    set bin [inst_bin cace_venv_fails {} [list python3 "if \[ \"\$1\" = -m \]; then echo 'Error: ensurepip is not available' >&2; exit 1; fi\nexec '[dict get $inst_real python3]' \"\$@\""]]
    set r [inst_run $bin [list MR_CACE_HOME $nc]]
    want install/cace_install_fails $r 1 {installing CACE [0-9.]+ .*CACE install failed:.*ensurepip.*MISSING [^\n]*cace}
    result install/cace_install_fails/nothing_left [expr {![file exists $nc]}] "$nc left after a failed install"
    want install/cace_found [sh {} $ibash $deps --check] 0 {\n  cace +\S+/bin/cace +\(CACE [0-9.]+, pinned}

    # 3. klayout that cannot run Python: counted missing
    foreach {case body} {klayout_fails {exit 1} klayout_silent {exit 0}} {
        set bin [inst_bin $case {} [list klayout $body]]
        set r [inst_run $bin {} --check]
        want install/$case $r 1 {MISSING klayout:\n  klayout: \S+/klayout cannot run a Python \(pya\) script.*\n      from: Debian package klayout}
        inst_nothing install/$case/nothing_installed $case $r
    }

    # Debian's xschem 3.4.4: found, with a warning about the 3.4.5 file format
    set bin [inst_bin xschem_old {} [list xschem {echo "XSCHEM V3.4.4"; exit 0}]]
    want install/xschem_old [inst_run $bin {} --check] 0 \
        {all tools found:.*warning: xschem 3\.4\.4 \([^)]*\) is older than the 3\.4\.5 file format}

    # 4. a netgen that is not the LVS tool (Debian's mesh generator; one that hangs)
    set mesh {echo "NETGEN-6.2-dev"; echo "Developed by Joachim Schoeberl"; exit 0}
    set bin [inst_bin netgen_mesh {netgen-lvs} [list netgen $mesh]]
    want install/netgen_mesh [inst_run $bin {} --check] 1 \
        {MISSING netgen:\n  netgen: the flow runs 'netgen': \S+/netgen: not the LVS netgen.*\n      from: Debian package netgen-lvs}
    set bin [inst_bin netgen_hangs {netgen-lvs} [list netgen {exec sleep 60}]]
    set inst_t0 [clock milliseconds]
    set r [inst_run $bin {MR_PROBE_TIMEOUT 2} --check]
    want install/netgen_hangs $r 1 {MISSING netgen:\n  netgen: .*no answer within 2s}
    result install/netgen_hangs/time_limit [expr {[clock milliseconds] - $inst_t0 < 15000}] "[expr {[clock milliseconds] - $inst_t0}] ms"
    # the mesh generator as netgen and the LVS netgen as netgen-lvs (a Debian machine): found
    set bin [inst_bin netgen_debian {} [list netgen $mesh]]
    file link -symbolic [file join $bin netgen-lvs] [dict get $inst_real netgen]
    want install/netgen_lvs_name [inst_run $bin {} --check] 0 \
        {all tools found:.*\n  netgen +\S+/netgen-lvs +\(Netgen [0-9.]+; the flow runs it as 'netgen-lvs'}

    # 5. install mode, as root: package by package; Debian has no magic, the missing netgen
    #    comes as netgen-lvs; 'apt-get update' once. Not root: nothing installed.
    set bin [inst_bin root_install {magic netgen netgen-lvs} {} {netgen-lvs 1.5.133-1.2}]
    set r [inst_run $bin {}]
    set log [file join $idir root_install apt.log]
    set calls [expr {[file exists $log] ? [split [string trim [exec cat $log]] \n] : {}}]
    if {[exec id -u] == 0} {
        want install/root_install $r 1 {magic: Debian has no package of that name here; skipped.*apt-get install netgen-lvs .*\n  netgen +\S+/netgen-lvs .*MISSING magic:\n}
        result install/root_install/package_by_package [expr {$calls eq {{update -qq} {install -y -q netgen-lvs}}}] "apt-get calls: $calls"
        result install/root_install/only_magic_missing [expr {[regexp -all {MISSING} [lindex $r 1]] == 1}] [lindex $r 1]
        # the same as a plain user (setpriv drops root): nothing installed, the message. The
        # checkout may lie in a folder other users cannot enter (a clone under /root, a mktemp -d
        # folder: 0700), so the script, what it reads (flow/cace-requirements.txt, common.tcl)
        # and the case's bin folder are copied to a scratch folder that user can enter; CACE there
        # is a stand-in answering as the pinned version (so no install of it is ever tried)
        set sp [lindex [auto_execok setpriv] 0]
        if {$sp ne ""} {
            set ubase [file join [mr::scratch] user_install]
            file mkdir [file join $ubase flow] [file join $ubase cace bin]
            foreach f {install-deps.sh cace-requirements.txt common.tcl} {
                file copy -force [file join $root flow $f] [file join $ubase flow $f]
            }
            set ucace [file join $ubase cace bin cace]
            mr::spit $ucace "#!/bin/sh\necho 'cace [mr::cace_version]'\n"
            set saved_idir $idir
            set idir $ubase
            set bin [inst_bin user_install {magic} {}]
            file attributes $ucace -permissions 0755
            exec chmod a+rx [mr::scratch]
            exec chmod -R a+rX $ubase
            file attributes [file join $ubase user_install] -permissions 0777
            set r [sh [list PATH $bin HOME "" MR_NETGEN "" MR_NO_INSTALL "" MR_CACE_HOME [file join $ubase cace]] \
                $sp --reuid=65534 --regid=65534 --clear-groups $ibash [file join $ubase flow install-deps.sh]]
            want install/user_install $r 1 {MISSING [^\n]*magic.*not root: nothing installed}
            inst_nothing install/user_install/nothing_installed user_install $r
            set idir $saved_idir
            file delete -force $ubase
        }
    } else {
        want install/user_install $r 1 {MISSING [^\n]*magic.*not root: nothing installed}
        inst_nothing install/user_install/nothing_installed root_install $r
    }
}
