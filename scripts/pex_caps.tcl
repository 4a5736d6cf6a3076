# Per-net parasitic capacitance of an extracted netlist, and the mismatch of each differential pair.
# usage: tclsh scripts/pex_caps.tcl FILE.spice [LIMIT_PCT]
# Sums every C element on a net (to ground and coupling; for R+C netlists the sub-nodes NET.n are
# added to NET). Hierarchical prefixes (Xcell.NET) are dropped. A pair's mismatch is
# |Ca - Cb| / max(Ca, Cb); the coupling between the two nets of a pair counts on both sides.
# Prints one "CAP net fF" line per net, "PAIR a b Ca Cb mismatch%" per pair, and exits 1 when a
# pair exceeds LIMIT_PCT (default: report only).
set fn [lindex $argv 0]
set lim [expr {[llength $argv] > 1 ? [lindex $argv 1] : ""}]
set PAIRS {FN FP SN SP OUTP OUTN INP INN SP_B SN_B Q QB SRX1 SRX2}
proc val {s} {
  set m {f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18}
  if {[regexp -nocase {^([0-9.eE+-]+)([fpnua]?)} $s -> v u]} {
    return [expr {$v * ($u eq "" ? 1.0 : [dict get $m [string tolower $u]])}]
  }
  return 0.0
}
proc base {n} {
  regsub {\.[nt]\d+$} $n {} n      ;# R+C sub-node NET.n3 / NET.t2 -> NET
  regsub {^.*\.} $n {} n           ;# Xcell.NET -> NET
  return $n
}
set f [open $fn]; set txt [read $f]; close $f
array set C {}
# ext2spice may split long lines with "+"
regsub -all {\n\+} $txt { } txt
foreach line [split $txt \n] {
  if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
  set v [val $v]
  foreach n [list $a $b] {
    set n [base $n]
    if {![info exists C($n)]} { set C($n) 0.0 }
    set C($n) [expr {$C($n) + $v}]
  }
}
foreach n [lsort [array names C]] { puts [format "CAP %-6s %7.2f fF" $n [expr {$C($n) * 1e15}]] }
set bad 0
foreach {a b} $PAIRS {
  if {![info exists C($a)] || ![info exists C($b)]} continue
  set ca [expr {$C($a) * 1e15}]; set cb [expr {$C($b) * 1e15}]
  set mm [expr {max($ca, $cb) > 0 ? 100.0 * abs($ca - $cb) / max($ca, $cb) : 0}]
  puts [format "PAIR %-4s %-4s %7.2f %7.2f fF  mismatch %5.2f %%" $a $b $ca $cb $mm]
  if {$lim ne "" && $mm > $lim} { set bad 1 }
}
exit $bad
