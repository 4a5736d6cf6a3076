#!/usr/bin/env tclsh
# Fit the fraction of ones of a comparator against its DC differential input to a Gaussian CDF,
#   P(Q=1 | vin) = Phi((vin - mu) / sigma),
# by maximum likelihood (binomial counts, probit link, iteratively reweighted least squares).
# sigma is the input-referred noise, mu the offset. Used by bench/tb_noise.sp (docs/noise-bench.md).
#
#   tclsh scripts/fit_cdf.tcl [--prefix "TOPO CORNER TEMP SOURCE" [--out RESULTS]] DATAFILE
#
# DATAFILE: one point a line, '#' starts a comment:
#   vin fraction_of_ones n [cm]          vin in V, n decisions at that vin, cm the common mode (V)
#   #! cm=<V> key=value ...               the bench's figures for that common mode (optional)
# Points are fitted per common mode (a 3-column file is one group, cm "-").
# Output (stdout): with --prefix, one results line for scripts/check_spec.tcl:
#   PREFIX noise SIGMA key=value ...     SIGMA = the worst (largest) sigma over the common modes
# and a NaN line (with fit=<reason>) when any group cannot be fitted; --out RESULTS appends that
# line to RESULTS as well (ngspice's 'shell' cannot redirect); without --prefix, one
# "cm mu sigma se_mu se_sigma n" line per group. Exit 0 fitted, 1 not fitted, 2 malformed/usage.
package require Tcl 8.6
package require math::special

namespace eval fitcdf {}

# Standard normal CDF and density.
proc fitcdf::Phi {x} {
    expr {0.5 * [::math::special::erfc [expr {-$x / sqrt(2.0)}]]}
}
proc fitcdf::phi {x} {
    expr {exp(-0.5 * $x * $x) / sqrt(2.0 * acos(-1.0))}
}

