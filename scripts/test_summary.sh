#!/usr/bin/env bash
# Sum "suite passed failed" lines of a results file into one line: "N passed, N failed".
awk 'NF==3 {p+=$2; f+=$3} END {printf "%d passed, %d failed\n", p, f}' "${1:-build/test-results.txt}"
