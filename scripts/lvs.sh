#!/bin/bash
# LVS of the DTC comparator: Magic extraction (ext2spice lvs) against the xschem LVS netlist, netgen
# with the kit's setup. netgen exits 0 even on a mismatch, so the report is read here.
# usage: scripts/lvs.sh [MAGDIR] [DEVDIR] [OUTDIR] [SCHEMATIC_NETLIST]
#   defaults: mag build/layout/dev build/lvs build/layout/comparator_dtc.spice
# Prints "LVS match uniquely" (exit 0) or "LVS FAIL: reason" (exit 1).
# netgen pairs the top cell's pins by name, so the order of the ports on the two .subckt lines is
# held here: every instance that connects the cell by position (the benches, the ADC, the symbol)
# is wired wrongly by a layout whose port order differs from its schematic's.
set -uo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/scripts/check_kit.sh"; check_kit lvs.sh || exit 1   # $PDK_ROOT/$PDK: sky130A only
MAGDIR=$(cd "${1:-$ROOT/mag}" && pwd)
DEVDIR=$(cd "${2:-$ROOT/build/layout/dev}" && pwd)
OUT=${3:-$ROOT/build/lvs}
SCH=${4:-$ROOT/build/layout/comparator_dtc.spice}
CELL=comparator_dtc
mkdir -p "$OUT"; OUT=$(cd "$OUT" && pwd)
[ -s "$SCH" ] || { mkdir -p "$(dirname "$SCH")"; bash "$ROOT/scripts/netlist.sh" $CELL "$(dirname "$SCH")" lvs >/dev/null; }
SCH=$(cd "$(dirname "$SCH")" && pwd)/$(basename "$SCH")   # netgen runs inside OUT
rm -f "$OUT"/*.ext "$OUT/${CELL}_lvs.spice" "$OUT/lvs.out"

# extract in a fresh Magic process; .ext files go to OUT (never beside the views)
cat > "$OUT/ext.tcl" <<EOF
addpath $DEVDIR
addpath $MAGDIR
load $CELL
select top cell
extract path $OUT
extract do local
extract all
ext2spice lvs
ext2spice -p $OUT -o $OUT/${CELL}_lvs.spice
quit -noprompt
EOF
(cd "$OUT" && magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" ext.tcl > ext.log 2>&1)
[ -s "$OUT/${CELL}_lvs.spice" ] || { echo "LVS FAIL: extraction wrote no netlist (see $OUT/ext.log)"; exit 1; }

# The kit's setup, unchanged: every device is compared, the input pair's dummies included (they
# are the schematic's instances XMD1/XMD2, terminals all on VSS).
cat > "$OUT/setup.tcl" <<EOF
source $PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl
EOF
(cd "$OUT" && netgen -batch lvs "${CELL}_lvs.spice $CELL" "$SCH $CELL" setup.tcl lvs.out > netgen.log 2>&1)
R=$OUT/lvs.out
[ -s "$R" ] || { echo "LVS FAIL: netgen wrote no report (see $OUT/netgen.log)"; exit 1; }
# the ports of .subckt CELL in FILE, in order, upper case (SPICE names), continuation lines joined;
# parameters (name=value, after PARAMS:) are not ports
subckt_ports() {
  awk -v cell="$2" '
    inl && /^\+/ { sub(/^\+/, ""); line = line " " $0; next }
    inl { exit }
    tolower($1) == ".subckt" && tolower($2) == tolower(cell) { inl = 1; line = $0 }
    END { n = split(line, t, /[ \t]+/); out = ""
          for (i = 3; i <= n; i++) { if (t[i] == "" ) continue; if (t[i] ~ /=/ || toupper(t[i]) == "PARAMS:") break
                                    out = out (out == "" ? "" : " ") toupper(t[i]) }
          print out }' "$1"
}
pins_lay=$(subckt_ports "$OUT/${CELL}_lvs.spice" $CELL)
pins_sch=$(subckt_ports "$SCH" $CELL)
fail=""
if [ -z "$pins_lay" ] || [ -z "$pins_sch" ]; then
  fail="no ports on a .subckt $CELL line (layout: '$pins_lay', schematic: '$pins_sch')"
elif [ "$pins_lay" != "$pins_sch" ]; then
  fail="port order differs: layout ($pins_lay), schematic ($pins_sch)"
fi
# the last (top-level) comparison decides
tail -n 60 "$R" | grep -q "Circuits match uniquely" || fail="${fail:+$fail; }circuits do not match uniquely"
grep -qi "property errors" "$R" && fail="${fail:+$fail; }property errors"
grep -q "failed pin matching" "$R" && fail="${fail:+$fail; }pin mismatch"
grep -qi "Netlists do not match" "$R" && fail="${fail:+$fail; }netlists do not match"
if [ -n "$fail" ]; then
  echo "LVS FAIL: $fail (report $R)"; exit 1
fi
echo "LVS match uniquely"
