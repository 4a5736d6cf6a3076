#!/bin/bash
# Regenerate one gm/Id device table: scripts/characterize.sh CORNER OUTFILE
#   CORNER: tt ff ss fnsp snfp (skew corners named by what they measure, see below)
#   OUTFILE: Tcl file of `dict set ::devtable ...` lines, read by sizer/devtable.tcl
# Runs bench/char_devices.sp once (one ngspice process, models loaded once) against
# $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice (PDK: sky130A) and converts its tagged output.
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/check_kit.sh"; check_kit characterize.sh || exit 1   # $PDK_ROOT/$PDK: sky130A only

die() { echo "characterize.sh: $*" >&2; exit 1; }
[ $# -eq 2 ] || die "usage: $0 CORNER OUTFILE  (CORNER = tt ff ss fnsp snfp)"
corner=$1 out=$2
# For g5v0d10v5 the kit's 'sf' section gives fast nfet / slow pfet (lower nfet Vth,
# higher pfet |Vth| than tt), contrary to the lib's comment; 'fs' the opposite.
case $corner in
  tt|ff|ss) section=$corner ;;
  fnsp) section=sf ;;
  snfp) section=fs ;;
  *) die "unknown corner '$corner' (tt ff ss fnsp snfp)" ;;
esac
kit=$PDK_ROOT/$PDK/libs.tech/combined
command -v ngspice >/dev/null || die "ngspice not on PATH"

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build/tmp"
tmp=$(mktemp -d "$root/build/tmp/char_${corner}.XXXXXX")
trap 'rm -rf "$tmp"' EXIT

sed -e "s#@PDK_ROOT@#$PDK_ROOT#g" -e "s#@CORNER@#$section#g" \
    "$root/bench/char_devices.sp" > "$tmp/deck.sp"
# passive OpenMP wait: an idle spinning worker thread would starve parallel runs (run_bench.sh)
if ! OMP_WAIT_POLICY=passive OMP_NUM_THREADS=1 ngspice -b "$tmp/deck.sp" > "$tmp/ngspice.log" 2>&1; then
  tail -20 "$tmp/ngspice.log" >&2
  die "ngspice failed for corner $corner (section $section)"
fi
# ngspice -b exits 0 on errors inside .control: treat any error line as fatal
if grep -qiE '^ *error|fatal' "$tmp/ngspice.log"; then
  grep -iE '^ *error|fatal' "$tmp/ngspice.log" | head -10 >&2
  die "ngspice reported errors for corner $corner (section $section)"
fi
ver=$(ngspice -v 2>&1 | grep -o 'ngspice-[0-9]*' | head -1 | tr - ' ')
mkdir -p "$(dirname "$out")"

# converter (Tcl): tagged lines -> dict file; any missing or non-finite value is fatal
cat > "$tmp/conv.tcl" <<'TCL'
lassign $argv log deck kit corner section ver out
proc die {msg} { puts stderr "characterize.sh: $msg"; exit 1 }
proc num {x what} {
    if {![string is double -strict $x] || [string match -nocase *nan* $x]
        || [string match -nocase *inf* $x]} { die "bad value '$x' for $what" }
    return [expr {double($x)}]
}
proc fmt {x} { format %.5g $x }

# reference width from the deck itself (.param wref=10 vds=1.65)
set fh [open $deck]; set dtext [read $fh]; close $fh
regexp -line {^\.param wref=(\S+) vds=(\S+)} $dtext -> W vds

set ngrid 59 ;# |Vgs| 0.40 .. 3.30 step 0.05
set gvgs {0.90 1.20 1.50 2.00 3.00}
set kB 1.380649e-23
array set devname {n nfet p pfet}
array set lname {1 L0.5 2 L1.0 3 L2.0}

set fh [open $log]
while {[gets $fh line] >= 0} {
    set f [regexp -all -inline {\S+} $line]
    switch -- [lindex $f 0] {
        PT {
            lassign $f - t dl vg id gm gds cgg vth vdsat
            set k [format %.2f $vg]
            foreach q {id gm gds cgg vth vdsat} {
                set PT($t,$dl,$k,$q) [expr {abs([num [set $q] "$q $dl T$t vgs $k"])}]
            }
        }
        NZ  { lassign $f - t dl vg sid; set NZ($t,$dl,[format %.2f $vg]) [num $sid "Sid $dl T$t"] }
        RON {
            lassign $f - t vr i1 i2 i3 i4 i5 i6
            foreach dl {n1 n2 p1 p2 n3 p3} i [list $i1 $i2 $i3 $i4 $i5 $i6] {
                set RON($t,$dl) [expr {abs([num $vr ron])/abs([num $i "ron $dl T$t"])*$W}]
            }
        }
        BODY {
            lassign $f - t dl b1 b2
            set BODY($t,$dl) [list [expr {abs([num $b1 "vth_sb1 $dl T$t"])}] [expr {abs([num $b2 "vth_sb2 $dl T$t"])}]]
        }
        CDB {
            lassign $f - t vdb c1 c2 c3 c4 c5 c6
            set key [expr {$vdb == 0 ? "cdb_w0" : "cdb_w165"}]
            foreach dl {n1 n2 p1 p2 n3 p3} c [list $c1 $c2 $c3 $c4 $c5 $c6] {
                set CDB($t,$dl,$key) [expr {abs([num $c "$key $dl T$t"])/$W}]
            }
        }
    }
}
close $fh

