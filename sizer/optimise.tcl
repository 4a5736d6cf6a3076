# The optimiser: choose the knobs of a topology so that every row holds with margin at every
# corner, temperature and common mode; minimise energy, then area.
# Search: a grid over the knobs, each candidate first checked at the contexts that bound the seed
# design (cheap rejection), the best survivors checked at every context.
namespace eval opt {
    variable margin 0.10   ;# design margin on every row (fraction of the limit) ...
    # ... and, per topology and row, at least the model's largest optimistic error measured at the
    # row's own condition (docs/sizer-derivation.md#margins: delay at 1 mV over the full grid of
    # `make band-full`; noise, energy, kickback and offset at every point measured), rounded up:
    # a design that the model puts inside its margin is then inside the limit wherever the model
    # errs as measured. Where the model errs on the slow or noisy side it needs no more than 10 %.
    variable row_margin {
        st  {delay 0.10 noise 0.10 energy 0.18 kickback 0.15 offset 0.10}
        dt  {delay 0.13 noise 0.17 energy 0.20 kickback 0.13 offset 0.22}
        dtc {delay 0.10 noise 0.15 energy 0.25 kickback 0.10 offset 0.10}
    }
    variable memo          ;# array: figures per topology, context and design (opt::figures)
    variable killer 0      ;# position of the context at which opt::cost_below last stopped early
    # the knob grids (um); Lin in the two characterised lengths
    variable grid {
        Win {4 6 8 12 16 24 32 48 64 96 128} Lin {0.5 1.0 2.0} Ltail {0.5 1.0 2.0} Wtail {0.42 0.6 1 2 3 4 6 8} Wtail1 {0.42 0.6 1 2 3 4 6 8}
        WR {1 2 3 4 6 8 12 16} Wn {1 2 3 4 6} Wp {2 4 6 8 12} Wtail2 {4 8 12 16 24} Wc {0.5 1 2 4 8} Wsw {2 4 8 16} Wcap {0.42 2 4 6 8 12 16 24}
    }
    # a topology's own grid for a knob, where it differs (the DTC redesign: a wide input pair, its
    # tail in the range the redesign uses, the latch tail Mtail2 on CLKB in two fingers, the clock
    # buffer's second stage Wck). The pair stays at 64-112 um, where the noise row's memory term was
    # fitted and checked (dtc::memory: a first-order fit over 64-112 um). The DTC's switches and
    # control pair stay at the sizes the model was checked on (Msw 20, Mc 2-3 um): the model has
    # neither the switches' own regeneration nor their part in the reset's memory; on the final
    # DTC at ss/85, CM 2.5 V, Msw 16 um measured 187.8 uV against 165.0 uV predicted (-12 %), Mc 3 um
    # 159.3 against 163.4 uV; Msw 4 / Mc 8 um 1.529 ns against 1.335 ns (docs/sizer-derivation.md
    # sections 6a and 12).
    variable grid_topo {
        dtc {Win {64 80 96 112} Lin {0.5 1.0} Ltail {0.5 1.0} Wtail1 {2 3 4 6 8 10 12 16}
             Wsw {20} Wc {2 3} Wtail2 {2 3 4 5 6 8} Wck {0.84 1 1.5 2 3 4} Wcap {0.42 2 4 8 12}}
    }
}

# The grid of one knob for one topology.
proc opt::grid_of {topo k} {
    variable grid; variable grid_topo
    expr {[dict exists $grid_topo $topo $k] ? [dict get $grid_topo $topo $k] : [dict get $grid $k]}
}

# The rows that are not hard constraints for a topology: those listed in an unmet list
# (check::read_unmet's dict, keys {cell row source corner temp}) for its schematic source. They
# are still predicted and reported; energy stays the objective either way.
proc opt::relaxed_rows {unmet topo} {
    set rows {}
    dict for {key v} $unmet {
        lassign $key cell row source
        if {[string equal -nocase $cell $topo] && $source eq "schematic" && $row ni $rows} { lappend rows $row }
    }
    lsort $rows
}

