#!/bin/bash
# Layout planted faults: each NAME.tcl edits a copy of mag/ (in Magic), each NAME.awk edits the
# text of the one file its "# file:" line names in such a copy (damage to a committed file as it
# would be committed); ours are in tests/cases/layout_faults/, taken ones in
# tests/fixtures/layout_faults/. A fault names on its first "# check:" line the check that must
# catch it:
#   lvs          scripts/lvs.sh must fail
#   lvs-property scripts/lvs.sh must fail with property errors
#   lvs-clean    scripts/lvs.sh must match (damage inside the setup's tolerance: the other side
#                of an lvs-property fault)
#   drc          scripts/drc.sh, each deck judged on its own against the fault's "# magic: X" and
#                "# klayout: X" lines: X a rule name (the deck must report that rule; Magic's is
#                the name in its message's brackets) or "none" (the deck must report 0 errors:
#                the same damage at the rule, or a rule the deck has not); both lines required
#   drc-refused  scripts/drc.sh must refuse the input ("cannot run", no count from either deck)
#   layout       scripts/check_layout.tcl must fail, on the term its "# expect:" line names (a
#                regular expression its "CHECK FAIL:" message must match: a fault caught by
#                another term says nothing of the one it was planted for)
#   layout-clean scripts/check_layout.tcl must pass (damage inside the check's limit: the other
#                side of a layout fault just past it)
# usage: scripts/layout_faults.sh [MAGDIR] [DEVDIR] [OUTDIR] [NAME ...]
# Prints "PASS fault NAME ..." or "FAIL fault NAME ..." per fault; exit 1 if any fault escapes.
set -uo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/scripts/check_kit.sh"; check_kit layout_faults.sh || exit 1   # $PDK_ROOT/$PDK: sky130A only
source "$ROOT/scripts/drc_expect.sh"
MAGDIR=$(cd "${1:-$ROOT/mag}" && pwd)
DEVDIR=$(cd "${2:-$ROOT/build/layout/dev}" && pwd)
OUT=${3:-$ROOT/build/layout_faults}
shift 3 2>/dev/null || shift $#
RC=$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc
CASES=$ROOT/tests/cases/layout_faults
TAKEN=$ROOT/tests/fixtures/layout_faults
mkdir -p "$OUT"; OUT=$(cd "$OUT" && pwd)
NAMES=("$@")
[ ${#NAMES[@]} -gt 0 ] || for f in "$CASES"/*.tcl "$CASES"/*.awk "$TAKEN"/*.tcl "$TAKEN"/*.awk; do [ -f "$f" ] && NAMES+=("$(basename "${f%.*}")"); done

# the source of fault NAME: ours first, then the taken ones
fault_file() {
  local f
  for f in "$CASES/$1.tcl" "$CASES/$1.awk" "$TAKEN/$1.tcl" "$TAKEN/$1.awk"; do [ -f "$f" ] && { echo "$f"; return 0; }; done
  return 1
}

# the unfaulted layout must pass every check, or a "caught" fault proves nothing
bad=0
for name in "${NAMES[@]}"; do
  f=$(fault_file "$name") || { echo "FAIL fault $name: no $name.tcl or $name.awk in $CASES or $TAKEN"; bad=1; continue; }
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
    lvs|lvs-property|lvs-clean)
      res=$(bash "$ROOT/scripts/lvs.sh" "$d/mag" "$DEVDIR" "$d/lvs" 2>&1); rc=$?
      caught=0
      if [ "$check" = lvs-clean ]; then
        if [ $rc -eq 0 ] && echo "$res" | grep -q '^LVS match uniquely'; then
          echo "PASS fault $name held by lvs-clean: LVS match uniquely"
        else
          echo "FAIL fault $name: LVS must match inside the tolerance: $(echo "$res" | tail -1)"; bad=1
        fi
        continue
      elif [ $rc -ne 0 ]; then
        if [ "$check" = lvs-property ]; then echo "$res" | grep -q "property errors" && caught=1; else caught=1; fi
      fi ;;
    drc)
      # each deck on its own: a fault one deck alone catches says nothing of the other
      want_m=$(sed -n 's/^# magic: *\([^ ]*\).*/\1/p' "$f" | head -1)
      want_k=$(sed -n 's/^# klayout: *\([^ ]*\).*/\1/p' "$f" | head -1)
      if [ -z "$want_m" ] || [ -z "$want_k" ]; then
        echo "FAIL fault $name: a drc fault needs a '# magic:' and a '# klayout:' line (a rule, or none)"; bad=1; continue
      fi
      res=$(bash "$ROOT/scripts/drc.sh" "$d/mag" "$DEVDIR" "$d/drc" 2>&1)
      jm=$(drc_deck magic "$want_m" "$res"); jk=$(drc_deck klayout "$want_k" "$res")
      if [ "${jm%% *}" = ok ] && [ "${jk%% *}" = ok ]; then
        echo "PASS fault $name held by drc: ${jm#ok }; ${jk#ok }"
      else
        for j in "$jm" "$jk"; do [ "${j%% *}" = bad ] && echo "FAIL fault $name escaped drc: ${j#bad }"; done
        echo "$res" | grep '^drc.sh: cannot run' | head -2 | sed "s/^/  ($name) /"
        bad=1
      fi
      continue ;;
    drc-refused)
      res=$(bash "$ROOT/scripts/drc.sh" "$d/mag" "$DEVDIR" "$d/drc" 2>&1); rc=$?
      caught=0
      if [ $rc -ne 0 ] && echo "$res" | grep -q '^drc.sh: cannot run' && ! echo "$res" | grep -Eq '^DRC (magic|klayout) [0-9]'; then caught=1; fi ;;
    layout|layout-clean)
      res=$(cd "$d" && MAGDIR=$d/mag DEVDIR=$DEVDIR OUT=$d/check magic -dnull -noconsole -rcfile "$RC" "$ROOT/scripts/check_layout.tcl" 2>&1 | grep '^CHECK'); rc=${PIPESTATUS[0]}
      # a whole run ends on its last part's PASS line (Magic exits 0 after a Tcl error)
      if [ "$check" = layout-clean ]; then
        if [ $rc -eq 0 ] && ! echo "$res" | grep -q '^CHECK FAIL' && echo "$res" | grep -q '^CHECK PASS isolated wells'; then
          echo "PASS fault $name held by layout-clean: $(echo "$res" | head -1 | cut -c1-120)"
        else
          why=$(echo "$res" | grep '^CHECK FAIL' | head -1); [ -n "$why" ] || why="the check stopped before its last part"
          echo "FAIL fault $name: the layout check must pass inside its limit: $why"; bad=1
        fi
        continue
      fi
      want=$(sed -n 's/^# expect: *//p' "$f" | head -1)
      if [ -z "$want" ]; then echo "FAIL fault $name: a layout fault needs an '# expect:' line (the term it must fail on)"; bad=1; continue; fi
      caught=0
      if [ $rc -ne 0 ]; then
        if echo "$res" | grep '^CHECK FAIL' | grep -Eq -- "$want"; then caught=1
        else echo "FAIL fault $name caught by another term than '$want': $(echo "$res" | grep '^CHECK FAIL' | head -1)"; bad=1; continue; fi
      fi ;;
    *) echo "FAIL fault $name: unknown check '$check'"; bad=1; continue ;;
  esac
  why=$(echo "$res" | grep -E 'FAIL|cannot run' | head -2 | tr '\n' ' ')
  if [ $caught = 1 ]; then
    echo "PASS fault $name caught by $check: $why"
  else
    echo "FAIL fault $name escaped $check: $(echo "$res" | tail -2 | tr '\n' ' ')"; bad=1
  fi
done
exit $bad
