#!/bin/bash
# Netlist one comparator cell headless as a .subckt.
# usage: scripts/netlist.sh CELL [OUTDIR] [sim|lvs]   e.g. scripts/netlist.sh comparator_st build/netlist
#   -> OUTDIR/CELL.spice  (OUTDIR default: build/netlist, relative to the repository root)
#   sim (default): full device lines with the junction areas (ad/as/pd/ps) for simulation;
#   lvs: the kit's short LVS device lines (for netgen).
#   sim, for a cell with a target wiring file sizer/wiring_<cell without comparator_>_target.txt
#   (the DTC): that wiring on its nodes (scripts/wire_netlist.tcl), the view its benches judge;
#   WIRING=none (environment) leaves it bare, for a study.
#   SCH_DIR (environment) netlists CELL.sch from another folder (default: xschem/).
set -euo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/scripts/check_kit.sh"; check_kit netlist.sh || exit 1   # $PDK_ROOT/$PDK: sky130A only
CELL=${1:?usage: netlist.sh CELL [OUTDIR]}
OUT=${2:-$ROOT/build/netlist}
MODE=${3:-sim}
case $MODE in
  sim) TCLSET="set top_is_subckt 1" ;;
  lvs) TCLSET="set lvs_netlist 1; set top_is_subckt 1" ;;
  *) echo "netlist.sh: mode '$MODE' is not sim or lvs" >&2; exit 1 ;;
esac
SCH=${SCH_DIR:-$ROOT/xschem}/$CELL.sch
[ -f "$SCH" ] || { echo "netlist.sh: no $SCH" >&2; exit 1; }
mkdir -p "$OUT"; OUT=$(cd "$OUT" && pwd)
rm -f "$OUT/$CELL.spice"
# xschem makes ~/.xschem at start-up: made here first, since parallel runs on a fresh HOME race
# to create it; undo in memory keeps many runs started in one second from colliding on disk
[ -n "${HOME:-}" ] && mkdir -p "$HOME/.xschem"
xschem -n -s -q -x --rcfile "$ROOT/xschem/xschemrc" \
  --tcl "$TCLSET; set undo_type memory" \
  -o "$OUT" -N "$CELL.spice" "$SCH"
NET=$OUT/$CELL.spice
[ -s "$NET" ] || { echo "netlist.sh: $NET not written" >&2; exit 1; }
# the .subckt line must carry the pins in the project's order
WANT="VDD VSS CLK INP INN OUTP OUTN Q QB"
GOT=$(awk -v c="$CELL" 'tolower($1)==".subckt" && $2==c {for(i=3;i<=NF;i++) printf "%s%s", $i, (i<NF?" ":""); exit}' "$NET")
if [ "$GOT" != "$WANT" ]; then
  echo "netlist.sh: $CELL pin order '$GOT', expected '$WANT'" >&2; exit 1
fi
WFILE=$ROOT/sizer/wiring_${CELL#comparator_}_target.txt
if [ "$MODE" = sim ] && [ -f "$WFILE" ] && [ "${WIRING:-}" != none ]; then
  tclsh "$ROOT/scripts/wire_netlist.tcl" "$NET" "$WFILE" "$NET"
fi
echo "$NET"
