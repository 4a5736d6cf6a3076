#!/usr/bin/env bash
# Print the unmet list (spec/unmet.txt) with what a run measured at each listed point: the checker's
# rows marked UNMET (listed) or FAIL (...listed...), measured beside limit and statement figure; then
# the parts of the statement of work not built yet (NOT BUILT (issue N), or FAIL (built, still listed)
# where the checker's probe found one), from the checker's output or, without one, from the list.
# Then the points where the sizer misses its band with ngspice (band rows), from make band-ci's
# verdicts (build/band.check) or, without them, from the list; last, the planted faults' rows not
# caught (fault rows), from make sim-faults' verdicts (build/faults.txt) or, without them, the list;
# and the reported figures their second measure does not bear out (second rows), from make
# second-ci's verdicts (build/second.check) or, without them, the list.
# usage: scripts/unmet_report.sh CHECK_FILE [UNMET_LIST [BAND_CHECK [FAULTS_TXT [SECOND_CHECK]]]]   (.ci/run calls it before its last line)
set -u
CHECK=${1:?check file}; LIST=${2:-spec/unmet.txt}; BAND=${3:-build/band.check}; FAULTS=${4:-build/faults.txt}; SECOND=${5:-build/second.check}
rows=$(grep -v '^[[:space:]]*\(#\|$\)' "$LIST" 2>/dev/null || true)
nb=$(grep -c '^[[:space:]]*notbuilt[[:space:]]' <<< "$rows")
nband=$(grep -c '^[[:space:]]*band[[:space:]]' <<< "$rows")
nfault=$(grep -c '^[[:space:]]*fault[[:space:]]' <<< "$rows")
nsecond=$(grep -c '^[[:space:]]*second[[:space:]]' <<< "$rows")
n=$(grep -cv '^[[:space:]]*\(notbuilt[[:space:]]\|band[[:space:]]\|fault[[:space:]]\|second[[:space:]]\|$\)' <<< "$rows")
nreach=$(grep -c '[[:space:]]reach=' <<< "$rows")
echo "== not met or not built: $n figures not yet met ($nreach of them recorded out of reach), $nband sizer points outside their band, $nfault planted-fault rows not caught, $nb parts not built, $nsecond reported figures their second measure does not bear out, in $LIST (no release while a row stands, save one recorded out of reach)"
# a not-built row as the checker prints it: item, probe, result, what
from_list() {
  awk '$1 == "notbuilt" { sub(/#.*/, ""); what = $0; sub(/^[[:space:]]*notbuilt[[:space:]]+[^[:space:]]+[[:space:]]+[^[:space:]]+[[:space:]]+[^[:space:]]+[[:space:]]+/, "", what)
       printf "     %-22s %-48s NOT BUILT (issue %s)  %s\n", $2, $3, $4, what }' "$LIST"
}
# rows of one kind: the verdict lines of this run's check file when it has them, else as listed.
# usage: judged_rows COUNT CHECK_FILE VERDICT_REGEX SUMMARY_REGEX HEADING_RUN HEADING_LISTED AWK_LIST
judged_rows() {
  [ "$1" -gt 0 ] || return 0
  if [ -s "$2" ]; then
    echo "   $5:"
    grep -E "$3" "$2" | sed 's/^/     /'
    [ -z "$4" ] || grep -E "$4" "$2" | sed 's/^/   /'
  else
    echo "   $6:"
    awk "$7" "$LIST"
  fi
}
band_rows() {
  judged_rows "$nband" "$BAND" '  (UNMET \(listed|FAIL)' '^band_check: [0-9]* IN' \
    "the sizer against ngspice outside its band (compare TOPO CORNER TEMP QUANTITY CM DVIN predicted simulated error% verdict)" \
    "the sizer outside its band (as listed; not compared in this run)" \
    '$1 == "band" { printf "     %s %s %s/%s CM %s: error %s %% (issue %s)\n", $2, $3, $4, $5, $6, $7, $9 }'
}
fault_rows() {
  judged_rows "$nfault" "$FAULTS" '^(UNMET|FAIL) fault ' '' \
    "planted faults not caught on a row (sim-faults' verdicts)" \
    "planted faults not caught on a row (as listed; not run in this run)" \
    '$1 == "fault" { printf "     %s: %s at %s/%s, faulted %s %s, not caught (issue %s)\n", $2, $3, $4, $5, $6, $7, $9 }'
}
second_rows() {
  judged_rows "$nsecond" "$SECOND" '  (UNMET \(listed|FAIL)' '^second_check: ' \
    "reported figures their second measure does not bear out (scripts/second_check.tcl)" \
    "reported figures their second measure does not bear out (as listed; not compared in this run)" \
    '$1 == "second" { printf "     %s %s %s %s/%s against %s: error %s %% (issue %s)\n", $2, $3, $4, $5, $6, $7, $8, $10 }'
}
if [ ! -s "$CHECK" ]; then
  echo "   (no checker output $CHECK: the list was not measured in this run)"
  if [ "$nb" -gt 0 ]; then echo "   not built (as listed; not probed in this run):"; from_list; fi
  band_rows
  fault_rows
  second_rows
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
second_rows
