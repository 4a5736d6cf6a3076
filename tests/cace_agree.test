# tcltest suite: CACE's datasheet figures against CI's judged records (scripts/cace_agree.tcl,
# make cace-agree; docs/cace.md). Taken case: tests/fixtures/cace_agree/ (README.md there).
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set fx [file join $root tests fixtures cace_agree]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cace_agree.[pid]]
file mkdir $tmp

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh; return $f }
# run the checker; {exit-code output}
proc agree {args} {
    set rc [catch {exec tclsh [file join $::root scripts cace_agree.tcl] {*}$args 2>@1} out opts]
    if {$rc} { set rc [lindex [dict get $opts -errorcode] 2] }
    list $rc $out
}
# the verdict word of each output line, by row: {row verdict ...}
proc verdicts {out} {
    set v {}
    foreach l [split $out \n] {
        if {[regexp {^(\S+) \S+ (\S+) \S+:} $l -> w row]} { lappend v $row $w }
    }
    return $v
}
set judged [file join $fx judged.txt]
set wired [slurp [file join $fx wired_dtc.md]]
# the wired summary with one row's shown figure replaced
proc planted {name row from to} {
    set t $::wired
    set re "(\\|\\s*$row\\s*\\|\[^\\n\]*)[string map {. \\.} $from]"
    if {![regsub $re $t "\\1$to" t]} { error "planted: no '$from' on row $row" }
    spit [file join $::tmp $name.md] $t
}
# the parameters make cace-agree runs for the DTC, and the MC row
set params {delay energy kickback offset_mc}

test agree-1 {the DTC's CACE run after the mend agrees with CI's judged records, row by row of each parameter} -body {
    lassign [agree DTC [file join $fx wired_dtc.md] $judged {*}$params] rc out
    list $rc [verdicts $out]
} -result {0 {delay AGREE energy AGREE supply AGREE fclk AGREE kickback AGREE offset AGREE offset_mean AGREE}}

