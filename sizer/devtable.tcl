# gm/Id device tables written by scripts/characterize.sh (build/devtables/<corner>.tcl).
# Table layout: dict  dev (nfet|pfet) -> L key (L0.5 ...) -> T key (T0 ...) -> quantity.
# All procs are pure: they only read the table dict handed to them.
package require Tcl 8.6

namespace eval devtable {
    variable devs    {nfet pfet}
    variable Tkeys   {T0 T27 T85}
    variable curves  {id_w gm_id gds_id vth vdsat cgg_w}   ;# lists on the vgs grid
    variable scalars {cdb_w0 cdb_w165 ron_w vth_sb1 vth_sb2}

    # Source a table file in a safe child interpreter (it may only build ::devtable),
    # validate it, return the dict.
    proc load {file} {
        set i [interp create -safe]
        try {
            $i eval {set ::devtable {}}
            $i invokehidden source $file
            set t [$i eval {set ::devtable}]
        } on error {msg} {
            error "devtable: cannot load $file: $msg"
        } finally {
            interp delete $i
        }
        validate $t $file
        return $t
    }

    proc validate {t file} {
        variable devs; variable Tkeys; variable curves; variable scalars
        set need {}
        foreach k {corner kit_section vds} { lappend need [list $k] }
        # every length the file holds must be complete; L0.5 (the kit's minimum) must be there
        foreach d $devs {
            foreach k {avt avt_source} { lappend need [list $d $k] }
            set Ls($d) [expr {[dict exists $t $d] ? [lsearch -all -inline [dict keys [dict get $t $d]] L*] : {}}]
            if {"L0.5" ni $Ls($d)} { lappend Ls($d) L0.5 }
            foreach L $Ls($d) { foreach T $Tkeys {
                foreach k [list vgs {*}$curves gamma_vgs gamma {*}$scalars] {
                    lappend need [list $d $L $T $k]
                }
            }}
        }
        foreach path $need {
            if {![dict exists $t {*}$path]} { error "devtable: $file: missing key '$path'" }
        }
        foreach d $devs { foreach L $Ls($d) { foreach T $Tkeys {
            set b [dict get $t $d $L $T]
            set n [llength [dict get $b vgs]]
            if {$n < 2} { error "devtable: $file: '$d $L $T vgs' has fewer than 2 points" }
            foreach k $curves {
                if {[llength [dict get $b $k]] != $n} {
                    error "devtable: $file: '$d $L $T $k' has [llength [dict get $b $k]] values, vgs has $n"
                }
            }
            if {[llength [dict get $b gamma]] != [llength [dict get $b gamma_vgs]]} {
                error "devtable: $file: '$d $L $T gamma' and gamma_vgs differ in length"
            }
        }}}
    }

    # L may be given as 0.5 or L0.5; it must be on the grid.
    proc Lkey {t dev L} {
        if {![dict exists $t $dev]} { error "devtable: no device '$dev'" }
        set k [expr {[string match L* $L] ? $L : "L[format %.1f $L]"}]
        if {![dict exists $t $dev $k]} {
            error "devtable: L '$L' is not on the grid ([dict keys [dict get $t $dev]])"
        }
        return $k
    }

    # Temperatures on the grid bracketing temp: {Tkey_lo Tkey_hi weight_of_hi}.
    proc Tbracket {t dev Lk temp} {
        set ts [lsort -real [lmap k [dict keys [dict get $t $dev $Lk]] {string range $k 1 end}]]
        if {$temp < [lindex $ts 0] || $temp > [lindex $ts end]} {
            error "devtable: temp $temp outside [lindex $ts 0]..[lindex $ts end]"
        }
        for {set i 0} {$i < [llength $ts] - 1} {incr i} {
            set a [lindex $ts $i]; set b [lindex $ts $i+1]
            if {$temp <= $b} { return [list T$a T$b [expr {double($temp - $a)/($b - $a)}]] }
        }
        return [list T[lindex $ts end] T[lindex $ts end] 0.0]
    }