# The rows a model predicts that bind the design, with their limits less the margin; the rows in
# `relaxed` (listed unmet for the topology, opt::relaxed_rows) are left out. The limits themselves
# are the table's, never changed here.
proc opt::targets {spec {topo ""} {relaxed {}}} {
    variable margin
    set t {}
    foreach row {noise offset delay energy kickback fclk} {
        if {$row in $relaxed} continue
        set r [dict get $spec $row]
        set lim [spec::limit_si $r]
        set k [dict get $r kind]
        set m [row_margin $topo $row]
        lappend t $row $k [expr {$k eq "max" ? $lim * (1 - $m) : $lim * (1 + $m)}]
    }
    # a condition of the DTC's model, not a row: MR holds the outputs below VDD/10 while the latch
    # tail is on (dt::evaluate, held_ratio), else its noise figure (and the bench's) is not valid
    if {$topo eq "dtc"} { lappend t held_ratio max 1.0 }
    return $t
}

# The margin of one row for one topology (fraction of the limit).
proc opt::row_margin {topo row} {
    variable margin
    variable row_margin
    expr {[dict exists $row_margin $topo $row] ? max($margin, [dict get $row_margin $topo $row]) : $margin}
}

# 1 if figures f meet every target (with margin), else the name of the first failing row.
proc opt::meets {f targets} {
    foreach {row kind lim} $targets {
        set v [dict get $f $row]
        if {$kind eq "max" ? !($v <= $lim) : !($v >= $lim)} { return $row }
    }
    return 1
}

# All contexts: corners x temps x common modes of the table (cm_low, mid, cm_high). The offset
# row holds at the mid-range CM (its condition in the table: the MC bench's CM); a context at
# another CM carries `no_offset`, and its offset figure does not count (opt::figures).
proc opt::contexts {tables spec dvin} {
    set lo [spec::limit_si [dict get $spec cm_low]]
    set hi [spec::limit_si [dict get $spec cm_high]]
    set vdd [spec::limit_si [dict get $spec supply]]
    set cx {}
    dict for {corner table} $tables {
        foreach temp {0 27 85} {
            set tab [devtable::slice $table $temp]
            set mid [expr {0.5 * ($lo + $hi)}]
            foreach vcm [list $lo $mid $hi] {
                lappend cx [dict create corner $corner tab $tab temp $temp vdd $vdd vcm $vcm dvin $dvin cload 0.0 \
                    no_offset [expr {$vcm != $mid}]]
            }
        }
    }
    return $cx
}

# Cost of figures against targets: energy (pJ) plus, per violated row, 2 pJ and 50 pJ per unit of
# relative violation: smooth enough for the descent to trade one violation against another.
proc opt::cost {f targets area area_lim} {
    set c [expr {[dict get $f energy] * 1e12}]
    # (energy is the objective whether or not its row binds: a row listed unmet is still minimised)
    foreach {row kind lim} $targets {
        set v [dict get $f $row]
        if {![string is double -strict $v] || $v != $v || $v == Inf} { return 1e9 }
        set viol [expr {$kind eq "max" ? ($v - $lim) / $lim : ($lim - $v) / $lim}]
        if {$viol > 0} { set c [expr {$c + 2.0 + 50.0 * $viol}] }
    }
    if {$area > $area_lim} { set c [expr {$c + 2.0 + 50.0 * ($area - $area_lim) / $area_lim}] }
    # area breaks ties between equal energies
    expr {$c + 1e-6 * $area * 1e12}
}

