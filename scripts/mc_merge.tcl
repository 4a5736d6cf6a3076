#!/usr/bin/env tclsh
# Merge the data files of Monte Carlo offset chunks (bench/tb_offset_mc.sp, one file per chunk,
# lines `seed offset_V`, '#' comments) into one results line in the checker's format:
#   TOPO CORNER TEMP schematic offset <sample sigma> mean=<V> n=<runs> seeds=<first>-<last>
#
#   tclsh scripts/mc_merge.tcl [-data MERGED] TOPO CORNER TEMP CHUNK.txt ...
#
# The chunks must hold each seed once and together a contiguous seed range (a lost chunk is an
# error, not a smaller n). An offset of NaN in any run makes the figure NaN (n still counts it).
# -data writes the merged per-seed data, sorted by seed. Exit 0 on success, 2 on bad input or usage.
namespace eval mcmerge {}

# Parse one chunk's text: a list of {seed offset} pairs. `where` names the file in errors.
proc mcmerge::parse {text {where data}} {
    set pairs {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[catch {llength $line} len] || $len != 2} { error "$where:$n: expected 'seed offset_V', got: $line" }
        lassign $line seed off
        if {![string is integer -strict $seed]} { error "$where:$n: seed '$seed' is not an integer" }
        if {!([string is double -strict $off] || [string equal -nocase $off nan])} {
            error "$where:$n: offset '$off' is not a number"
        }
        lappend pairs [list $seed $off]
    }
    return $pairs
}

# Join chunks (each a list of pairs): one list sorted by seed; a seed given twice or a gap is an error.
proc mcmerge::join_chunks {chunks} {
    set all [lsort -integer -index 0 [concat {*}$chunks]]
    if {[llength $all] == 0} { error "no runs in the chunks" }
    set prev {}
    foreach p $all {
        set s [lindex $p 0]
        if {$prev ne ""} {
            if {$s == $prev} { error "seed $s appears more than once" }
            if {$s != $prev + 1} { error "seeds not contiguous: [expr {$prev + 1}]-[expr {$s - 1}] missing" }
        }
        set prev $s
    }
    return $all
}

# Mean and sample standard deviation (n-1) of a list of numbers; any NaN gives NaN NaN.
proc mcmerge::stats {values} {
    set n [llength $values]
    if {$n < 2} { error "need at least 2 runs for a sample sigma, got $n" }
    foreach v $values { if {[string equal -nocase $v nan]} { return {NaN NaN} } }
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    set mean [expr {$sum / $n}]
    set ss 0.0
    foreach v $values { set ss [expr {$ss + ($v - $mean) ** 2}] }
    list $mean [expr {sqrt($ss / ($n - 1))}]
}

# A figure as the results file writes it: 6 significant digits, or NaN.
proc mcmerge::num {x} {
    if {[string equal -nocase $x nan]} { return NaN }
    format %.6g $x
}

# The results line of a merged, sorted list of pairs.
proc mcmerge::results_line {topo corner temp pairs} {
    lassign [stats [lmap p $pairs {lindex $p 1}]] mean sigma
    format "%s %s %s schematic offset %s mean=%s n=%d seeds=%d-%d" $topo $corner $temp \
        [num $sigma] [num $mean] [llength $pairs] [lindex $pairs 0 0] [lindex $pairs end 0]
}

# The merged data text, one `seed offset_V` line per run.
proc mcmerge::data_text {topo corner temp pairs} {
    set out "# $topo $corner $temp offset by MC bisection, merged chunks; columns: seed offset_V\n"
    foreach p $pairs { append out "[lindex $p 0] [lindex $p 1]\n" }
    return $out
}

proc mcmerge::main {argv} {
    set datafile ""
    if {[lindex $argv 0] eq "-data"} { set datafile [lindex $argv 1]; set argv [lrange $argv 2 end] }
    if {[llength $argv] < 4} { error "usage: mc_merge.tcl \[-data MERGED\] TOPO CORNER TEMP CHUNK.txt ..." }
    lassign $argv topo corner temp
    set chunks {}
    foreach f [lrange $argv 3 end] {
        set fh [open $f]; set text [read $fh]; close $fh
        lappend chunks [parse $text $f]
    }
    set pairs [join_chunks $chunks]
    if {$datafile ne ""} {
        set fh [open $datafile w]; puts -nonewline $fh [data_text $topo $corner $temp $pairs]; close $fh
    }
    results_line $topo $corner $temp $pairs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mcmerge::main $argv} out]} { puts stderr "mc_merge: $out"; exit 2 }
    puts $out
}
