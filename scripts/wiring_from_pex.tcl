# The sizer's wiring file (sizer/wiring.tcl) from a C extraction's per-net capacitance.
# usage: tclsh scripts/wiring_from_pex.tcl CAPS OUT     (CAPS: scripts/pex_caps.tcl output)
# A role takes the mean of its nets (the two sides of a pair; the output stage's six nodes), the
# nets of each role from wiring::nets, the one map that scripts/wire_netlist.tcl also uses.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer wiring.tcl]
lassign $argv capsfile out
if {$out eq ""} { puts stderr "usage: tclsh scripts/wiring_from_pex.tcl CAPS OUT"; exit 2 }
set f [open $capsfile]; set C {}
foreach l [split [read $f] \n] { if {[regexp {^CAP\s+(\S+)\s+([0-9.eE+-]+)\s+fF} $l -> n c]} { dict set C $n $c } }
close $f
set txt "# Wiring capacitance per node role (fF), from the DTC layout's C extraction\n"
append txt "# ([file tail $capsfile], mean of each role's nets). Made by `make wiring`; read by\n"
append txt "# `tclsh sizer/sizer.tcl ... --wiring sizer/wiring_dtc.txt` (roles: sizer/wiring.tcl).\n"
dict for {role nets} $wiring::nets {
    set vs {}
    foreach n $nets {
        if {![dict exists $C $n]} { puts stderr "wiring_from_pex: net $n (role $role) not in $capsfile"; exit 1 }
        lappend vs [dict get $C $n]
    }
    append txt [format "%-5s %.2f    # %s\n" $role [expr {[tcl::mathop::+ {*}$vs] / [llength $vs]}] [join $nets /]]
}
set fh [open $out.tmp w]; puts -nonewline $fh $txt; close $fh
file rename -force $out.tmp $out
