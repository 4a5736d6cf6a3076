#!/bin/bash
# DRC of the DTC comparator layout: Magic drc(full) on the hierarchy, then the kit's KLayout deck
# (sky130A_mr.drc: feol, beol, offgrid, floating_met on; density/fill are for a finished tile).
# usage: scripts/drc.sh [MAGDIR] [DEVDIR] [OUTDIR] [CELL]
#   defaults: mag build/layout/dev build/drc comparator_dtc
# Prints "DRC magic N" and "DRC klayout N"; exit 0 only if both are zero.
set -uo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/scripts/check_kit.sh"; check_kit drc.sh || exit 1   # $PDK_ROOT/$PDK: sky130A only
MAGDIR=$(cd "${1:-$ROOT/mag}" && pwd)
DEVDIR=$(cd "${2:-$ROOT/build/layout/dev}" && pwd)
OUT=${3:-$ROOT/build/drc}
CELL=${4:-comparator_dtc}
mkdir -p "$OUT"; OUT=$(cd "$OUT" && pwd)
RC=$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc
rm -f "$OUT/$CELL.gds" "$OUT/$CELL.lyrdb" "$OUT/magic.log"

cat > "$OUT/drc.tcl" <<EOF
addpath $DEVDIR
addpath $MAGDIR
load $CELL
select top cell
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
puts "DRCCOUNT \$n"
foreach {why boxes} [drc listall why] { puts "DRCWHY [llength \$boxes] \$why [lrange \$boxes 0 3]" }
gds write $OUT/$CELL.gds
quit -noprompt
EOF
(cd "$OUT" && magic -dnull -noconsole -rcfile "$RC" drc.tcl > magic.log 2>&1)
NM=$(sed -n 's/^DRCCOUNT //p' "$OUT/magic.log" | tail -1)
[ -n "$NM" ] || { echo "drc.sh: Magic did not report a count (see $OUT/magic.log)"; NM=unknown; }
grep '^DRCWHY' "$OUT/magic.log" | sed 's/^DRCWHY /  magic: /'
echo "DRC magic $NM"

NK=unknown
if [ -s "$OUT/$CELL.gds" ]; then
  klayout -b -r "$PDK_ROOT/$PDK/libs.tech/klayout/drc/${PDK}_mr.drc" \
    -rd input="$OUT/$CELL.gds" -rd top_cell="$CELL" -rd report="$OUT/$CELL.lyrdb" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=1 -rd thr=2 > "$OUT/klayout.log" 2>&1
  if [ -s "$OUT/$CELL.lyrdb" ]; then
    # one <item> per violation; list the rule names that fired
    # violations are the <item>s inside <items>; name each by its rule (category)
    awk '/<items>/{on=1} on && /<category>/{gsub(/.*<category>.?|.?<\/category>.*/,""); print}' "$OUT/$CELL.lyrdb" > "$OUT/klayout.items"
    NK=$(wc -l < "$OUT/klayout.items")
    sort "$OUT/klayout.items" | uniq -c | sed 's/^/  klayout: /'
  fi
fi
echo "DRC klayout $NK"
[ "$NM" = 0 ] && [ "$NK" = 0 ]
