# The DTC's simulation netlist with a wiring file's capacitance on its nodes: each net of a role
# (sizer/wiring.tcl, wiring::nets) gets the role's figure to VSS inside the subcircuit. This is the
# view the DTC's schematic points run on (Makefile): the design is signed off against the stated
# wiring of its layout (sizer/wiring_dtc_target.txt), not against bare devices.
# usage: tclsh scripts/wire_netlist.tcl IN.spice WIRING OUT.spice
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer wiring.tcl]
lassign $argv in wfile out
if {$out eq ""} { puts stderr "usage: tclsh scripts/wire_netlist.tcl IN.spice WIRING OUT.spice"; exit 2 }
if {[catch {wiring::read $wfile} w]} { puts stderr "wire_netlist: $w"; exit 1 }
set f [open $in]; set t [read $f]; close $f
dict for {role nets} $wiring::nets {
    foreach n $nets {
        if {![regexp "\\s$n\\s" $t]} { puts stderr "wire_netlist: net $n (role $role) not in $in"; exit 1 }
    }
}
set caps "* wiring from [file tail $wfile] (scripts/wire_netlist.tcl)\n[join [wiring::caps $w] \n]\n"
if {![regsub {\n\.ends} $t "\n$caps.ends" t]} { puts stderr "wire_netlist: no .ends in $in"; exit 1 }
set f [open $out.tmp w]; puts -nonewline $f $t; close $f
file rename -force $out.tmp $out
