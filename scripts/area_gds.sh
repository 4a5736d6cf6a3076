#!/bin/bash
# The second measure of the extracted DTC's area row: Magic writes the committed view (mag/) to GDS,
# and KLayout reads the top cell's bounding box from that file (scripts/gds_bbox.py). The first
# measure is Magic's box of the extracted view (scripts/pex.sh); scripts/second_check.tcl holds the
# judged area against this one.
# usage: scripts/area_gds.sh [MAGDIR] [DEVDIR] [OUTDIR]   (defaults: mag build/layout/dev build/area)
# Prints the record "DTC tt 27 pex area <m2> method=gds w_um=<W> h_um=<H>"; when the view cannot be
# read whole, the GDS is not written or KLayout cannot read it, prints the record with NaN and a
# reason (why=...) and exits 1: a measure that cannot run fails.
set -uo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/scripts/check_kit.sh"; check_kit area_gds.sh || exit 1   # $PDK_ROOT/$PDK: sky130A only
MAGDIR=$(cd "${1:-$ROOT/mag}" && pwd)
DEVDIR=$(cd "${2:-$ROOT/build/layout/dev}" && pwd)
OUT=${3:-$ROOT/build/area}
CELL=comparator_dtc
mkdir -p "$OUT"; OUT=$(cd "$OUT" && pwd)
rm -f "$OUT/$CELL.gds" "$OUT/magic.log" "$OUT/klayout.log"
fail() { echo "DTC tt 27 pex area NaN method=gds why=$(tr ' ' '_' <<< "$1")"; exit 1; }
cat > "$OUT/gds.tcl" <<TCL
addpath $DEVDIR
addpath $MAGDIR
load $CELL
gds write $OUT/$CELL.gds
quit -noprompt
TCL
(cd "$OUT" && magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" gds.tcl > magic.log 2>&1)
# a view Magic reads only in part gives a smaller box: refuse it (as scripts/drc.sh does)
grep -qE "couldn't be read|format error|Creating new cell|Unrecognized layer|Malformed" "$OUT/magic.log" &&
  fail "Magic read $MAGDIR only in part (see $OUT/magic.log)"
[ -s "$OUT/$CELL.gds" ] || fail "Magic wrote no GDS (see $OUT/magic.log)"
klayout -b -r "$ROOT/scripts/gds_bbox.py" -rd gds="$OUT/$CELL.gds" -rd top="$CELL" > "$OUT/klayout.log" 2>&1
read -r tag c w h dbu < <(grep '^GDSBBOX' "$OUT/klayout.log" | tail -1)
[ "${tag:-}" = GDSBBOX ] && [ "$c" = "$CELL" ] || fail "KLayout gave no box: $(grep -m1 'GDSBBOX\|ERROR' "$OUT/klayout.log")"
awk -v w="$w" -v h="$h" 'BEGIN { printf "DTC tt 27 pex area %.6g method=gds w_um=%.3f h_um=%.3f\n", w * h * 1e-12, w, h }'
