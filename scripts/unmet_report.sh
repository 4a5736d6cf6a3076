#!/usr/bin/env bash
# Print the unmet list (spec/unmet.txt) with what a run measured at each listed point: the checker's
# rows marked UNMET (listed) or FAIL (...listed...), measured beside limit and statement figure; then
# the parts of the statement of work not built yet (NOT BUILT (issue N), or FAIL (built, still listed)
# where the checker's probe found one), from the checker's output or, without one, from the list.
# Then the points where the sizer misses its band with ngspice (band rows), from make band-ci's
# verdicts (build/band.check) or, without them, from the list; last, the planted faults' rows not
# caught (fault rows), from make sim-faults' verdicts (build/faults.txt) or, without them, the list.
# usage: scripts/unmet_report.sh CHECK_FILE [UNMET_LIST [BAND_CHECK [FAULTS_TXT]]]   (.ci/run calls it before its last line)
set -u
CHECK=${1:?check file}; LIST=${2:-spec/unmet.txt}; BAND=${3:-build/band.check}; FAULTS=${4:-build/faults.txt}
rows=$(grep -v '^[[:space:]]*\(#\|$\)' "$LIST" 2>/dev/null || true)
nb=$(grep -c '^[[:space:]]*notbuilt[[:space:]]' <<< "$rows")
nband=$(grep -c '^[[:space:]]*band[[:space:]]' <<< "$rows")
nfault=$(grep -c '^[[:space:]]*fault[[:space:]]' <<< "$rows")
n=$(grep -cv '^[[:space:]]*\(notbuilt[[:space:]]\|band[[:space:]]\|fault[[:space:]]\|$\)' <<< "$rows")
nreach=$(grep -c '[[:space:]]reach=' <<< "$rows")
echo "== not met or not built: $n figures not yet met ($nreach of them recorded out of reach), $nband sizer points outside their band, $nfault planted-fault rows not caught, $nb parts not built, in $LIST (no release while a row stands, save one recorded out of reach)"
# a not-built row as the checker prints it: item, probe, result, what
from_list() {
  awk '$1 == "notbuilt" { sub(/#.*/, ""); what = $0; sub(/^[[:space:]]*notbuilt[[:space:]]+[^[:space:]]+[[:space:]]+[^[:space:]]+[[:space:]]+[^[:space:]]+[[:space:]]+/, "", what)
       printf "     %-22s %-48s NOT BUILT (issue %s)  %s\n", $2, $3, $4, what }' "$LIST"
}
# the band rows, as make band-ci judged them this run, or as listed
band_rows() {
  [ "$nband" -gt 0 ] || return 0
  if [ -s "$BAND" ]; then
    echo "   the sizer against ngspice outside its band (compare TOPO CORNER TEMP QUANTITY CM DVIN predicted simulated error% verdict):"
    grep -E '  (UNMET \(listed|FAIL)' "$BAND" | sed 's/^/     /'
    grep '^band_check: [0-9]* IN' "$BAND" | sed 's/^/   /'
  else
    echo "   the sizer outside its band (as listed; not compared in this run):"
    awk '$1 == "band" { printf "     %s %s %s/%s CM %s: error %s %% (issue %s)\n", $2, $3, $4, $5, $6, $7, $9 }' "$LIST"
  fi
}
# the fault rows, as make sim-faults judged them this run, or as listed
fault_rows() {
  [ "$nfault" -gt 0 ] || return 0
  if [ -s "$FAULTS" ]; then
    echo "   planted faults not caught on a row (sim-faults' verdicts):"
    grep -E '^(UNMET|FAIL) fault ' "$FAULTS" | sed 's/^/     /'
  else
    echo "   planted faults not caught on a row (as listed; not run in this run):"
    awk '$1 == "fault" { printf "     %s: %s at %s/%s, faulted %s %s, not caught (issue %s)\n", $2, $3, $4, $5, $6, $7, $9 }' "$LIST"
  fi
}
if [ ! -s "$CHECK" ]; then
  echo "   (no checker output $CHECK: the list was not measured in this run)"
  if [ "$nb" -gt 0 ]; then echo "   not built (as listed; not probed in this run):"; from_list; fi
  band_rows
  fault_rows
  exit 0
fi
awk 'NR == 1 && $1 == "topology" { print "   " $0; next }
     /  UNMET \(listed/ || /  FAIL \((stale listing|listed, not measured|not as listed)\)/ { print "   " $0 }' "$CHECK"
grep '^check_spec: listed row' "$CHECK" | sed 's/^/   /'
if [ "$nb" -gt 0 ]; then
  if grep -q '^not built: ' "$CHECK"; then
    # the checker's block: its heading, the table's header and one line per part
    awk '/^not built: / { on = 1; print "   " $0; next }
         on && /^  / { print "   " $0; next } on { on = 0 }' "$CHECK"
    grep '^check_spec: not-built item' "$CHECK" | sed 's/^/   /'
    grep '^check_spec: [0-9]* parts not built' "$CHECK" | sed 's/^/   /'
  else
    echo "   not built (as listed; the checker's output $CHECK holds no not-built block):"; from_list
  fi
fi
grep '^check_spec: [0-9]* of' "$CHECK" | sed 's/^/   /'
band_rows
fault_rows
