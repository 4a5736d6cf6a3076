#!/usr/bin/env bash
# Every measured row of the unmet list must matter: with any one of them deleted, the checker must
# fail the CI set it was measured in (the row's miss is then unlisted). Prints one line per row and a
# summary. A "notbuilt" row names a part, not a figure of the set: deleting it changes no verdict, so
# it is skipped here; the checker itself fails the set when its probe finds the part (built, still
# listed), and this script checks that no not-built row's probe finds its part today. A "band" row
# must matter to make band-ci's set: without it, scripts/band_check.tcl must fail BAND (the band
# verdicts' input, build/band.txt by default). A "fault" row must matter to make sim-faults' verdict
# on its fault: without it, scripts/fault_judge.tcl must fail FAULTS/NAME.results against
# FAULTS/NAME.sound on the rows sim-faults judged (FAULTS/NAME.expect; FAULTS: build/faults). A
# "second" row must matter to make second-ci's verdict: without it, scripts/second_check.tcl must
# fail on the arguments second-ci gave it (SECOND_ARGS, one a line; build/second/args.txt).
# usage: [BAND=build/band.txt] [FAULTS=build/faults] [SECOND_ARGS=build/second/args.txt] scripts/unmet_each_row.sh RESULTS UNMET_LIST [CHECKER FLAGS...]
set -u
RES=${1:?results}; LIST=${2:?unmet list}; shift 2
BAND=${BAND:-build/band.txt}
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
FAULTS=${FAULTS:-$ROOT/build/faults}
SECOND_ARGS=${SECOND_ARGS:-$ROOT/build/second/args.txt}
TMP=$(mktemp -d); trap 'rm -rf "$TMP"' EXIT
pass=0; fail=0; skip=0; built=0
# the whole list first: a not-built part found is the checker's "built, still listed"
tclsh "$ROOT/scripts/check_spec.tcl" "$@" --unmet "$LIST" "$RES" > "$TMP/whole" 2>&1
if grep -q '^check_spec: not-built item' "$TMP/whole"; then
  grep '^check_spec: not-built item' "$TMP/whole" | sed 's/^check_spec: /FAIL /'
  built=$(grep -c '^check_spec: not-built item' "$TMP/whole")
fi
mapfile -t rows < <(grep -n -v '^[[:space:]]*\(#\|$\)' "$LIST" | cut -d: -f1)
for n in "${rows[@]}"; do
  line=$(sed -n "${n}p" "$LIST")
  if [[ $line =~ ^[[:space:]]*notbuilt[[:space:]] ]]; then
    skip=$((skip+1)); echo "SKIP line $n (not built: $(awk '{print $2}' <<< "$line")): a part, not a figure of the set"; continue
  fi
  sed "${n}d" "$LIST" > "$TMP/list"
  if [[ $line =~ ^[[:space:]]*band[[:space:]] ]]; then
    tclsh "$ROOT/scripts/band_check.tcl" "$BAND" --unmet "$TMP/list" > "$TMP/out" 2>&1; rc=$?
    row=$(awk '{print $1, $2, $3, $4 "/" $5, "CM", $6}' <<< "$line")
  elif [[ $line =~ ^[[:space:]]*second[[:space:]] ]]; then
    if [ -s "$SECOND_ARGS" ]; then
      mapfile -t sargs < "$SECOND_ARGS"
      tclsh "$ROOT/scripts/second_check.tcl" --unmet "$TMP/list" "${sargs[@]}" > "$TMP/out" 2>&1; rc=$?
    else
      echo "no $SECOND_ARGS: the second measures were not judged (make second-ci)" > "$TMP/out"; rc=2
    fi
    row=$(awk '{print $2, $3, $4, $5 "/" $6, $7}' <<< "$line")
  elif [[ $line =~ ^[[:space:]]*fault[[:space:]] ]]; then
    name=$(awk '{print $2}' <<< "$line")
    if [ -f "$FAULTS/$name.expect" ]; then
      tclsh "$ROOT/scripts/fault_judge.tcl" --unmet "$TMP/list" --fault "$name" "$FAULTS/$name.results" "$FAULTS/$name.sound" \
        $(cat "$FAULTS/$name.expect") > "$TMP/out" 2>&1; rc=$?
    else
      echo "no $FAULTS/$name.expect: fault $name was not judged (make sim-faults)" > "$TMP/out"; rc=2
    fi
    row=$(awk '{print $1, $2, $3, $4 "/" $5}' <<< "$line")
  else
    tclsh "$ROOT/scripts/check_spec.tcl" "$@" --unmet "$TMP/list" "$RES" > "$TMP/out" 2>&1; rc=$?
    row=$(awk '{print $1, $2, $3, $4 "/" $5}' <<< "$line")
  fi
  if [ $rc = 1 ]; then pass=$((pass+1)); echo "PASS without line $n ($row) the set fails"
  else fail=$((fail+1)); echo "FAIL without line $n ($row) the checker exits $rc: the row does not matter"; fi
done
echo "unmet_each_row: $(( ${#rows[@]} - skip )) measured rows, $pass matter, $fail do not; $skip not-built rows skipped, $built of them found built"
[ $fail = 0 ] && [ $built = 0 ]
