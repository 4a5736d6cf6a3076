# tcltest suite: scripts/fit_cdf.tcl, the Gaussian-CDF (probit) fit of the noise bench.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts fit_cdf.tcl]

proc case {name} {
    global here
    set fh [open [file join $here cases fit_cdf $name]]; set t [read $fh]; close $fh
    return $t
}
proc points {name} {
    dict get [fitcdf::parse [case $name] $name] groups -
}
# Run the command-line tool: {exit-code stdout stderr}.
proc run_tool {args} {
    global root
    set errf [file join [temporaryDirectory] fit_cdf_stderr.txt]
    set rc 0
    if {[catch {exec tclsh [file join $root scripts fit_cdf.tcl] {*}$args 2>$errf} out opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
        set out [string trimright [regsub {child process exited abnormally$} $out ""]]
    }
    set fh [open $errf]; set err [read $fh]; close $fh
    file delete $errf
    list $rc $out $err
}
proc near {a b rel} { expr {abs($a - $b) <= $rel * abs($b)} }

test phi-1 {Phi at 0, +-1, +-3} -body {
    lmap x {0 1 -1 3 -3} { format %.6f [fitcdf::Phi $x] }
} -result {0.500000 0.841345 0.158655 0.998650 0.001350}

test fit-1 {known case: exact expected counts of mu 50 uV, sigma 200 uV give them back within 1 %} -body {
    set r [fitcdf::fit [points known.txt]]
    list [near [dict get $r sigma] 200e-6 0.01] [expr {abs([dict get $r mu] - 50e-6) < 2e-6}] [dict get $r n]
} -result {1 1 11000}

test fit-2 {sampled case: binomial draws (fixed seed) recover sigma and mu within 3 standard errors} -body {
    expr {srand(12345)}
    set pts {}
    foreach v {-300e-6 -200e-6 -100e-6 0 100e-6 200e-6 300e-6} {
        set p [fitcdf::Phi [expr {($v + 20e-6) / 150e-6}]]
        set k 0
        for {set i 0} {$i < 200} {incr i} { if {rand() < $p} { incr k } }
        lappend pts [list $v $k 200]
    }
    set r [fitcdf::fit $pts]
    list [expr {abs([dict get $r sigma] - 150e-6) < 3 * [dict get $r se_sigma]}] \
         [expr {abs([dict get $r mu] + 20e-6) < 3 * [dict get $r se_mu]}] \
         [expr {[dict get $r se_sigma] > 0 && [dict get $r se_sigma] < 30e-6}]
} -result {1 1 1}

test fit-3 {a shifted and scaled input gives a shifted and scaled fit (no hidden units)} -body {
    set pts [lmap p [points known.txt] { lassign $p v k n; list [expr {1e3 * $v + 1.0}] $k $n }]
    set r [fitcdf::fit $pts]
    list [near [dict get $r sigma] 0.2 0.01] [expr {abs([dict get $r mu] - 1.05) < 2e-3}]
} -result {1 1}

test degenerate-1 {all ones fails with a clear message} -body {
    fitcdf::fit [points all_ones.txt]
} -returnCodes error -match glob -result {no transition: all ones (150 decisions)*}

test degenerate-2 {all zeros fails with a clear message} -body {
    fitcdf::fit [points all_zeros.txt]
} -returnCodes error -match glob -result {no transition: all zeros*}

test degenerate-3 {perfectly separated data fail: sigma is below the point spacing} -body {
    fitcdf::fit [points separated.txt]
} -returnCodes error -match glob -result {perfectly separated*}

test degenerate-4 {a falling curve is refused (polarity error)} -body {
    fitcdf::fit [points falling.txt]
} -returnCodes error -match glob -result {*falls as vin rises*}

test degenerate-5 {one input level is not enough} -body {
    fitcdf::fit {{0 5 10} {0 6 10}}
} -returnCodes error -match glob -result {need at least two input levels*}

test malformed-1 {a non-numeric field is refused, naming file and line} -body {
    points malformed_text.txt
} -returnCodes error -result {malformed_text.txt:3: fraction_of_ones 'half' is not a number}

test malformed-2 {a fraction above 1 is refused} -body {
    points malformed_fraction.txt
} -returnCodes error -result {malformed_fraction.txt:3: fraction_of_ones 1.5 is outside 0..1}

test malformed-3 {a fraction that is no whole number of ones is refused} -body {
    points malformed_count.txt
} -returnCodes error -match glob -result {malformed_count.txt:3: *not a whole number of ones}

test malformed-4 {a wrong number of columns is refused} -body {
    fitcdf::parse "0 0.5\n" x
} -returnCodes error -match glob -result {x:1: expected 'vin fraction_of_ones n*}

test malformed-5 {an empty file is refused} -body {
    fitcdf::parse "# nothing\n" empty
} -returnCodes error -result {empty: no data points}

test parse-1 {4-column data group by common mode; '#!' lines carry the bench's figures} -body {
    set p [fitcdf::parse [case multi_cm.txt] multi_cm.txt]
    list [dict keys [dict get $p groups]] [dict get $p meta 0.8]
} -result {{1.65 0.8} {sigma_noise_analysis 3.2e-4 seed 12}}

test tool-1 {the results line: the worst common mode's sigma, its keys, per-CM sigmas} -body {
    lassign [run_tool --prefix "DT tt 27 schematic" [file join $here cases fit_cdf multi_cm.txt]] rc out
    list $rc [lrange $out 0 4] [lsearch -inline $out cm=*] [lsearch -inline $out sigma_noise_analysis=*] \
        [lsearch -inline $out n_decisions=*] [llength [lsearch -all $out sigma_cm*]]
} -result {0 {DT tt 27 schematic noise} cm=0.8 sigma_noise_analysis=3.2e-4 n_decisions=6000 2}

test tool-2 {the results line is NaN with the reason (and the failing CM's figures) when one common mode cannot be fitted; exit 1} -body {
    lassign [run_tool --prefix "DT tt 27 schematic" [file join $here cases fit_cdf multi_cm_one_bad.txt]] rc out err
    list $rc [lrange $out 0 5] [lsearch -inline $out fit=*] [string match "*cm 2.5: no transition: all ones*" $err] \
        [lsearch -inline $out memory_v=*]
} -result {1 {DT tt 27 schematic noise NaN} fit=fail_all_ones 1 memory_v=1e-3}

test tool-nodec-1 {a common mode the bench found no decision at makes the row NaN (fit=fail_no_decision), though the other fits; exit 1} -body {
    lassign [run_tool --prefix "DTC snfp 0 schematic" [file join $here cases fit_cdf multi_cm_no_decision.txt]] rc out err
    list $rc [lrange $out 0 5] [lsearch -inline $out fit=*] [lsearch -inline $out fit_cm=*] [string match "*cm 0.8: no decision*" $err]
} -result {1 {DTC snfp 0 schematic noise NaN} fit=fail_no_decision fit_cm=0.8 1}

test tool-nodec-2 {the same common modes, both decided (no_decision=0): the worse sigma, fitted} -body {
    lassign [run_tool --prefix "DTC snfp 0 schematic" [file join $here cases fit_cdf multi_cm_decided.txt]] rc out
    list $rc [lrange $out 0 4] [lsearch -inline $out cm=*] [format %.0f [expr {[lindex $out 5] * 1e6}]]
} -result {0 {DTC snfp 0 schematic noise} cm=0.8 300}

test tool-nodec-3 {a short form whose one common mode has no decision: NaN, not a malformed file (exit 1, not 2)} -body {
    lassign [run_tool --prefix "DT snfp 0 schematic" [file join $here cases fit_cdf only_no_decision.txt]] rc out
    list $rc [lrange $out 0 5] [lsearch -inline $out fit=*]
} -result {1 {DT snfp 0 schematic noise NaN} fit=fail_no_decision}

test tool-3 {the results lines (fitted and NaN) pass the specification checker's parser} -body {
    global root here
    source [file join $root scripts check_spec.tcl]
    set spec [spec::read]
    lmap c {multi_cm.txt multi_cm_one_bad.txt} {
        lassign [run_tool --prefix "DT tt 27 schematic" [file join $here cases fit_cdf $c]] rc out
        dict size [dict get [check::parse $out $spec $c] figures]
    }
} -result {1 1}

test tool-4 {a malformed file exits 2 with the line named} -body {
    lassign [run_tool [file join $here cases fit_cdf malformed_text.txt]] rc out err
    list $rc [string match "*malformed_text.txt:3:*" $err]
} -result {2 1}

test tool-5 {--out appends the results line to a file (ngspice's shell cannot redirect)} -setup {
    set outf [file join [temporaryDirectory] fit_cdf_out.txt]
    set fh [open $outf w]; puts $fh "ST tt 27 schematic area 1e-9"; close $fh
} -body {
    lassign [run_tool --prefix "DT tt 27 schematic" --out $outf [file join $here cases fit_cdf multi_cm.txt]] rc out
    set fh [open $outf]; set lines [split [string trim [read $fh]] \n]; close $fh
    list $rc [llength $lines] [string equal [lindex $lines 1] $out]
} -cleanup {
    file delete $outf
} -result {0 2 1}

test tool-6 {--out without --prefix is a usage error} -body {
    lassign [run_tool --out x.txt [file join $here cases fit_cdf known.txt]] rc out err
    list $rc [string match *usage* $err]
} -result {2 1}

cleanupTests
