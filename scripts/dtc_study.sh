#!/usr/bin/env bash
# The DTC sizing study of docs/dtc-feasibility.md (of the circuit before the 2026-12-17 redesign; its
# size names still apply, its figures do not): can any sizing of the control-pair double-tail
# hold delay (CM 1.3 V), noise (CM 2.5 V) and energy once the layout's wiring is on its nodes?
# Each point = sizes changed from the schematic + the extraction's routing C x SCALE, lumped
# (scripts/what_if.tcl), run on the CI benches: delay (short), energy, noise at CM 2.5 V.
# usage: scripts/dtc_study.sh [JOBS]      (needs make netlist pex; writes build/what_if/study.txt)
# Noise with 40 decisions a point (as when the study was made; se about 9 %).
# Long (about 3 min per point on one core): outside CI, like make full.
set -euo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/scripts/check_kit.sh"; check_kit dtc_study || exit 1   # $PDK_ROOT/$PDK: sky130A only
OUT=$ROOT/build/what_if; mkdir -p "$OUT"
CAPS=$ROOT/build/pex/caps_c.txt
# the bare netlist (the study lumps its own wiring; the flow's DTC netlist carries the target's)
WIRING=none bash "$ROOT/scripts/netlist.sh" comparator_dtc "$OUT/bare" sim >/dev/null
[ -s "$CAPS" ] || { echo "dtc_study: $CAPS missing (run: make pex)" >&2; exit 1; }
CK="MCKN2=2 MCKP2=4"   # clock buffer's second stage x2.4: CLKI carries 24 fF of wiring
# label corner temp scale sizes...
POINTS=(
  "now        tt 27 1   "
  "now_sch    tt 27 0   "
  "clk        tt 27 1   $CK"
  "tail_4_05  tt 27 1   $CK Mtail1=4/0.5"
  "tail_3_075 tt 27 1   $CK Mtail1=3/0.75 Msw1=6 Msw2=6"
  "half_wire  tt 27 0.5 $CK Mtail1=3/0.75 Msw1=6 Msw2=6"
  "half_ss85  ss 85 0.5 $CK Mtail1=3/0.75 Msw1=6 Msw2=6"
  "half_fs85  fnsp 85 0.5 $CK Mtail1=3/0.75 Msw1=6 Msw2=6"
  "mcap4_sch  tt 27 0   $CK MCAP1=4 MCAP2=4"
  "pair96     tt 27 1   $CK M1=96/0.5/22 M2=96/0.5/22 Msw1=8 Msw2=8 Mc1=2 Mc2=2 Mtail1=4/1.0"
  "low_energy tt 27 1   $CK Mtail1=3/0.5 Mtail2=1.5 M7=2 M8=2 M1=32/0.75/10 M2=32/0.75/10 Mc1=2 Mc2=2 Msw1=6 Msw2=6"
)
run_point() {
  set -- $1
  local label=$1 corner=$2 temp=$3 scale=$4; shift 4
  local net=$OUT/$label.spice
  tclsh "$ROOT/scripts/what_if.tcl" "$OUT/bare/comparator_dtc.spice" "$net" --caps "$CAPS" --scale "$scale" "$@"
  export NETLIST=$net TAG=wi_$label OMP_WAIT_POLICY=passive OMP_NUM_THREADS=1
  local d e n
  d=$(bash "$ROOT/scripts/run_bench.sh" delay comparator_dtc "$corner" "$temp" SHORT=1 | awk '$5=="delay"{print $6, $7}')
  e=$(bash "$ROOT/scripts/run_bench.sh" energy comparator_dtc "$corner" "$temp" | awk '$5=="energy"{print $6, $7}')
  n=$(bash "$ROOT/scripts/run_bench.sh" noise comparator_dtc "$corner" "$temp" SHORT=1 NOISE_CM=2.5 NDEC=40 | awk '$5=="noise"{print $6}')
  printf "%-11s %-5s %3s %4s  delay %-22s energy %-22s noise(CM 2.5) %s  | %s\n" "$label" "$corner" "$temp" "$scale" "$d" "$e" "$n" "$*"
}
export -f run_point; export ROOT OUT CAPS
printf "%s\n" "${POINTS[@]}" | xargs -P "${1:-$(nproc)}" -I{} bash -c 'run_point "{}"' | sort > "$OUT/study.txt"
cat "$OUT/study.txt"
