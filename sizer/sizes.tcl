# From a design's knobs to instance sizes {W L nf m}: finger split, clock buffer, output stage.
namespace eval sizes {
    variable wfinger_max 5.0   ;# um per finger: keeps the layout's devices square-ish
    variable wmin 0.42         ;# the kit's minimum width for g5v0d10v5
}

# Width on the 0.01 um grid, not below the kit's minimum.
proc sizes::grid {w} { variable wmin; expr {max($wmin, round($w * 100.0) / 100.0)} }

# Fingers for a width: fingers of at most wfinger_max; `even` for devices laid out ABBA.
proc sizes::fingers {W {even 0}} {
    variable wfinger_max
    set nf [expr {max(1, int(ceil($W / $wfinger_max - 1e-9)))}]
    if {$even && $nf % 2} { incr nf }
    return $nf
}

# Clock buffer: two inverters, fan-out 4 on gate width, pMOS twice the nMOS (equal rise/fall).
# gw_clki / gw_clkb: gate width (um) loading CLKI / CLKB.
proc sizes::add_clkbuf {sVar gw_clki gw_clkb} {
    upvar 1 $sVar s
    foreach n {MCKN1 MCKP1 MCKN2 MCKP2} w [clkbuf_widths $gw_clki $gw_clkb] {
        dict set s $n [list $w 0.5 [fingers $w] 1]
    }
    return $s
}

# Widths {n1 p1 n2 p2} of the clock buffer for its gate-width loads.
proc sizes::clkbuf_widths {gw_clki gw_clkb} {
    set n2 [grid [expr {max(0.84, $gw_clki / 4.0 / 3.0)}]]
    set n1 [grid [expr {max(0.84, ($gw_clkb + 3.0 * $n2) / 4.0 / 3.0)}]]
    list $n1 [grid [expr {2 * $n1}]] $n2 [grid [expr {2 * $n2}]]
}

# Output inverters and the SR hold latch: minimum logic, the same in all three cells.
proc sizes::add_outstage {sVar} {
    upvar 1 $sVar s
    foreach n {MOIN1 MOIN2 MSRN1 MSRN2 MSRN3 MSRN4} { dict set s $n {0.84 0.5 1 1} }
    foreach n {MOIP1 MOIP2 MSRP1 MSRP2 MSRP3 MSRP4} { dict set s $n {1.68 0.5 1 1} }
    return $s
}

# Integration capacitors MCAP1/MCAP2: nMOS gate capacitance, L = 2 (dense, few fingers).
proc sizes::add_intcap {sVar W} {
    upvar 1 $sVar s
    foreach n {MCAP1 MCAP2} { dict set s $n [list $W 2.0 [fingers $W] 1] }
    return $s
}

# Area estimate (um^2): device footprints times a routing and well factor.
proc sizes::area {s} {
    set a 0.0
    dict for {n v} $s { lassign $v W L nf m; set a [expr {$a + [dev::footprint $W $L $nf $m]}] }
    expr {2.0 * $a}
}
