#!/bin/bash
# LVS damage cases: copies of the DTC schematic's LVS netlist, each damaged by one sed expression,
# compared with the committed layout by scripts/lvs.sh. A case file holds one case a line,
#   NAME  EXPECTED  SED-EXPRESSION      (EXPECTED: fail or pass; the expression is used as written)
# ours in tests/cases/lvs_damage/, taken ones in tests/fixtures/lvs_damage/. A "fail" case must end
# in "LVS FAIL", a "pass" case in "LVS match uniquely"; a damage that changes nothing is a failure.
# usage: scripts/lvs_damage.sh MAGDIR DEVDIR OUTDIR SCHEMATIC_NETLIST CASEFILE...
# Prints "PASS lvs-damage NAME ..." or "FAIL lvs-damage NAME ..." per case; exit 1 if any fails.
set -uo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
[ $# -ge 5 ] || { echo "usage: lvs_damage.sh MAGDIR DEVDIR OUTDIR SCHEMATIC_NETLIST CASEFILE..."; exit 2; }
MAGDIR=$1 DEVDIR=$2 OUT=$3 SCH=$4
shift 4
[ -s "$SCH" ] || { echo "FAIL lvs-damage: no schematic netlist $SCH"; exit 1; }
mkdir -p "$OUT"; OUT=$(cd "$OUT" && pwd)
bad=0; n=0
for cases in "$@"; do
  [ -s "$cases" ] || { echo "FAIL lvs-damage: no case file $cases"; bad=1; continue; }
  while read -r name want expr; do
    case $name in ''|\#*) continue ;; esac
    n=$((n+1))
    if [ "$want" != fail ] && [ "$want" != pass ] || [ -z "$expr" ]; then
      echo "FAIL lvs-damage $name: a case is NAME fail|pass SED-EXPRESSION ($cases)"; bad=1; continue
    fi
    d=$OUT/$name
    rm -rf "$d"; mkdir -p "$d"
    if ! sed -e "$expr" "$SCH" > "$d/damaged.spice" 2> "$d/sed.err"; then
      echo "FAIL lvs-damage $name: sed refused the expression: $(head -1 "$d/sed.err")"; bad=1; continue
    fi
    if cmp -s "$SCH" "$d/damaged.spice"; then
      echo "FAIL lvs-damage $name: the damage changed nothing in the netlist"; bad=1; continue
    fi
    res=$(bash "$ROOT/scripts/lvs.sh" "$MAGDIR" "$DEVDIR" "$d/lvs" "$d/damaged.spice" 2>&1); rc=$?
    got=$(echo "$res" | grep -E '^LVS (FAIL|match uniquely)' | tail -1)
    if { [ $want = fail ] && [ $rc -ne 0 ] && [[ $got == "LVS FAIL"* ]]; } ||
       { [ $want = pass ] && [ $rc -eq 0 ] && [ "$got" = "LVS match uniquely" ]; }; then
      echo "PASS lvs-damage $name (must $want): ${got% (report*}"
    else
      echo "FAIL lvs-damage $name (must $want): ${got:-$(echo "$res" | tail -1)}"; bad=1
    fi
  done < "$cases"
done
[ $n -gt 0 ] || { echo "FAIL lvs-damage: no case in $*"; bad=1; }
exit $bad
