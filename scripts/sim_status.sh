#!/usr/bin/env bash
# One status line per cell from a checker's output: how many figures PASS, stand UNMET (listed in
# spec/unmet.txt) and FAIL, per source (schematic, pex). For the README's status table.
# usage: scripts/sim_status.sh SET CHECK_FILE STATUS_DIR
set -u
SET=${1:?set}; CHECK=${2:?check file}; DIR=${3:?status dir}
mkdir -p "$DIR"
for c in st dt dtc; do
  C=$(echo $c | tr a-z A-Z)
  line=$(awk -v c="$C" -v set="$SET" '
    $1 == c && ($2 == "schematic" || $2 == "pex" || $2 == "rcx") {
      s = $2; src[s] = 1
      if ($0 ~ /  UNMET \(listed/) u[s]++; else if ($0 ~ /  PASS( |$)/) p[s]++; else f[s]++ }
    END { out = ""
      n = split("schematic pex rcx", order, " ")
      for (i = 1; i <= n; i++) { s = order[i]; if (!(s in src)) continue
        out = out (out == "" ? "" : "; ") set " set, " s ": " p[s]+0 " PASS, " u[s]+0 " UNMET (listed), " f[s]+0 " FAIL" }
      print out }' "$CHECK")
  echo "${line:-$SET set: no figures}" > "$DIR/comparator_$c.sim"
done