test agree-2 {the taken case: CACE on the bare schematic (no wiring, energy in J) disagrees on delay, energy and kickback} -body {
    lassign [agree DTC [file join $fx bare_dtc.md] $judged delay energy kickback] rc out
    list $rc [verdicts $out] [regexp {delay tt/27: CACE 2.657 ns, judged 3.85053 ns \(-31.00 %\)} $out] \
        [regexp {energy tt/27: CACE shows 0.000 J, the table's unit is pJ} $out]
} -result {1 {delay DISAGREE energy DISAGREE supply AGREE fclk AGREE kickback DISAGREE} 1 1}

test agree-2b {the CM range is not held: CACE's datasheet sweeps the full CM grid (2.800 V), CI's set the short one (2.7 V)} -body {
    lassign [agree DTC [file join $fx wired_dtc.md] $judged cm] rc out
    list $rc [verdicts $out]
} -result {1 {cm_low AGREE cm_high DISAGREE}}

# one row's figure off while the rest agree, for each row CI runs and each kind of slip
foreach {n row from to why} {
    3 delay    3.851   7.702   {a factor of 2}
    4 delay    3.851   1.925   {half}
    5 energy   9.391   18.782  {a factor of 2}
    6 kickback 732.145 366.072 {half}
    7 supply   3.300   6.600   {a factor of 2 on an equal row (both its columns)}
    8 fclk     20.000  10.000  {half on a min row}
    9 offset   2.197   4.394   {a factor of 2 on the MC row}
    10 offset_mean -0.148 0.148 {the sign of a note}
} {
    test agree-$n "$row alone off ($why): only $row disagrees" -body {
        lassign [agree DTC [planted p$n $row $from $to] $judged {*}$params] rc out
        set v [verdicts $out]
        list $rc [dict get $v $row] [llength [lsearch -all -exact $v DISAGREE]]
    } -result {1 DISAGREE 1}
}

# the tolerance: 0.1 % of the judged figure plus half the last shown decimal (judged 3.85053 ns:
# 3.85053 +- 0.00435 ns), each side
foreach {n to want} {11 3.854 AGREE 12 3.855 DISAGREE 13 3.847 AGREE 14 3.846 DISAGREE} {
    test agree-$n "delay shown $to against judged 3.85053 ns: $want" -body {
        lassign [agree DTC [planted t$n delay 3.851 $to] $judged delay] rc out
        list $rc [dict get [verdicts $out] delay]
    } -result [list [expr {$want eq "AGREE" ? 0 : 1}] $want]
}

test agree-15 {a figure in another unit than the table's disagrees (3851.000 ps for ns)} -body {
    set t [string map {{3.851 ns} {3851.000 ps}} $wired]
    lassign [agree DTC [spit $tmp/ps.md $t] $judged delay] rc out
    list $rc [regexp {CACE shows 3851.000 ps, the table's unit is ns} $out]
} -result {1 1}

test agree-16 {a parameter CACE skipped (rows without a figure) is missing, row by row; one it does not have at all too} -body {
    lassign [agree DTC [file join $fx bare_dtc.md] $judged cm noise] rc out
    list $rc [verdicts $out] [string match "*MISSING DTC: CACE's summary has no parameter noise*" $out]
} -result {1 {cm_low MISSING cm_high MISSING} 1}

test agree-17 {a figure without a judged record is missing (another cell's records)} -body {
    lassign [agree ST [file join $fx wired_dtc.md] $judged delay] rc out
    list $rc [dict get [verdicts $out] delay]
} -result {1 MISSING}

test agree-18 {a judged NaN is not agreed with} -body {
    set j [regsub -line {^(DTC tt 27 schematic delay) \S+} [slurp $judged] {\1 NaN}]
    lassign [agree DTC [file join $fx wired_dtc.md] [spit $tmp/nan.txt $j] delay] rc out
    list $rc [dict get [verdicts $out] delay]
} -result {1 DISAGREE}

test agree-19 {a CACE run on another netlist source than the schematic disagrees} -body {
    set t [string map {{**netlist source**: schematic} {**netlist source**: pex}} $wired]
    lassign [agree DTC [spit $tmp/pex.md $t] $judged delay] rc out
    list $rc [string match "*CACE ran the 'pex' netlist*" $out]
} -result {1 1}

test agree-20 {a figure CACE shows for a row the table does not have disagrees} -body {
    set t [string map {{| delay                |} {| delay_x              |}} $wired]
    lassign [agree DTC [spit $tmp/unk.md $t] $judged delay] rc out
    list $rc [string match "*CACE shows 'delay_x', not a row of the table*" $out]
} -result {1 1}

# garbled input cannot be checked: exit 2, named
foreach {n what text} {
    21 {no table}            "# CACE Summary\n\nnothing here\n"
    22 {a value not a number} "|Parameter|Tool|Result|Min Limit|Min Value|Typ Target|Typ Value|Max Limit|Max Value|Status|\n|d (bench/tb_delay.sp)|ngspice|delay|||||1.5 ns|abc ns|Fail|\n"
    23 {a short row}          "|Parameter|Tool|Result|Min Limit|Min Value|Typ Target|Typ Value|Max Limit|Max Value|Status|\n|d (bench/tb_delay.sp)|ngspice|delay|3.8 ns|\n"
    26 {a row naming no bench} "|Parameter|Tool|Result|Min Limit|Min Value|Typ Target|Typ Value|Max Limit|Max Value|Status|\n|d|ngspice|delay|||||1.5 ns|3.851 ns|Fail|\n"
} {
    test agree-$n "a garbled summary ($what) cannot be checked" -body {
        lassign [agree DTC [spit $tmp/g$n.md $text] $judged delay] rc out
        list $rc [string match "cace_agree: *" $out]
    } -result {2 1}
}

test agree-24 {a garbled judged set cannot be checked} -body {
    lassign [agree DTC [file join $fx wired_dtc.md] [spit $tmp/gj.txt "DTC tt 27 schematic delay fast\n"] delay] rc out
    list $rc [string match "cace_agree: *" $out]
} -result {2 1}

test agree-25 {an unreadable input and a short command line cannot be checked} -body {
    list [lindex [agree DTC $tmp/none.md $judged delay] 0] \
         [lindex [agree DTC [file join $fx wired_dtc.md] $tmp/none.txt delay] 0] \
         [lindex [agree DTC [file join $fx wired_dtc.md] $judged] 0]
} -result {2 2 2}

file delete -force $tmp
cleanupTests
