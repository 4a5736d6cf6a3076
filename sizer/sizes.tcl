# From a design's knobs to instance sizes {W L nf m}: finger split, clock buffer, output stage.
namespace eval sizes {
    variable wfinger_max 5.0   ;# um per finger: keeps the layout's devices square-ish
    variable wmin 0.42         ;# the kit's minimum width for g5v0d10v5
    # Finger splits the kit's ngspice models refuse ("Fatal: Pclm ... is not positive"): the model
    # bin is chosen by the total W, its parameters then evaluated at the finger width, which for
    # these bins leaves the fit. {type L W_above W_upto nf_from}: W_above < W <= W_upto with
    # nf >= nf_from fails. Measured 2026-12-17 (one op per device, every split the sizer can make
    # and its neighbours, W in 0.25-0.5 um steps, at the kit's tt ss ff sf fs; a split refused at
    # any of them is refused): nfet L 0.5 W 15.5-20 with nf 3-7 (15 and 20.5 pass), nfet L 1.0 W
    # 5.5-7 with nf 2-5 (5 and 7.5 pass), pfet L 0.5 W 3.25-4.25 with nf 2 (3 and 4.5 pass; 4.25 is
    # refused at ff only), W 3.25-6.25 with nf 3-5 (3 and 6.5 pass at nf 3; 6.25 at ff only), W 6.5-7
    # with nf 4 (7.25 passes). The redesigned DTC's Msw 20/0.5 nf=4 and Mtail2 4/0.5 nf=2 were two.
    variable bad_splits {
        {nfet 0.5 15.0 20.0 3}
        {nfet 1.0 5.0 7.0 2}
        {pfet 0.5 3.0 6.25 3}
        {pfet 0.5 3.0 4.25 2}
        {pfet 0.5 6.0 7.0 4}
    }
}

# 1 if the kit's model refuses W split into nf fingers at length L (sizes::bad_splits).
proc sizes::bad_split {type L W nf} {
    variable bad_splits
    foreach b $bad_splits {
        lassign $b t l lo hi n
        if {$t eq $type && $l == $L && $W > $lo && $W <= $hi && $nf >= $n} { return 1 }
    }
    return 0
}

# Width on the 0.01 um grid, not below the kit's minimum.
proc sizes::grid {w} { variable wmin; expr {max($wmin, round($w * 100.0) / 100.0)} }

# Fingers for a width: fingers of at most wfinger_max; `even` for devices laid out ABBA. A split
# the kit's model refuses (type and L given: sizes::bad_split) takes fewer, wider fingers (even
# ones where asked), else more; one finger if no such split is valid.
proc sizes::fingers {W {even 0} {type ""} {L 0.5}} {
    variable wfinger_max
    set nf [expr {max(1, int(ceil($W / $wfinger_max - 1e-9)))}]
    if {$even && $nf % 2} { incr nf }
    if {$type eq "" || ![bad_split $type $L $W $nf]} { return $nf }
    set step [expr {$even ? 2 : 1}]
    for {set k [expr {$nf - $step}]} {$k >= $step} {incr k -$step} { if {![bad_split $type $L $W $k]} { return $k } }
    for {set k [expr {$nf + $step}]} {$k <= 2 * $nf + 2} {incr k $step} { if {![bad_split $type $L $W $k]} { return $k } }
    return 1
}

# One device's instance sizes {W L nf m}, split into fingers the kit accepts.
proc sizes::dev {type W L {even 0}} { list $W $L [fingers $W $even $type $L] 1 }

# Clock buffer: two inverters, pMOS twice the nMOS (equal rise/fall); widths {n1 p1 n2 p2}.
proc sizes::add_clkbuf {sVar widths} {
    upvar 1 $sVar s
    foreach n {MCKN1 MCKP1 MCKN2 MCKP2} type {nfet pfet nfet pfet} w $widths { dict set s $n [dev $type $w 0.5] }
    return $s
}

# Widths {n1 p1 n2 p2} of the clock buffer for its gate-width loads (um on CLKI and CLKB): fan-out
# 4 on gate width; the second stage's nMOS width n2 may be given (the DTC's knob Wck) instead.
proc sizes::clkbuf_widths {gw_clki gw_clkb {n2 ""}} {
    if {$n2 eq ""} { set n2 [grid [expr {max(0.84, $gw_clki / 4.0 / 3.0)}]] }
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
    foreach n {MCAP1 MCAP2} { dict set s $n [dev nfet $W 2.0] }
    return $s
}

# Area estimate (um^2): device footprints times a routing and well factor.
proc sizes::area {s} {
    set a 0.0
    dict for {n v} $s { lassign $v W L nf m; set a [expr {$a + [dev::footprint $W $L $nf $m]}] }
    expr {2.0 * $a}
}
