#!/usr/bin/env bash
# Simulation-side planted faults (issue 4, acceptance 2): each tests/cases/faults/*.fault is built
# into a copy of its cell's netlist (scripts/plant_fault.tcl), its benches run on that copy, and
# the specification checker must FAIL every row the fault file expects. A fault that is not caught
# fails this script, unless the unmet list names each row it misses (a fault row: printed UNMET).
# Prints one line per fault: "PASS fault NAME caught: ROWS", "UNMET fault NAME ..." or "FAIL fault ...".
# usage: [UNMET=spec/unmet.txt] scripts/sim_faults.sh [FAULT_FILE ...]   (default: all of tests/cases/faults/)
set -uo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/scripts/check_kit.sh"; check_kit sim_faults || exit 1   # $PDK_ROOT/$PDK: sky130A only
OUT=$ROOT/build/faults; mkdir -p "$OUT"
UNMET=${UNMET:-$ROOT/spec/unmet.txt}
files=("$@"); [ ${#files[@]} -gt 0 ] || files=("$ROOT"/tests/cases/faults/*.fault)
export OMP_NUM_THREADS=1
run_one() {   # FAULT_FILE -> 0 caught, 1 escaped or broken
  local ff=$1 name cell topo
  name=$(basename "$ff" .fault)
  cell=$(sed -n 's/^cell[[:space:]]\+\([^[:space:]#]*\).*/\1/p' "$ff")
  case $cell in comparator_st) topo=ST ;; comparator_dt) topo=DT ;; comparator_dtc) topo=DTC ;;
    *) echo "FAIL fault $name: unknown cell '$cell'"; return 1 ;; esac
  [ -f "$ROOT/build/netlist/$cell.spice" ] || bash "$ROOT/scripts/netlist.sh" "$cell" "$ROOT/build/netlist" sim >/dev/null
  tclsh "$ROOT/scripts/plant_fault.tcl" "$ff" "$ROOT/build/netlist/$cell.spice" "$OUT/$name.spice" \
    || { echo "FAIL fault $name: could not be planted"; return 1; }
  local res=$OUT/$name.results; : > "$res"
  local pids=()
  while read -r bench corner temp; do
    { echo "expect fault_$name $corner $temp schematic"
      # a planted fault has to fail clearly, not be measured to 4 %: 40 decisions a noise point
      NETLIST=$OUT/$name.spice TAG=fault_$name TOPO_NAME=fault_$name NDEC=40 \
        bash "$ROOT/scripts/sim_point.sh" short "$cell" "$bench" "$corner" "$temp" 2>&1 \
        | grep -v '^run_bench' ; } > "$OUT/$name.$bench.$corner.$temp.txt" &
    pids+=($!)
  done < <(sed -n 's/^run[[:space:]]\+//p' "$ff")
  wait "${pids[@]}"
  cat "$OUT/$name".*.txt > "$res"
  # The sound cell's figures at the same points: CI's own (build/pts/short/...), or run here
  local sound=$OUT/$name.sound; : > "$sound"
  while read -r bench corner temp; do
    local pt=$ROOT/build/pts/short/$cell/$bench/${corner}_$temp
    if [ -f "$pt.ok" ] && [ -s "$pt.txt" ]; then cat "$pt.txt" >> "$sound"
    else bash "$ROOT/scripts/sim_point.sh" short "$cell" "$bench" "$corner" "$temp" 2>/dev/null >> "$sound"; fi
  done < <(sed -n 's/^run[[:space:]]\+//p' "$ff")
  # Caught: every expected row (ROW, or ROW@KEY for a figure the record carries as a key) FAILs on
  # the faulted figure, over its limit (a sampled figure, offset or noise, by more than its own
  # sampling error) or NaN from wrong decisions, where the sound cell PASSes; a missing figure, or a
  # row the sound cell misses there too, is not a catch (scripts/fault_judge.tcl). A row not caught
  # that spec/unmet.txt lists (a fault row) is UNMET: printed, not failed, and it blocks a release.
  local expects verdict
  expects=$(sed -n 's/#.*//; s/^expect[[:space:]]\+//p' "$ff"); echo $expects > "$OUT/$name.expect"
  verdict=$(tclsh "$ROOT/scripts/fault_judge.tcl" --unmet "$UNMET" --fault "$name" "$res" "$sound" $expects 2>&1); local jrc=$?
  echo "$verdict" > "$OUT/$name.verdict"
  local rows; rows=$(while read -r l; do printf ' [%s]' "$l"; done <<< "$verdict")
  if [ $jrc = 0 ] && ! grep -q '^unmet ' <<< "$verdict"; then
    echo "PASS fault $name caught:$(sed 's/\[caught /[/g' <<< "$rows")"; return 0
  fi
  if [ $jrc = 0 ]; then echo "UNMET fault $name, not caught where ${UNMET#$ROOT/} lists it:$rows"; return 0; fi
  echo "FAIL fault $name NOT caught: $(grep -v '^caught' <<< "$verdict" | tr '\n' ';') (see $OUT/$name.verdict)"; return 1
}
rc=0
for ff in "${files[@]}"; do run_one "$ff" || rc=1; done
exit $rc
