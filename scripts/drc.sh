#!/bin/bash
# DRC of the DTC comparator layout: Magic drc(full) on the hierarchy, then the kit's KLayout deck
# (sky130A_mr.drc: feol, beol, offgrid, floating_met on; density/fill are for a finished tile).
# usage: scripts/drc.sh [MAGDIR] [DEVDIR] [OUTDIR] [CELL]
#   defaults: mag build/layout/dev build/drc comparator_dtc
# Prints one line per rule that fired ("  magic: N WHY (rule) {boxes}", "  klayout: N rule"), then
# "DRC magic N" and "DRC klayout N"; exit 0 only if both are zero.
# A deck that could not check the layout reports "unknown" with a "drc.sh: cannot run: WHY" line
# and exit 2: a layout file Magic would read as less than it is (missing, not a whole Magic file,
# a format error, a cell it creates empty), an empty top cell, a Magic style other than
# drc(full), or a KLayout run without a report or without each section asked for in its log.
set -uo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/scripts/check_kit.sh"; check_kit drc.sh || exit 1   # $PDK_ROOT/$PDK: sky130A only
MAGDIR=$(cd "${1:-$ROOT/mag}" && pwd)
DEVDIR=$(cd "${2:-$ROOT/build/layout/dev}" && pwd)
OUT=${3:-$ROOT/build/drc}
CELL=${4:-comparator_dtc}
mkdir -p "$OUT"; OUT=$(cd "$OUT" && pwd)
RC=$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc
# the KLayout sections this sign-off runs, as the deck logs them ("FEOL section", ...)
SECTIONS=(FEOL BEOL OFFGRID-ANGLES)
rm -f "$OUT/$CELL.gds" "$OUT/$CELL.lyrdb" "$OUT/magic.log" "$OUT/klayout.log" "$OUT/klayout.items"

cannot=()
unrun() { cannot+=("$*"); }
verdict() {   # print the counts and exit; a deck that could not check reports "unknown"
  for w in "${cannot[@]}"; do echo "drc.sh: cannot run: $w"; done
  echo "DRC magic $1"; echo "DRC klayout $2"
  [ ${#cannot[@]} -eq 0 ] || exit 2
  [ "$1" = 0 ] && [ "$2" = 0 ]; exit
}

# Magic reads a file that is not a whole layout without a word (an empty cell, or the part before
# a cut): every layout file it may read must be one, from its header to its end marker.
[ -f "$MAGDIR/$CELL.mag" ] || unrun "no $CELL.mag in $MAGDIR"
for f in "$MAGDIR"/*.mag "$DEVDIR"/*.mag; do
  [ -f "$f" ] || continue
  { [ "$(head -1 "$f")" = magic ] && sed -n 2p "$f" | grep -qx "tech $PDK" && [ "$(tail -1 "$f")" = "<< end >>" ]; } ||
    unrun "$f is not a whole Magic layout of $PDK (header 'magic', 'tech $PDK', last line '<< end >>')"
done
[ ${#cannot[@]} -eq 0 ] || verdict unknown unknown

cat > "$OUT/drc.tcl" <<EOF
addpath $DEVDIR
addpath $MAGDIR
load $CELL
select top cell
puts "DRCBOX [box values]"
drc style drc(full)
drc style
drc check
drc catchup
set n [drc list count total]
puts "DRCCOUNT \$n"
foreach {why boxes} [drc listall why] { puts "DRCWHY [llength \$boxes] \$why [lrange \$boxes 0 3]" }
gds write $OUT/$CELL.gds
quit -noprompt
EOF
(cd "$OUT" && magic -dnull -noconsole -rcfile "$RC" drc.tcl > magic.log 2>&1)
grep -E "couldn't be read|format error|Creating new cell|Unrecognized layer|Malformed" "$OUT/magic.log" | sort -u |
  while read -r l; do echo "Magic: $l"; done > "$OUT/magic.unread"
[ -s "$OUT/magic.unread" ] && unrun "Magic read the layout only in part: $(head -3 "$OUT/magic.unread" | tr '\n' ' ')(see $OUT/magic.log)"
grep -q 'The current style is "drc(full)"' "$OUT/magic.log" || unrun "Magic's DRC style is not drc(full) (see $OUT/magic.log)"
read -r bx1 by1 bx2 by2 < <(sed -n 's/^DRCBOX //p' "$OUT/magic.log" | tail -1)
[ -n "${by2:-}" ] && [ "$bx2" -gt "$bx1" ] && [ "$by2" -gt "$by1" ] || unrun "top cell $CELL is empty in Magic"
NM=$(sed -n 's/^DRCCOUNT //p' "$OUT/magic.log" | tail -1)
[ -n "$NM" ] || unrun "Magic did not report a count (see $OUT/magic.log)"
[ ${#cannot[@]} -eq 0 ] || verdict unknown unknown
grep '^DRCWHY' "$OUT/magic.log" | sed 's/^DRCWHY /  magic: /'

NK=unknown
if [ -s "$OUT/$CELL.gds" ]; then
  klayout -b -r "$PDK_ROOT/$PDK/libs.tech/klayout/drc/${PDK}_mr.drc" \
    -rd input="$OUT/$CELL.gds" -rd top_cell="$CELL" -rd report="$OUT/$CELL.lyrdb" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=1 -rd thr=2 > "$OUT/klayout.log" 2>&1 ||
    unrun "the KLayout deck stopped with an error (see $OUT/klayout.log)"
  # a deck run with a section off reports nothing of it: each must have run
  for s in "${SECTIONS[@]}"; do
    grep -q "$s section" "$OUT/klayout.log" || unrun "the KLayout deck ran no $s section (see $OUT/klayout.log)"
  done
  if [ -s "$OUT/$CELL.lyrdb" ]; then
    # violations are the <item>s inside <items>; name each by its rule (category)
    awk '/<items>/{on=1} on && /<category>/{gsub(/.*<category>.?|.?<\/category>.*/,""); print}' "$OUT/$CELL.lyrdb" > "$OUT/klayout.items"
    [ ${#cannot[@]} -eq 0 ] && NK=$(wc -l < "$OUT/klayout.items")
    sort "$OUT/klayout.items" | uniq -c | sed 's/^/  klayout: /'
  else
    unrun "the KLayout deck wrote no report (see $OUT/klayout.log)"
  fi
else
  unrun "Magic wrote no GDS for KLayout (see $OUT/magic.log)"
fi
verdict "$NM" "$NK"