# Cost of design d over the contexts cx or, as soon as the contexts seen so far put it at or
# above `bound`, that partial cost (without the area term). The cost only grows as contexts are
# added (worst figures only get worse) and with the area, so a candidate that cannot beat the
# bound is known early; the descent's choices are the same as with the full cost.
proc opt::cost_below {topo d cx targets area_lim bound} {
    variable killer
    # the context that stopped the last candidate is tried first: neighbours fail alike.
    # (by position: the binding list only grows; a context compared as a string would copy its
    # device table to a string)
    set idx [expr {$killer < [llength $cx] ? [list $killer] : {}}]
    for {set i 0} {$i < [llength $cx]} {incr i} { if {$i != $killer} { lappend idx $i } }
    set w {}
    foreach i $idx {
        set w [worse $w [figures $topo [lindex $cx $i] $d]]
        # the area only adds to the cost: leave it out of the early test (its instances are slow)
        set cst [cost $w $targets 0.0 $area_lim]
        if {$cst >= $bound - 1e-9} { set killer $i; return $cst }
    }
    cost $w $targets [area $topo $d] $area_lim
}

# The worse of two sets of figures, row by row (max of max-rows, min of fclk); w may be empty.
proc opt::worse {w f} {
    dict for {k v} $f {
        if {![dict exists $w $k]} { dict set w $k $v; continue }
        set old [dict get $w $k]
        dict set w $k [expr {$k eq "fclk" ? min($old, $v) : max($old, $v)}]
    }
    return $w
}

# Worst-case figures over a list of contexts.
proc opt::worst_over {topo d cx} {
    set w {}
    foreach c $cx { set w [worse $w [figures $topo $c $d]] }
    return $w
}

# Figures of design d at context c. The search revisits the same designs often: the figures are
# remembered per topology, context (corner, temperature, CM, overdrive, load) and design.
proc opt::figures {topo c d} {
    variable memo
    set key [list $topo [dict get $c corner] [dict get $c temp] [dict get $c vcm] [dict get $c dvin] [dict get $c cload] [model::getdef $c no_offset 0] $d]
    if {![info exists memo($key)]} {
        set memo($key) [${topo}::evaluate $c $d]
        # the offset row's condition is the mid-range CM (opt::contexts)
        if {[model::getdef $c no_offset 0]} { dict set memo($key) offset 0.0 }
    }
    return $memo($key)
}

# The context at which each row of targets is worst for design d: the binding contexts.
proc opt::binding {topo d cx targets} {
    set worst {}
    foreach c $cx {
        set f [figures $topo $c $d]
        foreach {row kind lim} $targets {
            set v [dict get $f $row]
            set bad [expr {$kind eq "max" ? $v : -$v}]
            if {![dict exists $worst $row] || $bad > [lindex [dict get $worst $row] 0]} {
                dict set worst $row [list $bad $c]
            }
        }
    }
    set b {}
    dict for {row v} $worst { set c [lindex $v 1]; if {$c ni $b} { lappend b $c } }
    return $b
}

