#!/bin/bash
# The committed layout against what the generator writes from the committed schematic: the two
# folders must hold the same .mag files, byte for byte (the generator writes no paths and no
# timestamps). A committed view that was edited by hand, or not regenerated after a change of
# sizes or of the generator, differs; sign-off reads the committed view, so it must be the design.
# usage: scripts/layout_same.sh COMMITTED_MAGDIR GENERATED_MAGDIR
# Prints "LAYOUT-SAME PASS ..." and exits 0, or one "LAYOUT-SAME FAIL ..." line per file that is
# missing, extra or different (with the layers whose rectangle counts differ) and exits 1.
set -uo pipefail
export LC_ALL=C   # sort and join agree on the order
[ $# -eq 2 ] || { echo "usage: $0 COMMITTED_MAGDIR GENERATED_MAGDIR"; exit 2; }
COM=$1; GEN=$2
# a comparison that cannot run fails: both folders must exist and hold cells
for d in "$COM" "$GEN"; do
  if [ ! -d "$d" ] || ! ls "$d"/*.mag >/dev/null 2>&1; then
    echo "LAYOUT-SAME FAIL: no .mag files in '$d'"; exit 1
  fi
done
# per layer, the number of rectangles (a summary of what changed, for the message)
counts() { awk '/^<< /{l=$2} /^rect /{n[l]++} END{for (k in n) print k, n[k]}' "$1" | sort; }
bad=0; n=0
for f in $( { (cd "$COM" && ls *.mag); (cd "$GEN" && ls *.mag); } | sort -u); do
  n=$((n+1))
  if [ ! -f "$GEN/$f" ]; then echo "LAYOUT-SAME FAIL: $f is committed but the generator does not write it"; bad=1; continue; fi
  if [ ! -f "$COM/$f" ]; then echo "LAYOUT-SAME FAIL: $f is written by the generator but not committed"; bad=1; continue; fi
  cmp -s "$COM/$f" "$GEN/$f" && continue
  bad=1
  layers=$(join -a1 -a2 -e 0 -o 0,1.2,2.2 <(counts "$COM/$f") <(counts "$GEN/$f") | \
    awk '$2 != $3 {printf "%s%s %d rects committed, %d generated", s, $1, $2, $3; s = "; "}')
  echo "LAYOUT-SAME FAIL: committed $f differs from the generated one${layers:+: $layers}$([ -z "$layers" ] && echo ' (same rectangle counts: coordinates, labels or cells)')"
done
if [ $bad = 0 ]; then
  echo "LAYOUT-SAME PASS: $COM holds the $n cells the generator writes from the schematic, byte-identical"
else
  echo "LAYOUT-SAME: regenerate with 'make layout' and commit mag/, or change the generator"
fi
exit $bad
