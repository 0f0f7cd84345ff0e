#!/usr/bin/env bash
# install-deps.sh -- check every tool the flow runs; install from Debian's packages what is
# missing (as root, package by package); end with what is still missing and where it comes
# from. The kits are not installed here: they come from $PDK_ROOT (the flow stops with
# 'nokit' when a kit is missing).
#
#   flow/install-deps.sh            check, install what is missing (root + apt-get), report
#   flow/install-deps.sh --check    check and report only (also when MR_NO_INSTALL=1)
#
# Exit 0: every tool found and working (the list is printed with paths). Exit 1: something
# is still missing (each named, with where it comes from). Exit 2: bad usage.
#
# A tool counts as found only when it runs: each is started once with a time limit
# ($MR_PROBE_TIMEOUT seconds, default 30), no stdin, no display, HOME set to a scratch folder
# (so an empty or unset HOME is fine and nothing is written to the user's home).
#   netgen   the command the flow runs for it (mr::netgen in flow/common.tcl: $MR_NETGEN, else
#            netgen-lvs, else netgen) must be the LVS netgen: it must run a Tcl probe that sees
#            the 'lvs' command. Debian installs the LVS netgen as netgen-lvs; Debian's package
#            'netgen' is an unrelated mesh generator, never installed here.
#   klayout  must run a Python (pya) script and a Ruby script (the DRC deck) in batch mode,
#            each writing a file; a klayout without them counts as missing.
set -u

usage() { echo "usage: flow/install-deps.sh [--check]   (MR_NO_INSTALL=1 = --check)"; }
mode=install
for a in "$@"; do
    case $a in
        --check) mode=check ;;
        -h|--help) usage; exit 0 ;;
        *) usage >&2; exit 2 ;;
    esac
done
case ${MR_NO_INSTALL:-} in ''|0) ;; *) mode=check ;; esac

T=${MR_PROBE_TIMEOUT:-30}
case $T in ''|*[!0-9]*) T=30 ;; esac

tools=(make tclsh git python3 ngspice xschem magic netgen klayout cace)
declare -A pkg=(
    [make]=make [tclsh]=tcl [git]=git [python3]=python3 [ngspice]=ngspice
    [xschem]=xschem [magic]=magic [netgen]=netgen-lvs [klayout]=klayout [cace]=""
)
declare -A source=(
    [make]="Debian package make"
    [tclsh]="Debian package tcl (Tcl 8.6)"
    [git]="Debian package git"
    [python3]="Debian package python3"
    [ngspice]="Debian package ngspice"
    [xschem]="Debian package xschem (Debian 13 has 3.4.4, older than the 3.4.5 file format the schematics are saved in: prefer xschem 3.4.5 or later built from its source)"
    [magic]="no Debian package; build Magic 8.3 from its source (Open Circuit Design) or use a machine with the EDA tools preinstalled"
    [netgen]="Debian package netgen-lvs (installs the LVS netgen as /usr/bin/netgen-lvs; Debian's package 'netgen' is an unrelated mesh generator), or Netgen 1.5 built from its source (Open Circuit Design)"
    [klayout]="Debian package klayout (built with Python and Ruby), or KLayout built with Python and Ruby; the flow runs klayout -b -r on a Python script (flow/ring_check.py) and a Ruby DRC deck"
    [cace]="PyPI: the package cace with all it pulls in, pinned in flow/cace-requirements.txt; this script installs it (not as root, no apt) into the project's own folder .tools/cace-VERSION, a Python venv: it needs python3 with venv and pip (Debian package python3-venv) and PyPI"
)
declare -A path=() info=() why=()
warnings=()

