# tcltest suite for sizer/devtable.tcl; run from the repo root: tclsh tests/devtable.test
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. sizer devtable.tcl]
set small [file join $here cases devtable_small.tcl]
# scratch files (broken tables) go to build/tmp, which is ignored
configure -tmpdir [file join $here .. build tmp tests]
file mkdir [temporaryDirectory]

set T [devtable::load $small]
proc near {a b} { expr {abs($a - $b) <= 1e-9*max(1.0, abs($b))} }

test load-1 {load returns the dict} -body {
    list [dict get $T corner] [dict get $T nfet L0.5 T27 ron_w]
} -result {tt 2000}

test at-1 {on-grid point} -body {
    devtable::at $T nfet 0.5 27 gm_id 1.0
} -result 10.0

test at-2 {linear in vgs: (10+4)/2} -body {
    near [devtable::at $T nfet L0.5 27 gm_id 1.25] 7.0
} -result 1

test at-3 {linear in temp: T56 is halfway 27..85, (10+8)/2} -body {
    near [devtable::at $T nfet 0.5 56 gm_id 1.0] 9.0
} -result 1

test at-4 {vgs and temp together: 0.5*7 + 0.5*5.5} -body {
    near [devtable::at $T nfet 0.5 56 gm_id 1.25] 6.25
} -result 1

test at-5 {temp between 0 and 27: (12+10)/2} -body {
    near [devtable::at $T nfet 0.5 13.5 gm_id 1.0] 11.0
} -result 1

test at-6 {gamma on its own grid: 1.0 + 0.5*1.0} -body {
    near [devtable::at $T nfet 0.5 27 gamma 1.5] 1.5
} -result 1

test at-7 {vgs off the grid is an error} -body {
    devtable::at $T nfet 0.5 27 gm_id 2.5
} -returnCodes error -match glob -result {*vgs 2.5 outside*}

test at-8 {L off the grid is an error} -body {
    devtable::at $T nfet 0.7 27 gm_id 1.0
} -returnCodes error -match glob -result {*L '0.7' is not on the grid*}

test inv-1 {inverse between 1.0 and 1.5: gm/Id 7 -> 1.25} -body {
    near [devtable::vgs_for_gmid $T nfet 0.5 27 7] 1.25
} -result 1

test inv-2 {inverse between 0.5 and 1.0: 15 -> 0.75} -body {
    near [devtable::vgs_for_gmid $T nfet 0.5 27 15] 0.75
} -result 1

test inv-3 {inverse at temp 56: gm/Id 6.25 -> 1.25 (round trip)} -body {
    near [devtable::vgs_for_gmid $T nfet 0.5 56 6.25] 1.25
} -result 1

test inv-4 {gm/Id above range} -body {
    devtable::vgs_for_gmid $T nfet 0.5 27 25
} -returnCodes error -match glob -result {*gm/Id 25 out of range 2..20*}

test inv-5 {gm/Id below range} -body {
    devtable::vgs_for_gmid $T nfet 0.5 27 1
} -returnCodes error -match glob -result {*out of range*}

test scalar-1 {scalar linear in temp: (2000+2600)/2} -body {
    near [devtable::scalar $T nfet 0.5 56 ron_w] 2300
} -result 1

test scalar-2 {temp outside the grid} -body {
    devtable::scalar $T nfet 0.5 100 ron_w
} -returnCodes error -match glob -result {*temp 100 outside 0..85*}

# broken copies of the small table
proc broken {name pattern {replace {}}} {
    set f [open $::small]; set s [read $f]; close $f
    makeFile [string map [list $pattern $replace] $s] $name
}

test missing-1 {missing key names the file and the key} -setup {
    set f [broken missing.tcl "dict set ::devtable nfet L0.5 T85 ron_w 2600\n"]
} -body {
    devtable::load $f
} -cleanup { removeFile missing.tcl } -returnCodes error \
  -match glob -result "*missing.tcl: missing key 'nfet L0.5 T85 ron_w'*"

test missing-2 {unequal list lengths are rejected} -setup {
    set f [broken short.tcl {T27 vdsat {0.05 0.15 0.4 0.6}} {T27 vdsat {0.05 0.15 0.4}}]
} -body {
    devtable::load $f
} -cleanup { removeFile short.tcl } -returnCodes error \
  -match glob -result {*short.tcl: 'nfet L0.5 T27 vdsat' has 3 values, vgs has 4*}

cleanupTests
