# tcltest suite: the committed views are the ones signed off. scripts/layout_same.sh holds the
# committed mag/ against the generator's copy (file for file, byte for byte); scripts/tree_unchanged.sh
# fails a run that changed a committed file. Planted folders are made in a scratch directory from
# the committed cells; the taken damage is tests/fixtures/layout_faults/ring_stripped.awk.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
# outside the project: the not-a-work-tree case must not find the project's own repository
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] committed_views.[pid]]
file delete -force $scratch
file mkdir $scratch

proc sh {args} {
    set rc 0
    if {[catch {exec bash {*}$args 2>@1} out opts]} { set rc [lindex [dict get $opts -errorcode] 2] }
    list $rc $out
}
# a copy of the committed mag/ as folder NAME of the scratch directory
proc magcopy {name} {
    global root scratch
    set d [file join $scratch $name]
    file delete -force $d
    file mkdir $d
    foreach f [glob [file join $root mag *.mag]] { file copy $f $d }
    return $d
}
proc same {args} { sh [file join $::root scripts layout_same.sh] {*}$args }
proc fails {out} { regexp -all -line {^LAYOUT-SAME FAIL} $out }
set ref [magcopy ref]
set ncells [llength [glob [file join $ref *.mag]]]

test same-1 {the committed cells against an identical copy: PASS, every cell counted} -body {
    lassign [same [magcopy a] $ref] rc out
    list $rc [string match "LAYOUT-SAME PASS: * holds the $ncells cells *byte-identical" $out]
} -result {0 1}

test same-2 {the taken damage (input pair's guard ring stripped) in one committed cell, the others intact: FAIL, only that cell named, with the layers lost} -body {
    set d [magcopy b]
    exec awk -f [file join $here fixtures layout_faults ring_stripped.awk] [file join $ref dtc_inpair.mag] > [file join $d dtc_inpair.mag]
    lassign [same $d $ref] rc out
    list $rc [fails $out] \
        [string match "*committed dtc_inpair.mag differs from the generated one: mvpsubdiff 0 rects committed, 12 generated; mvpsubdiffcont 0 rects committed, 4 generated*" $out]
} -result {1 1 1}

test same-3 {one coordinate moved by one unit (5 nm) in one cell: FAIL, named, same rectangle counts} -body {
    set d [magcopy c]
    set f [file join $d dtc_latch.mag]
    set fh [open $f]; set t [read $fh]; close $fh
    regexp -line -indices {^rect (-?\d+) } $t -> ix
    set v [string range $t {*}$ix]
    set t [string replace $t {*}$ix [expr {$v + 1}]]
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    lassign [same $d $ref] rc out
    list $rc [fails $out] [string match "*committed dtc_latch.mag differs from the generated one (same rectangle counts*" $out]
} -result {1 1 1}

test same-4 {a cell committed that the generator does not write (a stale view): FAIL, named} -body {
    set d [magcopy d]
    file copy [file join $d dtc_latch.mag] [file join $d dtc_old.mag]
    lassign [same $d $ref] rc out
    list $rc [fails $out] [string match "*dtc_old.mag is committed but the generator does not write it*" $out]
} -result {1 1 1}

test same-5 {a cell the generator writes that is not committed: FAIL, named} -body {
    set d [magcopy e]
    file delete [file join $d dtc_outsr.mag]
    lassign [same $d $ref] rc out
    list $rc [fails $out] [string match "*dtc_outsr.mag is written by the generator but not committed*" $out]
} -result {1 1 1}

test same-6 {a comparison that cannot run fails: no generated folder, an empty one, no committed folder} -body {
    file mkdir [file join $scratch empty]
    list [lindex [same $ref [file join $scratch nothere]] 0] [lindex [same $ref [file join $scratch empty]] 0] \
        [lindex [same [file join $scratch nothere] $ref] 0] [lindex [same $ref] 0]
} -result {1 1 1 2}

# ---- the run leaves the committed tree as it was
proc git {dir args} { exec git -C $dir -c safe.directory=* -c user.name=ci -c user.email=ci@localhost {*}$args }
set repo [file join $scratch repo]
file mkdir [file join $repo mag]
foreach f {a.mag b.mag} { set fh [open [file join $repo mag $f] w]; puts $fh "rect 0 0 1 1"; close $fh }
git $repo init -q
git $repo add mag
git $repo commit -q -m planted

test tree-1 {nothing changed (an untracked build output beside): PASS} -body {
    file mkdir [file join $repo build]
    close [open [file join $repo build out.txt] w]
    lassign [sh [file join $root scripts tree_unchanged.sh] $repo] rc out
    list $rc $out
} -result {0 {TREE PASS: no committed file changed}}

test tree-2 {one committed cell rewritten, the other untouched: FAIL, only that file named} -body {
    set fh [open [file join $repo mag b.mag] w]; puts $fh "rect 0 0 2 2"; close $fh
    lassign [sh [file join $root scripts tree_unchanged.sh] $repo] rc out
    git $repo checkout -q -- mag
    list $rc [string match "TREE FAIL: the run changed 1 committed file(s):*M mag/b.mag*" $out] [string match *a.mag* $out]
} -result {1 1 0}

test tree-3 {one committed cell deleted: FAIL, named} -body {
    file delete [file join $repo mag a.mag]
    lassign [sh [file join $root scripts tree_unchanged.sh] $repo] rc out
    git $repo checkout -q -- mag
    list $rc [string match "*D mag/a.mag*" $out]
} -result {1 1}

test tree-4 {a check that cannot run fails: a folder that is not a git work tree, a folder that does not exist} -body {
    file mkdir [file join $scratch notrepo]
    set ::env(GIT_CEILING_DIRECTORIES) $scratch
    list [string match "TREE FAIL: git status could not run*" [lindex [sh [file join $root scripts tree_unchanged.sh] [file join $scratch notrepo]] 1]] \
        [lindex [sh [file join $root scripts tree_unchanged.sh] [file join $scratch nothere]] 0]
} -result {1 1}

file delete -force $scratch
cleanupTests