# Parse the data text. Returns a dict: groups -> ordered dict cm -> list of {vin k n},
# meta -> dict cm -> {key value ...}. Errors name the line: "FNAME:LINE: reason".
proc fitcdf::parse {text {fname data}} {
    set groups [dict create]
    set meta [dict create]
    set ln 0
    foreach line [split $text \n] {
        incr ln
        set where "$fname:$ln"
        set t [string trim $line]
        if {[string match "#!*" $t]} {
            set kv [dict create]
            foreach f [string range $t 2 end] {
                if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $f -> k v]} {
                    error "$where: '$f' in a '#!' line is not key=value"
                }
                dict set kv $k $v
            }
            if {![dict exists $kv cm]} { error "$where: a '#!' line needs cm=<V>" }
            dict set meta [Cm [dict get $kv cm] $where] [dict remove $kv cm]
            continue
        }
        set t [string trim [regsub {#.*$} $t ""]]
        if {$t eq ""} continue
        if {[catch {llength $t} nf] || $nf < 3 || $nf > 4} {
            error "$where: expected 'vin fraction_of_ones n \[cm\]', got: $line"
        }
        lassign $t vin frac n cm
        foreach {name v} [list vin $vin fraction_of_ones $frac] {
            if {![string is double -strict $v] || [string match -nocase *nan* $v]} {
                error "$where: $name '$v' is not a number"
            }
        }
        if {![string is double -strict $n] || $n != round($n) || $n < 1} {
            error "$where: n '$n' is not a positive whole number of decisions"
        }
        set n [expr {int(round($n))}]
        if {$frac < 0 || $frac > 1} { error "$where: fraction_of_ones $frac is outside 0..1" }
        set k [expr {round($frac * $n)}]
        if {abs($frac * $n - $k) > 1e-3 * max(1.0, $n / 1000.0)} {
            error "$where: fraction_of_ones $frac times n $n is not a whole number of ones"
        }
        set cm [expr {$nf == 4 ? [Cm $cm $where] : "-"}]
        dict lappend groups $cm [list $vin $k $n]
    }
    # a common mode the bench found no decision at ('#!' no_decision=1) has no points of its own
    set nodec 0
    dict for {cm kv} $meta { if {[dict exists $kv no_decision] && [dict get $kv no_decision] != 0} { incr nodec } }
    if {[dict size $groups] == 0 && $nodec == 0} { error "$fname: no data points" }
    dict create groups $groups meta $meta
}

# A common mode as a canonical string (so "1.65" and "1.6500" are the same group).
proc fitcdf::Cm {v where} {
    if {![string is double -strict $v]} { error "$where: common mode '$v' is not a number" }
    format %g $v
}

# Fit one group of points {vin k n}. Returns a dict mu sigma se_mu se_sigma n iterations.
# Errors (with a reason a designer can act on): fewer than two input levels, no transition
# (all ones / all zeros), perfectly separated data, a falling curve, no convergence.
proc fitcdf::fit {points} {
    set vins {}; set ntot 0; set ktot 0; set between 0
    foreach p $points {
        lassign $p v k n
        if {$v ni $vins} { lappend vins $v }
        incr ntot $n; incr ktot $k
        if {$k > 0 && $k < $n} { incr between }
    }
    if {[llength $vins] < 2} { throw {FITCDF too_few_levels} "need at least two input levels, got [llength $vins]" }
    if {$ktot == $ntot} { throw {FITCDF all_ones} "no transition: all ones ($ntot decisions), sigma cannot be fitted: move the inputs down / widen the range" }
    if {$ktot == 0} { throw {FITCDF all_zeros} "no transition: all zeros ($ntot decisions), sigma cannot be fitted: move the inputs up / widen the range" }
    # complete separation: a threshold splits all-zero points from all-one points
    if {$between == 0} {
        set maxz -Inf; set minone Inf
        foreach p $points {
            lassign $p v k n
            if {$k == 0} { set maxz [expr {max($maxz, $v)}] } else { set minone [expr {min($minone, $v)}] }
        }
        if {$maxz < $minone} {
            throw {FITCDF separated} "perfectly separated: every point is all ones or all zeros (step between $maxz and $minone V), sigma is below the point spacing"
        }
    }
    # scale vin for conditioning: x = (vin - c) / s
    set c 0.0; foreach v $vins { set c [expr {$c + $v}] }; set c [expr {$c / [llength $vins]}]
    set s 0.0; foreach v $vins { set s [expr {max($s, abs($v - $c))}] }
    # start: least squares on probits of clipped fractions (eta = a + b x)
    set sx 0; set sy 0; set sxx 0; set sxy 0; set m 0
    foreach p $points {
        lassign $p v k n
        set f [expr {min(max(($k + 0.5) / ($n + 1.0), 0.02), 0.98)}]
        set x [expr {($v - $c) / $s}]; set y [::math::special::invnorm $f]
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]; incr m
    }
    set den [expr {$m * $sxx - $sx * $sx}]
    set b [expr {$den > 0 ? ($m * $sxy - $sx * $sy) / $den : 1.0}]
    if {$b <= 0} { set b 1.0 }
    set a [expr {($sy - $b * $sx) / $m}]
    # IRLS (Fisher scoring) for the probit model, with step halving on the log-likelihood
    set ll [LogLik $points $a $b $c $s]
    for {set it 1} {$it <= 100} {incr it} {
        set W00 0; set W01 0; set W11 0; set g0 0; set g1 0
        foreach p $points {
            lassign $p v k n
            set x [expr {($v - $c) / $s}]
            set eta [expr {$a + $b * $x}]
            set P [expr {min(max([Phi $eta], 1e-300), 1 - 1e-16)}]
            set d [phi $eta]
            set w [expr {$n * $d * $d / ($P * (1 - $P))}]
            set u [expr {($k - $n * $P) * $d / ($P * (1 - $P))}]
            set W00 [expr {$W00 + $w}]; set W01 [expr {$W01 + $w * $x}]; set W11 [expr {$W11 + $w * $x * $x}]
            set g0 [expr {$g0 + $u}]; set g1 [expr {$g1 + $u * $x}]
        }
        set det [expr {$W00 * $W11 - $W01 * $W01}]
        if {$det <= 0} { throw {FITCDF singular} "singular information matrix: the points carry no slope information" }
        set da [expr {( $W11 * $g0 - $W01 * $g1) / $det}]
        set db [expr {(-$W01 * $g0 + $W00 * $g1) / $det}]
        set step 1.0
        while 1 {
            set na [expr {$a + $step * $da}]; set nb [expr {$b + $step * $db}]
            set nll [LogLik $points $na $nb $c $s]
            if {$nll >= $ll - 1e-12 || $step < 1e-6} break
            set step [expr {$step / 2}]
        }
        set a $na; set b $nb
        set conv [expr {abs($nll - $ll) < 1e-10 && abs($step * $da) < 1e-9 && abs($step * $db) < 1e-9 * max(1.0, abs($b))}]
        set ll $nll
        if {$b > 1e6} { throw {FITCDF separated} "perfectly separated: the slope diverges, sigma is below the point spacing" }
        if {$conv} break
    }
    if {$it > 100} { throw {FITCDF no_convergence} "the fit did not converge in 100 iterations" }
    if {$b <= 0} { throw {FITCDF falling} "the fraction of ones falls as vin rises (slope $b): check the input polarity, the decision readout, or a memory larger than sigma (a cell that repeats its last decision)" }
    # covariance of (a, b) = inverse Fisher information at the optimum
    set Vaa [expr {$W11 / $det}]; set Vab [expr {-$W01 / $det}]; set Vbb [expr {$W00 / $det}]
    # vin = c + s x; mu = c - s a / b; sigma = s / b
    set sigma [expr {$s / $b}]
    set mu [expr {$c - $s * $a / $b}]
    set se_sigma [expr {$s * sqrt($Vbb) / ($b * $b)}]
    # d mu / d a = -s/b, d mu / d b = s a / b^2
    set ga [expr {-$s / $b}]; set gb [expr {$s * $a / ($b * $b)}]
    set se_mu [expr {sqrt(max(0.0, $ga * $ga * $Vaa + 2 * $ga * $gb * $Vab + $gb * $gb * $Vbb))}]
    dict create mu $mu sigma $sigma se_mu $se_mu se_sigma $se_sigma n $ntot iterations $it
}

