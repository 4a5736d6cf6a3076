#!/usr/bin/env bash
# Print the unmet list (spec/unmet.txt) with what a run measured at each listed point: the checker's
# rows marked UNMET (listed) or FAIL (...listed...), measured beside limit and statement figure.
# usage: scripts/unmet_report.sh CHECK_FILE [UNMET_LIST]     (.ci/run calls it before its last line)
set -u
CHECK=${1:?check file}; LIST=${2:-spec/unmet.txt}
n=$(grep -cv '^[[:space:]]*\(#\|$\)' "$LIST" 2>/dev/null || true)
echo "== figures not yet met: $n rows in $LIST (no release while it holds a row)"
if [ ! -s "$CHECK" ]; then echo "   (no checker output $CHECK: the list was not measured in this run)"; exit 0; fi
awk 'NR == 1 && $1 == "topology" { print "   " $0; next }
     /  UNMET \(listed/ || /  FAIL \((stale listing|listed, not measured|not as listed)\)/ { print "   " $0 }' "$CHECK"
grep '^check_spec: listed row' "$CHECK" | sed 's/^/   /'
grep '^check_spec: [0-9]* of' "$CHECK" | sed 's/^/   /'
