# Wiring capacitance on the cells' nodes, from a layout's extraction: the sizer sizes for the
# laid-out cell when given a wiring file (--wiring FILE; made by `make wiring` from the DTC's C
# extraction, scripts/wiring_from_pex.tcl). Without one, 1 fF on each internal node (the
# schematic's benches carry no wiring).
# File: one "ROLE fF" per line, # comments. Roles: the nodes every topology has, by function:
#   fn    integration node (DT/DTC fn/fp, ST X nodes)     sn    the pair's drains behind Msw (DTC)
#   out   latch outputs                                   tail  the pair's common source
#   clki  the internal clock (tail, precharge gates)      clkb  the inverted clock (clock buffer)
#   tl    the latch tail's drain (DT/DTC)                 in    the input pins (the pair's gates)
#   clk   the clock pin                                   logic each node of the output stage
# wiring::nets names the DTC's nets of each role (a role's figure is per net, the mean of a pair),
# for scripts/wire_netlist.tcl and scripts/wiring_from_pex.tcl.
namespace eval wiring {
    variable roles {fn sn out tail clki clkb tl in clk logic}
    variable nets {fn {FN FP} sn {SN SP} out {OUTP OUTN} tail {TAIL} clki {CLKI} clkb {CLKB} tl {TL}
        in {INP INN} clk {CLK} logic {SP_B SN_B Q QB SRX1 SRX2}}
}

proc wiring::read {fn} {
    variable roles
    if {![file readable $fn]} { error "wiring file $fn is missing (run: make wiring)" }
    set f [open $fn]; set lines [split [::read $f] \n]; close $f
    set w [dict create]
    set n 0
    foreach l $lines {
        incr n
        set l [string trim [regsub {#.*$} $l {}]]
        if {$l eq ""} continue
        if {[llength $l] != 2 || ![string is double -strict [lindex $l 1]] || [lindex $l 1] < 0} {
            error "[file tail $fn]:$n: expected 'ROLE fF', got '$l'"
        }
        lassign $l role ff
        if {$role ni $roles} { error "[file tail $fn]:$n: unknown role '$role' (roles: $roles)" }
        dict set w $role [expr {$ff * 1e-15}]
    }
    foreach r $roles { if {![dict exists $w $r]} { error "[file tail $fn]: role '$r' missing" } }
    return $w
}

# The wiring's capacitors as SPICE lines: each net of a role gets the role's figure to VSS. INST
# puts them on an instance's nodes from outside its subcircuit: an internal net as INST.NET (ngspice
# names a subcircuit's nodes so when it flattens) and a pin, VSS among them, as the net PORTS (pin
# -> net of that instance) puts it on; INST.INP would be a new node of its own, left hanging. The
# CACE benches, whose cell netlist CACE makes from the bare schematic, carry the wiring so.
proc wiring::caps {w {inst ""} {ports {}}} {
    variable nets
    set vss [expr {$inst eq "" ? "VSS" : [dict get $ports VSS]}]
    set lines {}
    dict for {role ns} $nets {
        foreach n $ns {
            if {$inst eq ""} {
                set name Cwire_$n; set node $n
            } else {
                set name Cwire_${inst}_$n
                set node [expr {[dict exists $ports $n] ? [dict get $ports $n] : "$inst.$n"}]
            }
            lappend lines [format "%s %s %s %.4gf" $name $node $vss [expr {[dict get $w $role] * 1e15}]]
        }
    }
    return $lines
}
