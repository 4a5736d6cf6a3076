#!/usr/bin/env bash
# Run one bench for one cell at one corner and temperature (docs/bench-conventions.md).
# usage: scripts/run_bench.sh BENCH CELL CORNER TEMP [KEY=VALUE ...]
#   BENCH: name of bench/tb_<BENCH>.sp; CELL: comparator_st|_dt|_dtc; CORNER: tt ff ss fnsp snfp
#   or tt_mm ff_mm ss_mm; extra KEY=VALUE pairs fill @KEY@ in the deck.
# Writes build/sim/CELL/BENCH/CORNER_TEMP[_TAG]/{deck.sp,log.txt,results.txt,data.txt}; prints results.
# Environment (all optional): NETLIST=file (another netlist of the cell: extracted, or a planted
# fault), SOURCE=schematic|pex|rcx (the results' source column), TOPO_NAME=name (the results' topology
# column, e.g. DTC.fault_mc1), TAG=word (keeps such a run apart from the schematic run).
set -euo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/scripts/check_kit.sh"; check_kit run_bench || exit 1   # $PDK_ROOT/$PDK: sky130A only
BENCH=${1:?usage: run_bench.sh BENCH CELL CORNER TEMP [KEY=VALUE ...]}; CELL=${2:?cell}; CORNER=${3:?corner}; TEMP=${4:?temp}
shift 4
DECK=$ROOT/bench/tb_$BENCH.sp
[ -f "$DECK" ] || { echo "run_bench: no bench $DECK" >&2; exit 1; }
case $CELL in comparator_st) TOPO=ST ;; comparator_dt) TOPO=DT ;; comparator_dtc) TOPO=DTC ;;
  *) echo "run_bench: unknown cell $CELL" >&2; exit 1 ;; esac
TOPO=${TOPO_NAME:-$TOPO}; SOURCE=${SOURCE:-schematic}
# project corner name -> the kit's section of the combined library (skew corners by what they measure)
case $CORNER in
  tt|ff|ss|tt_mm|ff_mm|ss_mm) SECTION=$CORNER ;;
  fnsp) SECTION=sf ;; snfp) SECTION=fs ;;
  *) echo "run_bench: unknown corner $CORNER" >&2; exit 1 ;;
esac
NET=${NETLIST:-$ROOT/build/netlist/$CELL.spice}
[ -f "$NET" ] || [ -n "${NETLIST:-}" ] || bash "$ROOT/scripts/netlist.sh" "$CELL" "$ROOT/build/netlist" sim >/dev/null
[ -f "$NET" ] || { echo "run_bench: no netlist $NET" >&2; exit 1; }
RUN=$ROOT/build/sim/$CELL/$BENCH/${CORNER}_$TEMP${TAG:+_$TAG}
mkdir -p "$RUN"; rm -f "$RUN/results.txt" "$RUN/data.txt"
# the table's conditions, read from spec/comparator.spec (SI units)
eval "$(tclsh "$ROOT/scripts/spec_env.tcl")"
SED=(-e "s#@PDK_ROOT@#$PDK_ROOT#g" -e "s#@SECTION@#$SECTION#g" -e "s#@CORNER@#$CORNER#g"
     -e "s#@TEMP@#$TEMP#g" -e "s#@CELL@#$CELL#g" -e "s#@SOURCE@#$SOURCE#g" -e "s#@ROOT@#$ROOT#g" -e "s#@TOPO@#$TOPO#g" -e "s#@NETLIST@#$NET#g"
     -e "s#@OUT@#$RUN/results.txt#g" -e "s#@DATA@#$RUN/data.txt#g"
     -e "s#@VDD@#$SPEC_VDD#g" -e "s#@FCLK@#$SPEC_FCLK#g" -e "s#@CM_LOW@#$SPEC_CM_LOW#g"
     -e "s#@CM_HIGH@#$SPEC_CM_HIGH#g" -e "s#@CSRC@#$SPEC_CSRC#g" -e "s#@VOD@#$SPEC_VOD#g")
for kv in "$@"; do SED+=(-e "s#@${kv%%=*}@#${kv#*=}#g"); done
sed "${SED[@]}" "$DECK" > "$RUN/deck.sp"
if grep -q '@[A-Z_]*@' "$RUN/deck.sp"; then
  echo "run_bench: unfilled placeholders in $RUN/deck.sp: $(grep -o '@[A-Z_]*@' "$RUN/deck.sp" | sort -u | tr '\n' ' ')" >&2; exit 1
fi
# ngspice's OpenMP worker thread spins at 100 % while idle (libgomp's default active wait); with
# more simulations than cores the spinners starve the simulations (measured: a 25 s bench took
# over 10 min on 2 busy cores). Passive wait lets it sleep; one thread per simulation.
export OMP_WAIT_POLICY=passive OMP_NUM_THREADS=1
( cd "$RUN" && ngspice -b deck.sp > log.txt 2>&1 ) || { echo "run_bench: ngspice failed, see $RUN/log.txt" >&2; exit 1; }
# ngspice -b returns 0 even when the control block fails: an error line or no results is a failure
# (control-language errors print e.g. "PPerror: ..." or "set: too many args")
if grep -q -i -E 'error:|fatal|too many args|no such vector' "$RUN/log.txt" || [ ! -s "$RUN/results.txt" ]; then
  echo "run_bench: $BENCH on $CELL $CORNER/$TEMP produced no results, see $RUN/log.txt" >&2; exit 1
fi
cat "$RUN/results.txt"
