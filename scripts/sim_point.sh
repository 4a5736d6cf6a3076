#!/usr/bin/env bash
# One bench at one corner/temperature with the bench keys of a flow mode, so that the Makefile
# names a simulation point by path only: build/pts/MODE/CELL/BENCH/CORNER_TEMP.ok
# usage: scripts/sim_point.sh MODE CELL BENCH CORNER TEMP
#   MODE: short = CI's short forms on the schematic; full = make full; pex / rcx = CI's short forms on
#   the cell's C / R+C extracted netlist (build/pex/CELL_pex_c.spice / _pex_rc.spice, source column
#   "pex" / "rcx", run folders *_pex / *_rcx).
# The environment (NETLIST, SOURCE, TOPO_NAME, TAG) passes through to scripts/run_bench.sh.
set -euo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/scripts/check_kit.sh"; check_kit sim_point || exit 1   # $PDK_ROOT/$PDK: sky130A only
MODE=${1:?mode}; CELL=${2:?cell}; BENCH=${3:?bench}; CORNER=${4:?corner}; TEMP=${5:?temp}
# noise decisions a point, unless NDEC is set: 200 where the row binds (the ends of the CM range)
# and in make full; 50 at the typical CM VDD/2 and on the extracted netlists, whose figures sit far
# from the limit (docs/ci-corners.md, the short forms; docs/noise-bench.md, precision)
case $MODE in
  short) SHORT=1 NDEC_TYP=50 NDEC_END=200 ;;
  pex|rcx) SHORT=1 NDEC_TYP=50 NDEC_END=50 ;;
  full) SHORT=0 NDEC_TYP=200 NDEC_END=200 ;;
  *) echo "sim_point: mode short|full|pex|rcx" >&2; exit 1 ;;
esac
# full and extracted runs keep their own run folders (build/sim/CELL/BENCH/CORNER_TEMP_full, ..._pex)
[ "$MODE" = full ] && export TAG=${TAG:-full}
if [ "$MODE" = pex ] || [ "$MODE" = rcx ]; then
  kind=$([ "$MODE" = pex ] && echo c || echo rc)
  export NETLIST=${NETLIST:-$ROOT/build/pex/${CELL}_pex_$kind.spice} SOURCE=${SOURCE:-$MODE} TAG=${TAG:-$MODE}
  [ -s "$NETLIST" ] || { echo "sim_point: no extracted netlist $NETLIST (make pex)" >&2; exit 1; }
fi
export OMP_NUM_THREADS=${OMP_NUM_THREADS:-1}
case $BENCH in
  delay) exec bash "$ROOT/scripts/run_bench.sh" delay "$CELL" "$CORNER" "$TEMP" SHORT=$SHORT ;;
  # noise: the CM of the short form is VDD/2 unless NOISE_CM is set (the model's worst CM, say)
  noise) eval "$(tclsh "$ROOT/scripts/spec_env.tcl")"
         exec bash "$ROOT/scripts/run_bench.sh" noise "$CELL" "$CORNER" "$TEMP" SHORT=$SHORT \
           NOISE_CM=${NOISE_CM:-$(awk "BEGIN{print $SPEC_VDD / 2}")} NDEC=${NDEC:-$NDEC_TYP} ;;
  # noise at the top of the CM range (the condition that binds the noise row: docs/ci-corners.md),
  # in its own run folder beside the VDD/2 one (tag cmhi, after the mode's tag: full_cmhi, pex_cmhi)
  noise_cmhi) eval "$(tclsh "$ROOT/scripts/spec_env.tcl")"
         export TAG=${TAG:+${TAG}_}cmhi
         exec bash "$ROOT/scripts/run_bench.sh" noise "$CELL" "$CORNER" "$TEMP" SHORT=$SHORT \
           NOISE_CM=$SPEC_CM_HIGH NDEC=${NDEC:-$NDEC_END} ;;
  # noise at the bottom of the CM range (cm_low): where an nMOS pair nears its threshold; in its
  # own run folder (tag cmlo); a CM without a 1 mV decision at the read time gives NaN at once
  noise_cmlo) eval "$(tclsh "$ROOT/scripts/spec_env.tcl")"
         export TAG=${TAG:+${TAG}_}cmlo
         exec bash "$ROOT/scripts/run_bench.sh" noise "$CELL" "$CORNER" "$TEMP" SHORT=$SHORT \
           NOISE_CM=$SPEC_CM_LOW NDEC=${NDEC:-$NDEC_END} ;;
  cm) eval "$(tclsh "$ROOT/scripts/spec_env.tcl")"
      exec bash "$ROOT/scripts/run_bench.sh" cm "$CELL" "$CORNER" "$TEMP" SHORT=$SHORT DELAY_LIMIT=$SPEC_DELAY ;;
  energy|kickback) exec bash "$ROOT/scripts/run_bench.sh" "$BENCH" "$CELL" "$CORNER" "$TEMP" ;;
  # the statement's fixed-seed runs (seeds 1..N; spec/statement.spec): CI's count in one process,
  # make mc-full's in parallel chunks
  offset_mc) eval "$(tclsh "$ROOT/scripts/spec_env.tcl")"
             if [ "$MODE" != full ]; then
               exec bash "$ROOT/scripts/run_bench.sh" offset_mc "$CELL" "$CORNER" "$TEMP" SEED0=1 NRUNS=$SPEC_MC_CI
             else exec bash "$ROOT/scripts/mc_full.sh" "$CELL" "$CORNER" "$TEMP" $SPEC_MC_FULL "${MC_CHUNKS:-4}" 1; fi ;;
  *) echo "sim_point: unknown bench $BENCH" >&2; exit 1 ;;
esac
