# tcltest suite: a wrong kit is refused. Set-up and every flow entry check $PDK_ROOT/$PDK through
# the one check, scripts/check_kit.sh (PDK is sky130A where unset; sky130A only), and stop naming
# the kit: one that is absent ("nokit", a made-up name) and one that exists but is not sky130A.
# Every entry runs from a scratch copy of the project's tree (scripts, benches and views linked,
# mag/ copied), its outputs under the scratch build/: an entry that got past the check would leave
# files there, and the last test asserts there are none.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set pdkroot $env(PDK_ROOT)

set tmp [file join [tcltest::temporaryDirectory] kit_test_[pid]]
file delete -force $tmp
set scratch [file join $tmp root]
file mkdir $scratch
foreach d {scripts bench spec xschem sizer tests mk cace} {
    file link -symbolic [file join $scratch $d] [file join $root $d]
}
file copy [file join $root mag] [file join $scratch mag]
# a kit root that holds sky130A (linked) and a kit "nokit" that exists but is not sky130A
set kits [file join $tmp kits]
file mkdir [file join $kits nokit libs.tech combined]
close [open [file join $kits nokit libs.tech combined sky130.lib.spice] w]
file link -symbolic [file join $kits sky130A] [file join $pdkroot sky130A]
# and one whose sky130A folder lacks the models
file mkdir [file join $tmp bare sky130A libs.tech]

# run a command in the scratch root with the given environment changes (NAME VALUE, VALUE "-"
# unsets); returns {exit-code output}
proc run_env {envs args} {
    global scratch
    set cmd [list env]
    foreach {k v} $envs { if {$v eq "-"} { lappend cmd -u $k } else { lappend cmd $k=$v } }
    set back [pwd]; cd $scratch
    set rc [catch {exec {*}$cmd {*}$args 2>@1} out opts]
    cd $back
    regsub {\n?child process exited abnormally$} $out {} out
    if {$rc} {
        set code [lindex [dict get $opts -errorcode] 0]
        set rc [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 1}]
    }
    list $rc $out
}

# the bash entries, each with valid other arguments (outputs under the scratch build/)
set b [file join $scratch build]
set entries [list \
    setup.sh         {} \
    run_bench.sh     {delay comparator_st tt 27} \
    sim_point.sh     {short comparator_st delay tt 27} \
    characterize.sh  [list tt $b/devtables/tt.tcl] \
    netlist.sh       [list comparator_st $b/netlist] \
    drc.sh           [list $scratch/mag $scratch/mag $b/drc] \
    lvs.sh           [list $scratch/mag $scratch/mag $b/lvs] \
    pex.sh           [list $scratch/mag $scratch/mag $b/pex] \
    layout_faults.sh [list $scratch/mag $scratch/mag $b/layout_faults] \
    mc_full.sh       {comparator_st tt_mm 27 4 2 1} \
    sim_faults.sh    [list $root/tests/cases/faults/dtc_no_mc1.fault] \
    check_models.sh  [list $root/tests/cases/models/fingers_good.spice fingers_good] \
    dtc_study.sh     {1} \
]

set n 0
foreach {script args} $entries {
    incr n
    test kit-absent-$n "$script with PDK=nokit (no such kit under PDK_ROOT): refused, the kit named" -body {
        lassign [run_env [list PDK nokit PDK_ROOT $pdkroot] bash scripts/$script {*}$args] rc out
        list [expr {$rc != 0}] [string match "*kit 'nokit' not found under $pdkroot*" $out]
    } -result {1 1}
    test kit-other-$n "$script with PDK=nokit, a kit that exists but is not sky130A: refused, the kit named" -body {
        lassign [run_env [list PDK nokit PDK_ROOT $kits] bash scripts/$script {*}$args] rc out
        list [expr {$rc != 0}] [string match "*kit 'nokit' (under $kits) is not supported*sky130A only*" $out]
    } -result {1 1}
}