    # Linear interpolation of ys over increasing xs at x (error outside the grid).
    proc lerp {xs ys x} {
        if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
            error "devtable: vgs $x outside [lindex $xs 0]..[lindex $xs end]"
        }
        for {set i 1} {$i < [llength $xs] - 1 && $x > [lindex $xs $i]} {incr i} {}
        set x0 [lindex $xs $i-1]; set x1 [lindex $xs $i]
        set y0 [lindex $ys $i-1]; set y1 [lindex $ys $i]
        return [expr {$y0 + ($y1 - $y0)*($x - $x0)/double($x1 - $x0)}]
    }

    # quantity (id_w gm_id gds_id vth vdsat cgg_w, or gamma on its own grid) at |Vgs|,
    # linear in vgs and in temp.
    proc at {t dev L temp quantity vgs} {
        set Lk [Lkey $t $dev $L]
        lassign [Tbracket $t $dev $Lk $temp] ta tb w
        set xk [expr {$quantity eq "gamma" ? "gamma_vgs" : "vgs"}]
        set r 0.0
        foreach T [list $ta $tb] wt [list [expr {1.0 - $w}] $w] {
            set b [dict get $t $dev $Lk $T]
            if {![dict exists $b $quantity]} { error "devtable: no quantity '$quantity'" }
            set r [expr {$r + $wt*[lerp [dict get $b $xk] [dict get $b $quantity] $vgs]}]
        }
        return $r
    }

    # |Vgs| giving gm/Id = gmid, searched on the strictly decreasing tail of the
    # (temp-interpolated) gm/Id curve, i.e. the moderate/strong-inversion side.
    proc vgs_for_gmid {t dev L temp gmid} {
        set Lk [Lkey $t $dev $L]
        lassign [Tbracket $t $dev $Lk $temp] ta tb w
        set vs [dict get $t $dev $Lk $ta vgs]
        set g [lmap a [dict get $t $dev $Lk $ta gm_id] b [dict get $t $dev $Lk $tb gm_id] {
            expr {(1.0 - $w)*$a + $w*$b}
        }]
        set i [expr {[llength $g] - 1}]
        while {$i > 0 && [lindex $g $i-1] > [lindex $g $i]} { incr i -1 }
        set lo [lindex $g end]; set hi [lindex $g $i]
        if {$gmid > $hi || $gmid < $lo} {
            error "devtable: gm/Id $gmid out of range [format %.4g $lo]..[format %.4g $hi] for $dev $Lk T$temp"
        }
        # lerp over the reversed (increasing) gm/Id list
        return [lerp [lreverse [lrange $g $i end]] [lreverse [lrange $vs $i end]] $gmid]
    }

    # Per-L/temp scalar (cdb_w0 cdb_w165 ron_w vth_sb1 vth_sb2), linear in temp.
    proc scalar {t dev L temp key} {
        set Lk [Lkey $t $dev $L]
        lassign [Tbracket $t $dev $Lk $temp] ta tb w
        if {![dict exists $t $dev $Lk $ta $key]} { error "devtable: no scalar '$key'" }
        return [expr {(1.0 - $w)*[dict get $t $dev $Lk $ta $key] + $w*[dict get $t $dev $Lk $tb $key]}]
    }
}

# A table at one temperature, for fast repeated lookups: dict dev -> Lkey -> quantity -> list
# (curves and gamma linear in temp), scalars alike, plus v0/dv of the uniform vgs grid; avt kept.
proc devtable::slice {t temp} {
    variable devs; variable curves; variable scalars
    set s [dict create corner [dict get $t corner]]
    foreach d $devs {
        dict set s $d avt [dict get $t $d avt]
        foreach Lk [dict keys [dict get $t $d] L*] {
            lassign [Tbracket $t $d $Lk $temp] ta tb w
            set a [dict get $t $d $Lk $ta]; set b [dict get $t $d $Lk $tb]
            foreach k [list {*}$curves gamma {*}$scalars] {
                dict set s $d $Lk $k [lmap x [dict get $a $k] y [dict get $b $k] {expr {(1.0 - $w) * $x + $w * $y}}]
            }
            dict set s $d $Lk gamma_vgs [dict get $a gamma_vgs]
            set vg [dict get $a vgs]
            set v0 [lindex $vg 0]; set dv [expr {([lindex $vg end] - $v0) / ([llength $vg] - 1)}]
            foreach i {1 2 end} {
                if {abs([lindex $vg $i] - ($v0 + $dv * ($i eq "end" ? [llength $vg] - 1 : $i))) > 1e-6} {
                    error "devtable: slice needs a uniform vgs grid"
                }
            }
            dict set s $d $Lk v0 $v0
            dict set s $d $Lk dv $dv
            dict set s $d $Lk n [llength $vg]
        }
    }
    return $s
}

# Curve value of a slice at |Vgs|, linear between grid points, clamped to the grid ends.
# L as written on the grid (0.5, 1.0): the key is built without formatting, for speed.
proc devtable::sat {s dev L quantity vgs} {
    set b [dict get $s $dev L$L]
    set ys [dict get $b $quantity]
    set x [expr {($vgs - [dict get $b v0]) / [dict get $b dv]}]
    set n [dict get $b n]
    if {$x <= 0} { return [lindex $ys 0] }
    if {$x >= $n - 1} { return [lindex $ys end] }
    set i [expr {int($x)}]
    set f [expr {$x - $i}]
    expr {(1.0 - $f) * [lindex $ys $i] + $f * [lindex $ys $i+1]}
}

# Scalar of a slice (cdb_w0, cdb_w165, ron_w, vth_sb1, vth_sb2).
proc devtable::sscalar {s dev L key} { dict get $s $dev L$L $key }

# Inverse of a monotonic increasing curve of a slice: the |Vgs| at which quantity equals y
# (binary search over the grid, then linear), clamped to the grid ends.
proc devtable::sinv {s dev L quantity y} {
    set b [dict get $s $dev L$L]
    set ys [dict get $b $quantity]
    set lo 0; set hi [expr {[dict get $b n] - 1}]
    if {$y <= [lindex $ys $lo]} { return [dict get $b v0] }
    if {$y >= [lindex $ys $hi]} { return [expr {[dict get $b v0] + $hi * [dict get $b dv]}] }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $ys $mid] < $y} { set lo $mid } else { set hi $mid }
    }
    set y0 [lindex $ys $lo]
    expr {[dict get $b v0] + [dict get $b dv] * ($lo + ($y - $y0) / ([lindex $ys $hi] - $y0))}
}
