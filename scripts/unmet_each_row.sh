#!/usr/bin/env bash
# Every row of the unmet list must matter: with any one row deleted, the checker must fail the CI
# set it was measured in (the row's miss is then unlisted). Prints one line per row and a summary.
# usage: scripts/unmet_each_row.sh RESULTS UNMET_LIST [CHECKER FLAGS...]
set -u
RES=${1:?results}; LIST=${2:?unmet list}; shift 2
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
TMP=$(mktemp -d); trap 'rm -rf "$TMP"' EXIT
pass=0; fail=0
mapfile -t rows < <(grep -n -v '^[[:space:]]*\(#\|$\)' "$LIST" | cut -d: -f1)
for n in "${rows[@]}"; do
  sed "${n}d" "$LIST" > "$TMP/list"
  tclsh "$ROOT/scripts/check_spec.tcl" "$@" --unmet "$TMP/list" "$RES" > "$TMP/out" 2>&1; rc=$?
  row=$(sed -n "${n}p" "$LIST" | awk '{print $1, $2, $3, $4 "/" $5}')
  if [ $rc = 1 ]; then pass=$((pass+1)); echo "PASS without line $n ($row) the set fails"
  else fail=$((fail+1)); echo "FAIL without line $n ($row) the checker exits $rc: the row does not matter"; fi
done
echo "unmet_each_row: ${#rows[@]} rows, $pass matter, $fail do not"
[ $fail = 0 ]