# Pelgrom coefficient from the kit (not measured): the subcircuits add
# sw_mm_vth0_<dev>*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1,1)/sqrt(l*w*mult), l and w
# in um, so sigma(Vth) = sw_mm_vth0 * mismatch_factor / sqrt(W*L*m).
proc slurp {f} { set h [open $f]; set s [read $h]; close $h; return $s }
set glob [slurp $kit/continuous/models_global.spice]
set fets [slurp $kit/continuous/models_fet.spice]
set lib  [slurp $kit/sky130.lib.spice]
regexp {\.lib tt_mm\s.*?mismatch_factor=(\S+)} $lib -> mmf
if {![info exists mmf]} { die "mismatch_factor of tt_mm not found in sky130.lib.spice" }
foreach d {nfet pfet} {
    set p sw_mm_vth0_sky130_fd_pr__${d}_g5v0d10v5
    if {![regexp "\\+\\s*$p\\s*=\\s*(\\S+)" $glob -> mm]} { die "$p not found in models_global.spice" }
    # the device's own delvto must use it in the Pelgrom form
    set sub [string first ".subckt  sky130_fd_pr__${d}_g5v0d10v5 " $fets]
    set end [string first ".ends" $fets $sub]
    if {$sub < 0 || [string first "${p}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)" \
            [string range $fets $sub $end]] < 0} { die "mismatch form of $d not recognised in models_fet.spice" }
    set AVT($d) [expr {[num $mm $p]*[num $mmf mismatch_factor]}]
    set AVTSRC($d) "$p * mismatch_factor (tt_mm) from combined/continuous/models_global.spice; no MC runs"
}

set o [open $out w]
puts $o "# generated by scripts/characterize.sh $corner on [clock format [clock seconds] -format %Y-%m-%d]; $ver; combined sky130.lib.spice section $section"
puts $o "# reference devices W=$W nf=1 (per-um values), |Vds|=$vds, Vsb=0 (vth_sb1/vth_sb2: Vth at |Vgs|=|Vds|=1.65, |Vsb|=1/2 V); pfet values are magnitudes"
puts $o "dict set ::devtable corner $corner"
puts $o "dict set ::devtable kit_section $section"
puts $o "dict set ::devtable vds $vds"
foreach ty {n p} {
    set d $devname($ty)
    puts $o "dict set ::devtable $d avt [fmt $AVT($d)]"
    puts $o "dict set ::devtable $d avt_source [list $AVTSRC($d)]"
    foreach l {1 2 3} {
        set dl $ty$l
        foreach t {0 27 85} {
            set pre "dict set ::devtable $d $lname($l) T$t"
            set cols {vgs id_w gm_id gds_id vth vdsat cgg_w}
            foreach c $cols { set L($c) {} }
            for {set i 0} {$i < $ngrid} {incr i} {
                set k [format %.2f [expr {0.40 + 0.05*$i}]]
                foreach q {id gm gds cgg vth vdsat} {
                    if {![info exists PT($t,$dl,$k,$q)]} { die "missing $q for $d $lname($l) T$t vgs $k" }
                    set $q $PT($t,$dl,$k,$q)
                }
                if {$id <= 0} { die "zero Id for $d $lname($l) T$t vgs $k" }
                lappend L(vgs) $k
                lappend L(id_w) [fmt [expr {$id/$W}]]
                lappend L(gm_id) [fmt [expr {$gm/$id}]]
                lappend L(gds_id) [fmt [expr {$gds/$id}]]
                lappend L(vth) [fmt $vth]
                lappend L(vdsat) [fmt $vdsat]
                lappend L(cgg_w) [fmt [expr {$cgg/$W}]]
            }
            foreach c $cols { puts $o "$pre $c {$L($c)}" }
            set g {}
            foreach k $gvgs {
                if {![info exists NZ($t,$dl,$k)]} { die "missing noise for $d $lname($l) T$t vgs $k" }
                lappend g [fmt [expr {$NZ($t,$dl,$k)/(4*$kB*($t+273.15)*$PT($t,$dl,$k,gm))}]]
            }
            puts $o "$pre gamma_vgs {$gvgs}"
            puts $o "$pre gamma {$g}"
            foreach key {cdb_w0 cdb_w165} {
                if {![info exists CDB($t,$dl,$key)]} { die "missing $key for $d $lname($l) T$t" }
                puts $o "$pre $key [fmt $CDB($t,$dl,$key)]"
            }
            if {![info exists RON($t,$dl)]} { die "missing ron for $d $lname($l) T$t" }
            puts $o "$pre ron_w [fmt $RON($t,$dl)]"
            if {![info exists BODY($t,$dl)]} { die "missing body effect for $d $lname($l) T$t" }
            lassign $BODY($t,$dl) b1 b2
            puts $o "$pre vth_sb1 [fmt $b1]"
            puts $o "$pre vth_sb2 [fmt $b2]"
        }
    }
}
close $o
TCL
tclsh "$tmp/conv.tcl" "$tmp/ngspice.log" "$tmp/deck.sp" "$kit" "$corner" "$section" "$ver" "$tmp/out.tcl" ||
  die "conversion failed for corner $corner"
mv "$tmp/out.tcl" "$out"
