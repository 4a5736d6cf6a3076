# Device quantities for one transistor from the kit's lookup tables (sizer/devtable.tcl), taken
# from a table slice at one corner and temperature (devtable::slice). W in um (total over fingers,
# times m), L in um (0.5 or 1.0, the characterised lengths), voltages are magnitudes. SI out.
namespace eval dev {
    variable ron_vgs 3.3 ;# |Vgs| at which bench/char_devices.sp measures Ron
}

# Operating point in saturation at |Vgs| = vgs (tables are at |Vds| = VDD/2).
proc dev::op {tab type L W vgs} {
    set id [expr {$W * [devtable::sat $tab $type $L id_w $vgs]}]
    set gmid [devtable::sat $tab $type $L gm_id $vgs]
    dict create id $id gm [expr {$gmid * $id}] gm_id $gmid \
        cgg [expr {$W * [devtable::sat $tab $type $L cgg_w $vgs]}] vth [devtable::sat $tab $type $L vth $vgs]
}

# Gate capacitance (with overlap) at |Vgs| = v (v = VDD: the device on).
proc dev::cgg_on {tab type L W v} { expr {$W * [devtable::sat $tab $type $L cgg_w $v]}}

# Drain junction capacitance, averaged over a 0..VDD/2 swing. The table is per um of a one-finger
# device (drain = W x 0.29 um); with nf fingers the drain is int((nf+1)/2) of the nf stripes, as the
# kit's symbols write ad/pd (the source side: side s, int((nf+2)/2) stripes).
proc dev::cdb {tab type L W {nf 1} {side d}} {
    set stripes [expr {$side eq "s" ? ($nf + 2) / 2 : ($nf + 1) / 2}]
    expr {$W * double($stripes) / $nf * 0.5 * ([devtable::sscalar $tab $type $L cdb_w0] + [devtable::sscalar $tab $type $L cdb_w165])}
}

# Gate-drain overlap capacitance per um of W, the kit's cgdo+cgdl (measured at tt: the AC gate
# capacitance less the op's intrinsic cgg, halved: 0.32 fF/um n, 0.20 fF/um p). A drain that swings
# while its gate holds sees it once; against a gate swinging the other way, twice (Miller).
proc dev::cgd {type W} { expr {$W * ($type eq "nfet" ? 0.32e-15 : 0.20e-15)} }

proc dev::id {tab type L W vgs} { expr {$W * [devtable::sat $tab $type $L id_w $vgs]} }
proc dev::vth {tab type L} { devtable::sat $tab $type $L vth 1.65 }
# Threshold shift by body effect at |Vsb| = vsb (V): measured at 0, 1 and 2 V (the table's vth at
# |Vgs| = 1.65 and vth_sb1/vth_sb2), linear in between and beyond 2 V.
proc dev::dvth_body {tab type L vsb} {
    if {$vsb <= 0} { return 0.0 }
    set v0 [vth $tab $type $L]
    set v1 [devtable::sscalar $tab $type $L vth_sb1]
    set v2 [devtable::sscalar $tab $type $L vth_sb2]
    expr {$vsb <= 1.0 ? $vsb * ($v1 - $v0) : ($v1 - $v0) + ($vsb - 1.0) * ($v2 - $v1)}
}

# Drain current of a device with its gate at |Vgs| = vgs and |Vds| = vds, from triode to
# saturation: Isat*tanh(vds/(Isat*Ron)) (slope 1/Ron at small vds, Isat at large). Ron is measured
# at |Vgs| = VDD; at a lower gate it scales with the overdrive.
proc dev::id_vds {tab type L W vgs vds} {
    lassign [isat_knee $tab $type $L $W $vgs] isat knee
    expr {$isat * tanh($vds / $knee)}
}

# {Isat Isat*Ron} of dev::id_vds at |Vgs| = vgs: its saturation current and the |Vds| scale of
# its knee (Ron measured at ron_vgs, scaled by the overdrive).
proc dev::isat_knee {tab type L W vgs} {
    variable ron_vgs
    set isat [id $tab $type $L $W $vgs]
    set vth [vth $tab $type $L]
    list $isat [expr {$isat * [ron $tab $type $L $W] * ($ron_vgs - $vth) / max(0.05, $vgs - $vth)}]
}

# Integral of a device's gate capacitance per um over |Vgs| from v0 to v1 (F*V/um = C/um), n
# midpoint steps.
proc dev::cgg_w_integral {tab type L v0 v1 n} {
    set q 0.0
    for {set k 0} {$k < $n} {incr k} {
        set v [expr {$v0 + ($k + 0.5) * ($v1 - $v0) / $n}]
        set q [expr {$q + [devtable::sat $tab $type $L cgg_w $v] * ($v1 - $v0) / $n}]
    }
    return $q
}

proc dev::ron {tab type L W} { expr {[devtable::sscalar $tab $type $L ron_w] / $W} }

# Channel thermal-noise factor at |Vgs| (measured at a few bias points, linear in between;
# outside them the nearest holds: weak inversion takes the 0.9 V value).
proc dev::gamma {tab type L vgs} {
    set xs [devtable::sscalar $tab $type $L gamma_vgs]
    set ys [devtable::sscalar $tab $type $L gamma]
    if {$vgs <= [lindex $xs 0]} { return [lindex $ys 0] }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        if {$vgs <= $x1} {
            set x0 [lindex $xs $i-1]; set y0 [lindex $ys $i-1]
            return [expr {$y0 + ([lindex $ys $i] - $y0) * ($vgs - $x0) / ($x1 - $x0)}]
        }
    }
    lindex $ys end
}

# |Vgs| at which a device of width W carries current i (the id_w curve is monotonic).
proc dev::vgs_for_id {tab type L W i} { devtable::sinv $tab $type $L id_w [expr {$i / $W}] }

# Device footprint (um^2): each finger W/nf x L, plus source/drain diffusion and gate end caps as
# drawn by the kit's generator (contacted diffusion 0.29+0.25 a side, poly end cap and spacing).
proc dev::footprint {W L nf m} {
    set wf [expr {double($W) / $nf}]
    expr {$m * ($wf + 1.1) * ($nf * ($L + 0.8) + 0.8)}
}