case ${BASH_SOURCE[0]} in */*) flowdir=${BASH_SOURCE[0]%/*} ;; *) flowdir=. ;; esac
flowdir=$(cd "$flowdir" && pwd)

tmp=$(mktemp -d "${TMPDIR:-/tmp}/mr-deps.XXXXXX" 2>/dev/null) || {
    tmp=${TMPDIR:-/tmp}/mr-deps.$$.$RANDOM
    mkdir -m 700 "$tmp" || { echo "install-deps: cannot make a scratch folder under ${TMPDIR:-/tmp}" >&2; exit 2; }
}
trap 'rm -rf "$tmp"' EXIT
mkdir -p "$tmp/home"

have_timeout=0
command -v timeout >/dev/null 2>&1 && have_timeout=1

# probe OUT CMD... -- run CMD in the scratch folder: no stdin, no display, HOME=scratch,
# time limit; its output (stdout and stderr) goes to the file OUT (never a pipe, so a
# process left behind cannot hold this script). Returns CMD's exit code (124: timed out).
probe() {
    local out=$1; shift
    (
        cd "$tmp" || exit 125
        unset DISPLAY WAYLAND_DISPLAY
        export HOME="$tmp/home"
        if [ $have_timeout = 1 ]; then exec timeout -k 5 "$T" "$@"; else exec "$@"; fi
    ) >"$out" 2>&1 </dev/null
}

# first line of FILE matching the bash regex RE (sets REPLY, returns 1 when none)
grepf() {
    local line
    while IFS= read -r line || [ -n "$line" ]; do
        [[ $line =~ $2 ]] && { REPLY=$line; return 0; }
    done <"$1"
    return 1
}

# version A < version B (dotted numbers)
version_lt() {
    local IFS=. i
    local -a a=($1) b=($2)
    for ((i = 0; i < ${#a[@]} || i < ${#b[@]}; i++)); do
        local x=${a[i]:-0} y=${b[i]:-0}
        ((10#$x < 10#$y)) && return 0
        ((10#$x > 10#$y)) && return 1
    done
    return 1
}

# check_TOOL: set path[TOOL] (and info[TOOL]) when the tool is there and works, else why[TOOL]
found() { path[$1]=$2; info[$1]=$3; unset 'why[$1]'; }

check_simple() {    # check_simple TOOL REGEX ARGS...: runs TOOL ARGS, output must match REGEX
    local t=$1 re=$2 p; shift 2
    p=$(command -v "$t" 2>/dev/null) || { why[$t]="not on PATH"; return; }
    probe "$tmp/$t.out" "$t" "$@"
    local rc=$?
    if grepf "$tmp/$t.out" "$re"; then found "$t" "$p" "$REPLY"
    else why[$t]="$p does not run as expected ('$t $*' exit $rc)"; fi
}

check_make()    { check_simple make 'GNU Make|[Mm]ake [0-9]' --version; }
check_git()     { check_simple git '^git version' --version; }
check_python3() {
    check_simple python3 '^mr-python 3' -c 'import sys; print("mr-python %d.%d.%d" % sys.version_info[:3])'
    [ -n "${path[python3]:-}" ] && info[python3]="Python ${info[python3]#mr-python }"
}
check_ngspice() {
    check_simple ngspice 'ngspice-[0-9]' -v
    [ -n "${path[ngspice]:-}" ] && [[ ${info[ngspice]} =~ (ngspice-[0-9.]+) ]] && info[ngspice]=${BASH_REMATCH[1]}
}
check_magic() {
    check_simple magic '^[0-9]+\.[0-9]+\.[0-9]+' --version
    [ -n "${path[magic]:-}" ] && info[magic]="Magic ${info[magic]}"
}

check_tclsh() {
    echo 'puts "mr-tcl [info patchlevel]"' >"$tmp/probe.tcl"
    check_simple tclsh '^mr-tcl 8\.[6-9]|^mr-tcl 9' probe.tcl
    [ -n "${path[tclsh]:-}" ] && info[tclsh]="Tcl ${info[tclsh]#mr-tcl }"
}

check_xschem() {
    check_simple xschem 'XSCHEM V[0-9]' -v
    [ -n "${path[xschem]:-}" ] || return
    if [[ ${info[xschem]} =~ V([0-9]+(\.[0-9]+)*) ]]; then
        local v=${BASH_REMATCH[1]}
        info[xschem]="XSCHEM $v"
        version_lt "$v" 3.4.5 &&
            warnings+=("xschem $v (${path[xschem]}) is older than the 3.4.5 file format the schematics are saved in; netlists may differ: prefer xschem 3.4.5 or later built from its source")
    fi
}

# flow_netgen -- (REPLY) the command the flow runs as netgen: what mr::netgen in
# flow/common.tcl answers; without tclsh or that proc, the same rule: $MR_NETGEN, else
# netgen-lvs when on PATH, else netgen
flow_netgen() {
    REPLY=""
    if [ -n "${path[tclsh]:-}" ] && [ -f "$flowdir/common.tcl" ]; then
        echo 'if {![catch {source [lindex $argv 0]; mr::netgen} c]} { puts "mr-flow-netgen $c" }' >"$tmp/flownetgen.tcl"
        probe "$tmp/flownetgen.out" tclsh flownetgen.tcl "$flowdir/common.tcl"
        grepf "$tmp/flownetgen.out" '^mr-flow-netgen .' && { REPLY=${REPLY#mr-flow-netgen }; return; }
    fi
    if [ -n "${MR_NETGEN:-}" ]; then REPLY=$MR_NETGEN
    elif command -v netgen-lvs >/dev/null 2>&1; then REPLY=netgen-lvs
    else REPLY=netgen; fi
}

# lvs_netgen NAME -- is NAME the LVS netgen? sets np (path), nv (version) or nwhy (why not).
# netgen.tcl evaluates the words after -batch, then quits; the probe file is read by a
# relative name (the scratch folder is the working directory). A mesh generator, or
# anything else, does not print the computed marker (and is stopped at the time limit).
lvs_netgen() {
    local c=$1 rc
    np="" nv="" nwhy=""
    np=$(command -v "$c" 2>/dev/null) || { np=""; nwhy="$c: not on PATH"; return 1; }
    echo 'if {[llength [info commands lvs]] || [llength [info commands ::netgen::lvs]]} { puts "mr-lvs-ok-[expr {6*7}]" }' >"$tmp/lvsprobe.tcl"
    probe "$tmp/netgen.out" "$c" -batch source lvsprobe.tcl
    rc=$?
    if grepf "$tmp/netgen.out" '^mr-lvs-ok-42'; then
        nv="LVS netgen"
        grepf "$tmp/netgen.out" '^Netgen [0-9]' && nv=${REPLY%% compiled*}
        return 0
    fi
    if [ $rc = 124 ] || [ $rc = 137 ]; then nwhy="$np: no answer within ${T}s, not the LVS netgen"
    else nwhy="$np: not the LVS netgen (no lvs command; exit $rc)"; fi
    return 1
}

check_netgen() {
    local want c w
    flow_netgen; want=$REPLY
    if lvs_netgen "$want"; then
        [ "$want" = netgen ] || nv="$nv; the flow runs it as '$want' (mr::netgen)"
        found netgen "$np" "$nv"
        return
    fi
    w="the flow runs '$want': $nwhy"
    for c in netgen netgen-lvs; do
        [ "$c" = "$want" ] && continue
        if lvs_netgen "$c"; then why[netgen]="$w; $np is the LVS netgen ($nv): set MR_NETGEN=$c"; return; fi
    done
    why[netgen]=$w
}

check_klayout() {
    local p rcp rcr bad=()
    p=$(command -v klayout 2>/dev/null) || { why[klayout]="not on PATH"; return; }
    cat >"$tmp/kprobe.py" <<'EOF'
import pya
with open("klayout-py.out", "w") as f:
    f.write("mr-klayout-python %s\n" % pya.Application.instance().version())
EOF
    cat >"$tmp/kprobe.rb" <<'EOF'
File.open("klayout-rb.out", "w") { |f| f.puts "mr-klayout-ruby #{RBA::Application.instance.version}" }
EOF
    rm -f "$tmp/klayout-py.out" "$tmp/klayout-rb.out"
    # the two runs in parallel (each starts a klayout: a few seconds)
    probe "$tmp/klayout-py.log" klayout -b -r kprobe.py & local jp=$!
    probe "$tmp/klayout-rb.log" klayout -b -r kprobe.rb & local jr=$!
    wait $jp; rcp=$?
    wait $jr; rcr=$?
    [ -s "$tmp/klayout-py.out" ] && grepf "$tmp/klayout-py.out" '^mr-klayout-python' ||
        bad+=("cannot run a Python (pya) script: 'klayout -b -r script.py' exit $rcp, wrote nothing")
    [ -s "$tmp/klayout-rb.out" ] && grepf "$tmp/klayout-rb.out" '^mr-klayout-ruby' ||
        bad+=("cannot run a Ruby script (the DRC deck): 'klayout -b -r script.rb' exit $rcr, wrote nothing")
    if [ ${#bad[@]} = 0 ]; then
        grepf "$tmp/klayout-py.out" '^mr-klayout-python'
        found klayout "$p" "${REPLY#mr-klayout-python } with Python and Ruby"
    else
        local j
        printf -v j '%s; ' "${bad[@]}"
        why[klayout]="$p ${j%; }"
    fi
}

# CACE: pinned (flow/cace-requirements.txt), in the project's own folder (a venv), found when
# its cace --version says the pinned version. $MR_CACE_HOME names another folder (as the flow's
# mr::cace_home does).
rootdir=$(cd "$flowdir/.." && pwd)
cace_req=$flowdir/cace-requirements.txt
cace_version=""
while IFS= read -r line; do
    [[ $line =~ ^cace==([^[:space:]]+) ]] && cace_version=${BASH_REMATCH[1]}
done <"$cace_req"
cace_home=${MR_CACE_HOME:-$rootdir/.tools/cace-$cace_version}
check_cace() {
    if [ -z "$cace_version" ]; then why[cace]="$cace_req has no 'cace==VERSION' line"; return; fi
    if [ ! -x "$cace_home/bin/cace" ]; then why[cace]="not installed in $cace_home"; return; fi
    probe "$tmp/cace.out" "$cace_home/bin/cace" --version
    local rc=$?
    if grepf "$tmp/cace.out" "^cace $cace_version\$"; then
        found cace "$cace_home/bin/cace" "CACE $cace_version, pinned, the project's own venv"
    else
        why[cace]="$cace_home/bin/cace does not answer as CACE $cace_version (exit $rc)"
    fi
}
# install_cace -- a venv in $cace_home (anything there before is removed) with the pinned set;
# HOME and pip's cache point into the scratch folder, so an empty or unset HOME is fine
install_cace() {
    [ -n "$cace_version" ] || return
    # a folder there that is not ours to replace (another user's install) is left alone
    if [ -e "$cace_home" ] && ! { [ -w "$cace_home" ] && [ -w "$(dirname "$cace_home")" ]; }; then
        why[cace]="${why[cace]}; $cace_home is there but not writable here: left as it is"
        return
    fi
    if [ ! -e "$cace_home" ] && [ -e "$(dirname "$cace_home")" ] && [ ! -w "$(dirname "$cace_home")" ]; then
        why[cace]="${why[cace]}; $(dirname "$cace_home") is not writable here: nothing put there"
        return
    fi
    echo "install-deps: installing CACE $cace_version (pinned: flow/cace-requirements.txt) into $cace_home"
    rm -rf "$cace_home"
    mkdir -p "$(dirname "$cace_home")"
    local to=()
    [ $have_timeout = 1 ] && to=(timeout -k 10 1200)
    if ! ( cd "$tmp" && export HOME="$tmp/home" PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 &&
           "${to[@]}" python3 -m venv "$cace_home" &&
           "${to[@]}" "$cace_home/bin/pip" install -q -r "$cace_req" ) >"$tmp/cace-install.log" 2>&1 </dev/null; then
        echo "install-deps:   CACE install failed:"
        tail -n 8 "$tmp/cace-install.log" | sed 's/^/      /'
        if grep -q 'ensurepip\|venv' "$tmp/cace-install.log" && [ "${EUID:-$(id -u 2>/dev/null)}" = 0 ] && command -v apt-get >/dev/null 2>&1; then
            echo "install-deps:   apt-get install python3-venv, then again"
            DEBIAN_FRONTEND=noninteractive apt-get install -y -q python3-venv >"$tmp/apt-python3-venv.log" 2>&1
            rm -rf "$cace_home"
            ( cd "$tmp" && export HOME="$tmp/home" PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 &&
              "${to[@]}" python3 -m venv "$cace_home" && "${to[@]}" "$cace_home/bin/pip" install -q -r "$cace_req" ) >"$tmp/cace-install.log" 2>&1 </dev/null ||
                tail -n 8 "$tmp/cace-install.log" | sed 's/^/      /'
        fi
    fi
    check_cace
    [ -n "${path[cace]:-}" ] || rm -rf "$cace_home"
}

check_all() { local t; for t in "$@"; do "check_$t"; done; }

missing() { local t m=(); for t in "${tools[@]}"; do [ -n "${path[$t]:-}" ] || m+=("$t"); done; echo "${m[*]:-}"; }

check_all "${tools[@]}"
miss=($(missing))

# ---- CACE: the project's own venv (no root, no apt) -------------------------------------------
if [ -z "${path[cace]:-}" ] && [ $mode = install ]; then
    install_cace
    miss=($(missing))
fi

# ---- install what is missing, package by package ------------------------------------------
installed_note=""
apt_miss=()
for t in ${miss[@]+"${miss[@]}"}; do [ -n "${pkg[$t]}" ] && apt_miss+=("$t"); done
if [ ${#apt_miss[@]} -gt 0 ] && [ $mode = install ]; then
    pkgs=()
    for t in "${apt_miss[@]}"; do pkgs+=("${pkg[$t]}"); done
    if [ "${EUID:-$(id -u 2>/dev/null)}" != 0 ]; then
        installed_note="not root: nothing installed (as root this script installs the Debian packages ${pkgs[*]} one by one)"
    elif ! command -v apt-get >/dev/null 2>&1 || ! command -v apt-cache >/dev/null 2>&1; then
        installed_note="no apt-get here: nothing installed"
    else
        echo "install-deps: missing ${apt_miss[*]}; installing from Debian's packages, one by one"
        export DEBIAN_FRONTEND=noninteractive
        apt-get update -qq >"$tmp/apt-update.log" 2>&1 ||
            echo "install-deps: apt-get update failed (the package lists on hand are used): $(tail -n 1 "$tmp/apt-update.log" 2>/dev/null)"
        for t in "${apt_miss[@]}"; do
            p=${pkg[$t]}
            cand=""
            while IFS= read -r line; do
                [[ $line =~ ^[[:space:]]*Candidate:[[:space:]]*(.*)$ ]] && cand=${BASH_REMATCH[1]}
            done < <(apt-cache policy "$p" 2>/dev/null)
            if [ -z "$cand" ] || [ "$cand" = "(none)" ]; then
                echo "install-deps:   $p: Debian has no package of that name here; skipped"
                continue
            fi
            echo "install-deps:   apt-get install $p ($cand)"
            if ! apt-get install -y -q "$p" >"$tmp/apt-$p.log" 2>&1; then
                echo "install-deps:   apt-get install $p failed:"
                tail -n 5 "$tmp/apt-$p.log" | sed 's/^/      /'
            fi
            check_all "$t"
        done
        miss=($(missing))
    fi
fi

# ---- report ---------------------------------------------------------------------------------
if [ ${#miss[@]} -eq 0 ]; then
    echo "install-deps: all tools found:"
else
    echo "install-deps: found:"
fi
for t in "${tools[@]}"; do
    [ -n "${path[$t]:-}" ] && printf '  %-8s %s  (%s)\n' "$t" "${path[$t]}" "${info[$t]}"
done
for w in ${warnings[@]+"${warnings[@]}"}; do echo "install-deps: warning: $w"; done
if [ ${#miss[@]} -eq 0 ]; then
    echo "install-deps: PDK_ROOT=${PDK_ROOT:-unset (the flow uses /opt/pdk)}"
    exit 0
fi
{
    echo "install-deps: MISSING ${miss[*]}:"
    for t in "${miss[@]}"; do
        echo "  $t: ${why[$t]}"
        echo "      from: ${source[$t]}"
    done
    [ -n "$installed_note" ] && echo "install-deps: $installed_note"
    [ $mode = check ] && echo "install-deps: check only (--check or MR_NO_INSTALL): nothing installed"
} >&2
exit 1