# Size one topology: coordinate descent over the knob grids at the binding contexts, then a
# check at every context; a context that fails joins the binding set and the search repeats.
# Returns {design worst-figures binding-rows}; errors naming the rows that cannot be met.
proc opt::size {topo tables spec {dvin 1e-3} {relaxed {}} {seeds {}}} {
    set targets [targets $spec $topo $relaxed]
    set area_lim [expr {[spec::limit_si [dict get $spec area]] * (1 - $::opt::margin)}]
    set cx [contexts $tables $spec $dvin]
    set knobs [set ${topo}::knobs]
    # start from the best of a few seeds (grid middle, and the input pair at its two ends; and the
    # designs handed in, e.g. the one in the cell's schematic)
    set best_seed ""; set best_c Inf
    foreach d $seeds {
        set c [cost [worst_over $topo $d $cx] $targets [area $topo $d] $area_lim]
        if {$c < $best_c} { set best_c $c; set best_seed $d }
    }
    foreach pos {0.5 0.25 0.75} {
        set d [dict create]
        foreach k $knobs { set g [grid_of $topo $k]; dict set d $k [lindex $g [expr {int([llength $g] * $pos)}]] }
        foreach lin {0.5 1.0} {
            dict set d Lin $lin
            set c [cost [worst_over $topo $d $cx] $targets [area $topo $d] $area_lim]
            if {$c < $best_c} { set best_c $c; set best_seed $d }
        }
    }
    # the DTC's feasible region is narrow (the offset row wants Mc 3 and a wide MR, the delay row
    # a strong latch tail, the held outputs a weak one): also a few random grid points (fixed seed)
    if {$topo eq "dtc"} {
        expr {srand(20261217)}
        for {set n 0} {$n < 40} {incr n} {
            set d [dict create]
            foreach k $knobs { set g [grid_of $topo $k]; dict set d $k [lindex $g [expr {int(rand() * [llength $g])}]] }
            set c [cost [worst_over $topo $d $cx] $targets [area $topo $d] $area_lim]
            if {$c < $best_c} { set best_c $c; set best_seed $d }
        }
    }
    set d $best_seed
    set bind [binding $topo $d $cx $targets]
    for {set round 0} {$round < 6} {incr round} {
        set best [cost [worst_over $topo $d $bind] $targets [area $topo $d] $area_lim]
        # single-knob sweeps until none moves, then one sweep of paired steps; repeat while
        # the paired steps still find something
        set pairs 0
        for {set sweep 0} {$sweep < 12} {incr sweep} {
            set moved 0
            foreach t [neighbours $topo $d $knobs $pairs] {
                set c [cost_below $topo $t $bind $targets $area_lim $best]
                if {$c < $best - 1e-9} { set best $c; set d $t; set moved 1 }
            }
            if {$pairs && !$moved} break
            set pairs [expr {!$moved}]
        }
        set w [worst_over $topo $d $cx]
        dict set w area [area $topo $d]
        set ok [meets $w $targets]
        if {$ok eq "1" && [dict get $w area] <= $area_lim} { return [list $d $w] }
        set more [binding $topo $d $cx $targets]
        set added 0
        foreach c $more { if {$c ni $bind} { lappend bind $c; set added 1 } }
        if {!$added} break
    }
    set failing [lmap {row kind lim} $targets {if {[meets [dict create $row [dict get $w $row]] [list $row $kind $lim]] eq "1"} continue; set row}]
    if {[dict get $w area] > $area_lim} { lappend failing area }
    error "sizer: $topo cannot meet the table with its margins at every corner ([join [lmap {row kind lim} $targets {if {$row eq "held_ratio"} continue; format "%s %d %%" $row [expr {round([row_margin $topo $row] * 100)}]}] {, }][expr {[llength $relaxed] ? "; not held, listed unmet: [join $relaxed {, }]" : ""}]; docs/sizer-derivation.md#margins); failing rows: [join $failing {, }]" \
        {} [list SIZER UNMET $topo $d $w]
}

# Designs next to d: every other grid value of one knob (pairs 0), or one grid step of two knobs
# at once (pairs 1: moves that trade one row against another, which single moves cannot).
proc opt::neighbours {topo d knobs pairs} {
    set out {}
    if {!$pairs} {
        foreach k $knobs {
            foreach v [grid_of $topo $k] { if {$v != [dict get $d $k]} { lappend out [dict replace $d $k $v] } }
        }
        return $out
    }
    set steps {}
    foreach k $knobs {
        set g [grid_of $topo $k]; set i [lsearch -real $g [dict get $d $k]]
        set s {}
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] { if {$j >= 0 && $j < [llength $g]} { lappend s [lindex $g $j] } }
        dict set steps $k $s
    }
    for {set a 0} {$a < [llength $knobs]} {incr a} {
        for {set b [expr {$a + 1}]} {$b < [llength $knobs]} {incr b} {
            set ka [lindex $knobs $a]; set kb [lindex $knobs $b]
            foreach va [dict get $steps $ka] { foreach vb [dict get $steps $kb] {
                lappend out [dict replace $d $ka $va $kb $vb]
            }}
        }
    }
    return $out
}

proc opt::area {topo d} {
    model::cached [list area $topo $d] { expr {[sizes::area [${topo}::instances $d]] * 1e-12} }
}


# The middle common mode of a context list.
proc opt::mid_cm {cx} {
    set v [lsort -unique -real [lmap c $cx {dict get $c vcm}]]
    lindex $v [expr {[llength $v] / 2}]
}
