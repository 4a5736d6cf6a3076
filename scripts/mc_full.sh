#!/usr/bin/env bash
# Full mismatch Monte Carlo of the offset (bench/tb_offset_mc.sp) split into parallel chunks.
# usage: scripts/mc_full.sh CELL [CORNER=tt_mm] [TEMP=27] [NRUNS=500] [NCHUNK=4] [SEED0=1]
# Each chunk is one scripts/run_bench.sh process over its own seed range; scripts/mc_merge.tcl joins
# the chunk data files into the one results line (overall sigma and mean over all seeds).
# Writes build/sim/CELL/offset_mc/CORNER_TEMP[_TAG]/{results.txt,data.txt} (same place as a single run)
# and keeps each chunk's deck/log under build/mc_chunks/CELL/CORNER_TEMP/kN/.
# run_bench.sh writes to a fixed directory per bench/cell/corner/temp, so each chunk runs it from
# its own scratch root (symlinks to scripts/ bench/ spec/ build/netlist/): same runner, own run dir.
set -euo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/scripts/check_kit.sh"; check_kit mc_full || exit 1   # $PDK_ROOT/$PDK: sky130A only
CELL=${1:?usage: mc_full.sh CELL [CORNER] [TEMP] [NRUNS] [NCHUNK] [SEED0]}
CORNER=${2:-tt_mm}; TEMP=${3:-27}; NRUNS=${4:-500}; NCHUNK=${5:-4}; SEED0=${6:-1}
case $CELL in comparator_st) TOPO=ST ;; comparator_dt) TOPO=DT ;; comparator_dtc) TOPO=DTC ;;
  *) echo "mc_full: unknown cell $CELL" >&2; exit 1 ;; esac
[ -f "$ROOT/build/netlist/$CELL.spice" ] || bash "$ROOT/scripts/netlist.sh" "$CELL" "$ROOT/build/netlist" sim >/dev/null
WORK=$ROOT/build/mc_chunks/$CELL/${CORNER}_$TEMP
# run_bench.sh names its run folder CORNER_TEMP[_TAG] (make full sets TAG=full): the chunks' and the
# merged results follow it, so a full run never writes into the folder of CI's point
RUNDIR=${CORNER}_$TEMP${TAG:+_$TAG}
OUT=$ROOT/build/sim/$CELL/offset_mc/$RUNDIR
rm -rf "$WORK"; mkdir -p "$WORK" "$OUT"; rm -f "$OUT/results.txt" "$OUT/data.txt"
# one thread per ngspice: the chunks are the parallelism (OpenMP threads only spin against each other)
export OMP_NUM_THREADS=${OMP_NUM_THREADS:-1}
per=$(( (NRUNS + NCHUNK - 1) / NCHUNK ))
pids=(); files=()
for ((k = 0; k < NCHUNK; k++)); do
  s0=$(( SEED0 + k * per )); n=$(( NRUNS - k * per )); (( n > per )) && n=$per; (( n < 2 )) && break
  R=$WORK/k$k; mkdir -p "$R/build"
  for d in scripts bench spec; do ln -s "$ROOT/$d" "$R/$d"; done
  ln -s "$ROOT/build/netlist" "$R/build/netlist"
  bash "$R/scripts/run_bench.sh" offset_mc "$CELL" "$CORNER" "$TEMP" SEED0=$s0 NRUNS=$n \
    > "$R/stdout.txt" 2>&1 &
  pids+=($!); files+=("$R/build/sim/$CELL/offset_mc/$RUNDIR/data.txt")
done
rc=0
for p in "${pids[@]}"; do wait "$p" || rc=1; done
if (( rc )); then
  echo "mc_full: a chunk failed, see $WORK/k*/stdout.txt" >&2
  echo "$TOPO $CORNER $TEMP schematic offset NaN mean=NaN n=$NRUNS seeds=$SEED0-$((SEED0 + NRUNS - 1))" > "$OUT/results.txt"
  cat "$OUT/results.txt"; exit 1
fi
tclsh "$ROOT/scripts/mc_merge.tcl" -data "$OUT/data.txt" "$TOPO" "$CORNER" "$TEMP" "${files[@]}" > "$OUT/results.txt"
cat "$OUT/results.txt"