proc fitcdf::LogLik {points a b c s} {
    set ll 0.0
    foreach p $points {
        lassign $p v k n
        set eta [expr {$a + $b * ($v - $c) / $s}]
        set P [Phi $eta]
        set Q [expr {0.5 * [::math::special::erfc [expr {$eta / sqrt(2.0)}]]}]
        set P [expr {max($P, 1e-300)}]; set Q [expr {max($Q, 1e-300)}]
        set ll [expr {$ll + $k * log($P) + ($n - $k) * log($Q)}]
    }
    return $ll
}

# Fit every group; returns the results line for the checker (PREFIX noise VALUE keys...) and a
# status: {line ok}. The value is the largest sigma over the common modes; keys carry the bench's
# figures of that common mode (#! meta), each group's sigma and mu, and the total decisions.
proc fitcdf::result_line {parsed prefix} {
    set worst ""; set keys {}; set ntot 0; set fail ""
    # a common mode without a decision to measure: the figure is NaN, whatever the others give
    dict for {cm kv} [dict get $parsed meta] {
        if {[dict exists $kv no_decision] && [dict get $kv no_decision] != 0 && $fail eq ""} {
            set fail [list $cm "no decision of 1 mV at the read time" no_decision]
            lappend keys "sigma_cm[string map {. p - m} $cm]=NaN"
        }
    }
    dict for {cm pts} [dict get $parsed groups] {
        set tag [string map {. p - m} $cm]
        if {[catch {fit $pts} r opts]} {
            set code [lindex [dict get $opts -errorcode] 1]
            if {$code eq ""} { set code error }
            if {$fail eq ""} { set fail [list $cm $r $code] }
            foreach p $pts { incr ntot [lindex $p 2] }
            lappend keys "sigma_cm$tag=NaN"
            continue
        }
        incr ntot [dict get $r n]
        lappend keys [format "sigma_cm%s=%.4g" $tag [dict get $r sigma]] [format "mu_cm%s=%.4g" $tag [dict get $r mu]]
        if {$worst eq "" || [dict get $r sigma] > [dict get $worst r sigma]} { set worst [dict create cm $cm r $r] }
    }
    if {$fail ne ""} {
        lassign $fail cm msg code
        set extra {}
        if {[dict exists $parsed meta $cm]} {
            dict for {k v} [dict get $parsed meta $cm] { lappend extra "$k=$v" }
        }
        set line "$prefix noise NaN fit=fail_$code fit_cm=$cm n_decisions=$ntot [join $extra] [join $keys]"
        return [list [regsub -all { +} [string trim $line] " "] 0 "cm $cm: $msg"]
    }
    set cm [dict get $worst cm]; set r [dict get $worst r]
    set head [format "%s noise %.4g" $prefix [dict get $r sigma]]
    set extra [list "cm=$cm" [format mu=%.4g [dict get $r mu]] [format se_sigma=%.2g [dict get $r se_sigma]] "n_decisions=$ntot"]
    if {[dict exists $parsed meta $cm]} {
        dict for {k v} [dict get $parsed meta $cm] { lappend extra "$k=$v" }
    }
    list "$head [join $extra] [join $keys]" 1 ""
}

proc fitcdf::main {argv} {
    set prefix ""; set out ""
    while {[string match --* [lindex $argv 0]]} {
        switch -- [lindex $argv 0] {
            --prefix { set prefix [lindex $argv 1] }
            --out { set out [lindex $argv 1] }
            default { puts stderr "fit_cdf: unknown option [lindex $argv 0]"; return 2 }
        }
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 1 || ($out ne "" && $prefix eq "")} {
        puts stderr "usage: fit_cdf.tcl \[--prefix \"TOPO CORNER TEMP SOURCE\" \[--out RESULTS\]\] DATAFILE"; return 2
    }
    set fname [lindex $argv 0]
    if {[catch {set fh [open $fname]; set text [read $fh]; close $fh} err]} { puts stderr "fit_cdf: $err"; return 2 }
    if {[catch {parse $text $fname} parsed]} { puts stderr "fit_cdf: $parsed"; return 2 }
    if {$prefix ne ""} {
        if {[llength $prefix] != 4} { puts stderr "fit_cdf: --prefix needs 'TOPO CORNER TEMP SOURCE'"; return 2 }
        lassign [result_line $parsed $prefix] line ok msg
        puts $line
        if {$out ne ""} { set fh [open $out a]; puts $fh $line; close $fh }
        if {!$ok} { puts stderr "fit_cdf: $msg"; return 1 }
        return 0
    }
    set rc 0
    dict for {cm pts} [dict get $parsed groups] {
        if {[catch {fit $pts} r]} { puts stderr "fit_cdf: cm $cm: $r"; set rc 1; continue }
        puts [format "%s %.6g %.6g %.3g %.3g %d" $cm [dict get $r mu] [dict get $r sigma] \
            [dict get $r se_mu] [dict get $r se_sigma] [dict get $r n]]
    }
    return $rc
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [fitcdf::main $argv]
}