# the make entries: layout generation (mk/layout.mk) and CACE (mk/cace.mk); their inputs made up to
# date first so that the recipe itself runs
set mvars [list BUILD=$b TCLSH=tclsh "CELLS=comparator_st comparator_dt comparator_dtc" JOBS=1]
test kit-make-1 {make's layout generation with PDK=nokit: refused, the kit named} -body {
    file mkdir $b/layout $b/status
    close [open $b/layout/comparator_dtc.spice w]
    lassign [run_env [list PDK nokit PDK_ROOT $pdkroot] make --no-print-directory -f mk/layout.mk {*}$mvars $b/layout/.generated] rc out
    set r [list [expr {$rc != 0}] [string match "*layout: kit 'nokit' not found under $pdkroot*" $out] [file exists $b/layout/gen.log]]
    file delete -force $b
    set r
} -result {1 1 0}
test kit-make-2 {make cace-typ with PDK=nokit: refused, the kit named} -body {
    lassign [run_env [list PDK nokit PDK_ROOT $pdkroot] make --no-print-directory -f mk/cace.mk -o cace-check {*}$mvars cace-typ] rc out
    list [expr {$rc != 0}] [string match "*cace-typ: kit 'nokit' not found under $pdkroot*" $out]
} -result {1 1}
test kit-make-3 {make cace with PDK=nokit: refused, the kit named} -body {
    lassign [run_env [list PDK nokit PDK_ROOT $pdkroot] make --no-print-directory -f mk/cace.mk -o cace-check {*}$mvars cace] rc out
    list [expr {$rc != 0}] [string match "*cace: kit 'nokit' not found under $pdkroot*" $out]
} -result {1 1}

test kit-nothing-written {no refused entry wrote anything: the scratch tree has no build/} -body {
    file exists $b
} -result 0

# the check alone
set chk [file join $root scripts check_kit.sh]
test kit-check-1 {PDK=sky130A: the check passes, silent} -body {
    run_env [list PDK sky130A PDK_ROOT $pdkroot] bash $chk
} -result {0 {}}
test kit-check-2 {PDK unset: sky130A, and the check exports it for the scripts an entry calls} -body {
    run_env [list PDK - PDK_ROOT $pdkroot] bash -c "source $chk && check_kit t && bash -c 'echo \$PDK'"
} -result {0 sky130A}
test kit-check-3 {a kit root that holds sky130A (linked) passes; one without its models is refused} -body {
    list [run_env [list PDK sky130A PDK_ROOT $kits] bash $chk] \
        [lindex [run_env [list PDK sky130A PDK_ROOT [file join $tmp bare]] bash $chk t] 0] \
        [string match "*t: kit 'sky130A' under [file join $tmp bare] is incomplete*" \
            [lindex [run_env [list PDK sky130A PDK_ROOT [file join $tmp bare]] bash $chk t] 1]]
} -result {{0 {}} 1 1}
test kit-check-4 {PDK_ROOT unset: refused, naming PDK_ROOT and the kit} -body {
    lassign [run_env [list PDK - PDK_ROOT -] bash $chk t] rc out
    list $rc [string match "t: PDK_ROOT is not set*'sky130A'*" $out]
} -result {1 1}
test kit-check-5 {the check names the caller: entry name first, then the kit} -body {
    run_env [list PDK nokit PDK_ROOT $pdkroot] bash $chk run_bench
} -result [list 1 "run_bench: kit 'nokit' not found under $pdkroot"]

# a cheap entry with the right kit: set-up succeeds (the project's own tree, tools present)
test kit-setup-ok {scripts/setup.sh with PDK=sky130A succeeds} -body {
    set rc [catch {exec env PDK=sky130A PDK_ROOT=$pdkroot bash [file join $root scripts setup.sh] 2>@1} out]
    list $rc $out
} -result {0 {}}

file delete -force $tmp
cleanupTests
