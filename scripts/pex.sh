#!/bin/bash
# Parasitic extraction of the DTC comparator with Magic, flat, as .subckt comparator_dtc with the
# schematic's pin order (the ports are numbered in that order in the layout):
#   OUTDIR/comparator_dtc_pex_c.spice   C only (all coupling caps, cthresh 0)
#   OUTDIR/comparator_dtc_pex_rc.spice  R+C (extresist; resistors < 1 ohm merged, raw: *_rc_raw)
# It also prints the bounding box of the extracted layout ("PEX layout: bbox W x H um, area A um2").
# Use in a bench: NETLIST=build/pex/comparator_dtc_pex_c.spice scripts/run_bench.sh ...
# Nets and devices carry the schematic's names (scripts/pex_names.tcl), so benches that probe
# internal nodes or devices (x1.fn, x1.xm1) run on the extracted netlists unchanged.
# usage: scripts/pex.sh [MAGDIR] [DEVDIR] [OUTDIR] [SCHEMATIC_LVS_NETLIST]
#   defaults: mag build/layout/dev build/pex build/layout/comparator_dtc.spice
set -uo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/scripts/check_kit.sh"; check_kit pex.sh || exit 1   # $PDK_ROOT/$PDK: sky130A only
MAGDIR=$(cd "${1:-$ROOT/mag}" && pwd)
DEVDIR=$(cd "${2:-$ROOT/build/layout/dev}" && pwd)
OUT=${3:-$ROOT/build/pex}
SCH=${4:-$ROOT/build/layout/comparator_dtc.spice}
CELL=comparator_dtc
mkdir -p "$OUT"; OUT=$(cd "$OUT" && pwd)
rm -f "$OUT"/*.ext "$OUT"/*.res.ext "$OUT"/*.sim "$OUT"/*.nodes "$OUT/${CELL}_pex_c.spice" "$OUT/${CELL}_pex_rc.spice" "$OUT/${CELL}_pex_rc_raw.spice"
RC=$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc

# flatten into a scratch copy first: extresist and the flat netlist want one cell
cat > "$OUT/pex.tcl" <<EOF
addpath $DEVDIR
addpath $MAGDIR
load $CELL
flatten ${CELL}_flat
load ${CELL}_flat
select top cell
puts "PEXBBOX [box values]"
extract path $OUT
extract do all
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p $OUT -o $OUT/${CELL}_pex_c.spice
ext2sim labels on
ext2sim -p $OUT
extresist tolerance 10
extresist all
ext2spice extresist on

ext2spice -p $OUT -o $OUT/${CELL}_pex_rc.spice
quit -noprompt
EOF
(cd "$OUT" && magic -dnull -noconsole -rcfile "$RC" pex.tcl > pex.log 2>&1)
# the area row's figure: the bounding box of the view extracted here (5 nm units)
bb=$(sed -n 's/^PEXBBOX //p' "$OUT/pex.log" | tail -1)
[ -n "$bb" ] && echo "$bb" | awk '{w = ($3 - $1) / 200; h = ($4 - $2) / 200
  printf "PEX layout: bbox %.2f x %.2f um, area %.0f um2\n", w, h, w * h}'
# the flat copy carries the top cell's name in the netlists
for k in c rc; do [ -f "$OUT/${CELL}_pex_$k.spice" ] && sed -i "s/\b${CELL}_flat\b/$CELL/g" "$OUT/${CELL}_pex_$k.spice"; done
# R+C: extresist writes many milliohm resistors (parallel vias and contacts); they make ngspice's
# matrix ill-conditioned (the transient stopped with "timestep too small"). Resistors below 1 ohm
# are merged (scripts/pex_rmerge.tcl); the raw netlist is kept as *_pex_rc_raw.spice.
if [ -f "$OUT/${CELL}_pex_rc.spice" ]; then
  mv "$OUT/${CELL}_pex_rc.spice" "$OUT/${CELL}_pex_rc_raw.spice"
  tclsh "$ROOT/scripts/pex_rmerge.tcl" "$OUT/${CELL}_pex_rc_raw.spice" "$OUT/${CELL}_pex_rc.spice" 1 | sed 's/^/PEX rc: /'
fi
for k in c rc; do
  f=$OUT/${CELL}_pex_$k.spice
  [ -f "$f" ] && [ -s "$SCH" ] && tclsh "$ROOT/scripts/pex_names.tcl" "$f" "$SCH" "$f.tmp" | sed "s/^/PEX $k: /" && mv "$f.tmp" "$f"
done
ok=1
for k in c rc; do
  f=$OUT/${CELL}_pex_$k.spice
  if [ -s "$f" ] && grep -q "^.subckt $CELL VDD VSS CLK INP INN OUTP OUTN Q QB" "$f"; then
    echo "PEX $k: $(grep -c '^X' "$f") devices, $(grep -c '^C' "$f") capacitors, $(grep -c '^R' "$f") resistors -> $f"
  else
    echo "PEX $k: FAILED (see $OUT/pex.log)"; ok=0
  fi
done
# per-net parasitic capacitance of the differential pairs (both netlists); mismatch = |Ca-Cb|/max
if [ $ok = 1 ]; then
  for k in c rc; do
    tclsh "$ROOT/scripts/pex_caps.tcl" "$OUT/${CELL}_pex_$k.spice" > "$OUT/caps_$k.txt"
    sed -n "s/^PAIR /PEX $k pair /p" "$OUT/caps_$k.txt"
  done
fi
[ $ok = 1 ]
