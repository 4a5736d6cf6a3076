#!/bin/bash
# Layout planted faults: each tests/cases/layout_faults/NAME.tcl edits a copy of mag/ (in Magic),
# each tests/fixtures/layout_faults/NAME.awk edits the text of the one file its "# file:" line
# names in such a copy (damage to a committed file as it would be committed); a fault names on
# its first "# check:" line the check that must catch it:
#   lvs          scripts/lvs.sh must fail
#   lvs-property scripts/lvs.sh must fail with property errors
#   drc          scripts/drc.sh must fail
#   layout       scripts/check_layout.tcl must fail
# usage: scripts/layout_faults.sh [MAGDIR] [DEVDIR] [OUTDIR] [NAME ...]
# Prints "PASS fault NAME caught by CHECK" or "FAIL ..." per fault; exit 1 if any fault escapes.
set -uo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/scripts/check_kit.sh"; check_kit layout_faults.sh || exit 1   # $PDK_ROOT/$PDK: sky130A only
MAGDIR=$(cd "${1:-$ROOT/mag}" && pwd)
DEVDIR=$(cd "${2:-$ROOT/build/layout/dev}" && pwd)
OUT=${3:-$ROOT/build/layout_faults}
shift 3 2>/dev/null || shift $#
RC=$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc
CASES=$ROOT/tests/cases/layout_faults
TAKEN=$ROOT/tests/fixtures/layout_faults
mkdir -p "$OUT"; OUT=$(cd "$OUT" && pwd)
NAMES=("$@")
[ ${#NAMES[@]} -gt 0 ] || for f in "$CASES"/*.tcl "$TAKEN"/*.awk; do [ -f "$f" ] && NAMES+=("$(basename "${f%.*}")"); done

# the unfaulted layout must pass every check, or a "caught" fault proves nothing
bad=0
for name in "${NAMES[@]}"; do
  f=$CASES/$name.tcl; [ -f "$f" ] || f=$TAKEN/$name.awk
  [ -f "$f" ] || { echo "FAIL fault $name: no $CASES/$name.tcl or $TAKEN/$name.awk"; bad=1; continue; }
  check=$(sed -n 's/^# check: *\([a-z-]*\).*/\1/p' "$f" | head -1)
  d=$OUT/$name
  rm -rf "$d"; mkdir -p "$d"; cp -r "$MAGDIR" "$d/mag"
  if [ "${f##*.}" = awk ]; then
    file=$(sed -n 's/^# file: *\([^ ]*\).*/\1/p' "$f" | head -1)
    if [ -z "$file" ] || [ ! -f "$d/mag/$file" ]; then echo "FAIL fault $name: its '# file:' line names no file of $MAGDIR"; bad=1; continue; fi
    awk -f "$f" "$MAGDIR/$file" > "$d/mag/$file"
  else
    # apply the fault in Magic; saved cells land in the copy
    cat > "$d/apply.tcl" <<EOF
addpath $DEVDIR
addpath $d/mag
cd $d/mag
snap internal
source $CASES/common.tcl.inc
source $f
quit -noprompt
EOF
    (cd "$d" && magic -dnull -noconsole -rcfile "$RC" apply.tcl > apply.log 2>&1)
  fi
  if cmp -s <(cat "$MAGDIR"/*.mag) <(cat "$d"/mag/*.mag); then
    echo "FAIL fault $name: the fault changed nothing in the copy ($d/mag)"; bad=1; continue
  fi
  case $check in
    lvs|lvs-property)
      res=$(bash "$ROOT/scripts/lvs.sh" "$d/mag" "$DEVDIR" "$d/lvs" 2>&1); rc=$?
      caught=0
      if [ $rc -ne 0 ]; then
        if [ "$check" = lvs-property ]; then echo "$res" | grep -q "property errors" && caught=1; else caught=1; fi
      fi ;;
    drc)
      res=$(bash "$ROOT/scripts/drc.sh" "$d/mag" "$DEVDIR" "$d/drc" 2>&1); rc=$?
      caught=$([ $rc -ne 0 ] && echo 1 || echo 0) ;;
    layout)
      res=$(cd "$d" && MAGDIR=$d/mag DEVDIR=$DEVDIR OUT=$d/check magic -dnull -noconsole -rcfile "$RC" "$ROOT/scripts/check_layout.tcl" 2>&1 | grep '^CHECK'); rc=${PIPESTATUS[0]}
      caught=$([ $rc -ne 0 ] && echo 1 || echo 0) ;;
    *) echo "FAIL fault $name: unknown check '$check'"; bad=1; continue ;;
  esac
  why=$(echo "$res" | grep -E 'FAIL|DRC (magic|klayout) [1-9]' | head -2 | tr '\n' ' ')
  if [ $caught = 1 ]; then
    echo "PASS fault $name caught by $check: $why"
  else
    echo "FAIL fault $name escaped $check: $(echo "$res" | tail -2 | tr '\n' ' ')"; bad=1
  fi
done
exit $bad
